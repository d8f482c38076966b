phase_buf design deck: delay, output edges into 20 fF, input capacitance, duty in and out, 3 to 7 GHz
* Each buffer is driven by an ideal rail-to-rail trapezoid standing in for a ring node.
* PULSE(v1 v2 td tr tf pw per): the high time at vdd/2 is pw + tr, so pw = D T - tr.
.param tr=30p
* a: 4 GHz, 50 %, lane load: delay, edges, input capacitance
Vina ina 0 PULSE(0 {vdd} 100p {tr} {tr} {0.50*250p-tr} 250p)
Xa ina outa vdd 0 phase_buf
Cla outa 0 {20f*cscale}
Cwa outa 0 {cwire*cscale}
* b, c: 4 GHz at 45 % and 55 %: duty out against duty in
Vinb inb 0 PULSE(0 {vdd} 100p {tr} {tr} {0.45*250p-tr} 250p)
Xb inb outb vdd 0 phase_buf
Clb outb 0 {20f*cscale}
Cwb outb 0 {cwire*cscale}
Vinc inc 0 PULSE(0 {vdd} 100p {tr} {tr} {0.55*250p-tr} 250p)
Xc inc outc vdd 0 phase_buf
Clc outc 0 {20f*cscale}
Cwc outc 0 {cwire*cscale}
* d: 3 GHz, 40 ps input edges; e: 7 GHz, 20 ps input edges (the ring's edge range)
Vind ind 0 PULSE(0 {vdd} 100p 40p 40p {0.5*333.33p-40p} 333.33p)
Xd ind outd vdd 0 phase_buf
Cld outd 0 {20f*cscale}
Cwd outd 0 {cwire*cscale}
Vine ine 0 PULSE(0 {vdd} 100p 20p 20p {0.5*142.857p-20p} 142.857p)
Xe ine oute vdd 0 phase_buf
Cle oute 0 {20f*cscale}
Cwe oute 0 {cwire*cscale}
* f: 4 GHz, 50 %, aux load: divload (the divider's clk gates, 1.3 times their charge: Design
*    failures, Divider and buffers)
Vinf inf 0 PULSE(0 {vdd} 100p {tr} {tr} {0.50*250p-tr} 250p)
Xf inf outf vdd 0 phase_buf
Xlf outf vdd 0 divload
Cwf outf 0 {cwire*cscale}
Vdd vdd 0 {vdd}
* KLU: the default SPARSE solver needs gmin and source stepping for the operating point at ff (-40 C)
.option klu
.tran 2p 3.2n 0 2p
.control
run
let tend = time[length(time)-1]
echo "tran_stop_ns = $&tend"
let vsup = v(vdd)[0]
let vh = 0.5*vsup
let v10 = 0.1*vsup
let v90 = 0.9*vsup
* every measure starts at a sentinel, so a failed one is counted, never reused
foreach m tplh tphl trise tfall trise_aux tfall_aux qrise qfall pera hia_in hia_out hib_in hib_out hic_in hic_out hif_out hid_in hid_out perd hie_in hie_out pere tde maxd mind maxe mine
  let $m = 1e99
end
* delay, 50 % to 50 %, 4 GHz lane (cycle 8, settled)
meas tran tplh trig v(ina) val=$&vh rise=8 targ v(outa) val=$&vh rise=8
meas tran tphl trig v(ina) val=$&vh fall=8 targ v(outa) val=$&vh fall=8
* output edges 10-90 % into 20 fF plus wire, and on the aux (divider) load
meas tran trise trig v(outa) val=$&v10 rise=8 targ v(outa) val=$&v90 rise=8
meas tran tfall trig v(outa) val=$&v90 fall=8 targ v(outa) val=$&v10 fall=8
meas tran trise_aux trig v(outf) val=$&v10 rise=8 targ v(outf) val=$&v90 rise=8
meas tran tfall_aux trig v(outf) val=$&v90 fall=8 targ v(outf) val=$&v10 fall=8
* input capacitance: charge drawn from the source over one rising and one falling input edge
* (edge 8 starts at 100p + 7 x 250p = 1.85n; the window holds the whole edge and its Miller tail)
meas tran qrise integ i(vina) from=1.84n to=1.96n
meas tran qfall integ i(vina) from=1.965n to=2.09n
* duty at vdd/2, in and out
meas tran pera trig v(outa) val=$&vh rise=8 targ v(outa) val=$&vh rise=9
meas tran hia_in  trig v(ina)  val=$&vh rise=8 targ v(ina)  val=$&vh fall=8
meas tran hia_out trig v(outa) val=$&vh rise=8 targ v(outa) val=$&vh fall=8
meas tran hib_in  trig v(inb)  val=$&vh rise=8 targ v(inb)  val=$&vh fall=8
meas tran hib_out trig v(outb) val=$&vh rise=8 targ v(outb) val=$&vh fall=8
meas tran hic_in  trig v(inc)  val=$&vh rise=8 targ v(inc)  val=$&vh fall=8
meas tran hic_out trig v(outc) val=$&vh rise=8 targ v(outc) val=$&vh fall=8
meas tran hif_out trig v(outf) val=$&vh rise=8 targ v(outf) val=$&vh fall=8
* 3 and 7 GHz: duty and swing over the last cycles
meas tran hid_in  trig v(ind)  val=$&vh rise=6 targ v(ind)  val=$&vh fall=6
meas tran hid_out trig v(outd) val=$&vh rise=6 targ v(outd) val=$&vh fall=6
meas tran perd trig v(outd) val=$&vh rise=6 targ v(outd) val=$&vh rise=7
meas tran hie_in  trig v(ine)  val=$&vh rise=15 targ v(ine)  val=$&vh fall=15
meas tran hie_out trig v(oute) val=$&vh rise=15 targ v(oute) val=$&vh fall=15
meas tran pere trig v(oute) val=$&vh rise=15 targ v(oute) val=$&vh rise=16
meas tran tde trig v(ine) val=$&vh rise=15 targ v(oute) val=$&vh rise=15
meas tran maxd max v(outd) from=1.5n to=3.1n
meas tran mind min v(outd) from=1.5n to=3.1n
meas tran maxe max v(oute) from=1.5n to=3.1n
meas tran mine min v(oute) from=1.5n to=3.1n
let nfail = 0
foreach m tplh tphl trise tfall trise_aux tfall_aux qrise qfall pera hia_in hia_out hib_in hib_out hic_in hic_out hif_out hid_in hid_out perd hie_in hie_out pere tde maxd mind maxe mine
  if $m > 1e98
    let nfail = nfail + 1
    echo "failed measure: $m"
  end
end
echo "meas_failed = $&nfail"
let delay_ps = 0.5*(tplh+tphl)*1e12
let skew_ps = (tplh-tphl)*1e12
let cin_ff = 0.5*(abs(qrise)+abs(qfall))/vsup*1e15
let edge_r = trise*1e12
let edge_f = tfall*1e12
let edge_ra = trise_aux*1e12
let edge_fa = tfall_aux*1e12
echo "delay_ps = $&delay_ps"
echo "delay_skew_ps = $&skew_ps"
echo "rise_10_90_ps = $&edge_r"
echo "fall_10_90_ps = $&edge_f"
echo "rise_aux_ps = $&edge_ra"
echo "fall_aux_ps = $&edge_fa"
echo "cin_ff = $&cin_ff"
let da_in = 100*hia_in/250p
let da_out = 100*hia_out/pera
let db_in = 100*hib_in/250p
let db_out = 100*hib_out/pera
let dc_in = 100*hic_in/250p
let dc_out = 100*hic_out/pera
let df_out = 100*hif_out/pera
echo "duty50_in_pct = $&da_in"
echo "duty50_out_pct = $&da_out"
echo "duty45_in_pct = $&db_in"
echo "duty45_out_pct = $&db_out"
echo "duty55_in_pct = $&dc_in"
echo "duty55_out_pct = $&dc_out"
echo "duty50_aux_out_pct = $&df_out"
let d3_in = 100*hid_in/perd
let d3_out = 100*hid_out/perd
let sw3 = 100*(maxd-mind)/vsup
let d7_in = 100*hie_in/pere
let d7_out = 100*hie_out/pere
let sw7 = 100*(maxe-mine)/vsup
let del7 = tde*1e12
echo "duty_3ghz_in_pct = $&d3_in"
echo "duty_3ghz_out_pct = $&d3_out"
echo "swing_3ghz_pct = $&sw3"
echo "duty_7ghz_in_pct = $&d7_in"
echo "duty_7ghz_out_pct = $&d7_out"
echo "swing_7ghz_pct = $&sw7"
echo "delay_7ghz_ps = $&del7"
quit
.endc
.end
