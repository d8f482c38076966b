* pump static error deck: the detector and pump of one part at both ends of the control window.
* Included by bench/pump.py after the signoff header and netlist (cells bias pfd cp ota), with
* .param vlo vhi (0.20 V and vdd - 0.20 V), tedge and tstop. One part: a bias block (ideal
* 10 uA in), the detector, the pump and the OTA holding vdum, with vctrl held by a source whose
* current is the pump's output; every analysis below runs at vlo, then again at vhi.
* The pump's inputs come from the detector through ideal switches (1 Ohm on: 0.03 ps into the
* pump's gate load) or, for the DC currents, from static levels (selected by ksel = 0):
*   op 1: up = dn = 1        -> i(Vc*) = Iup - Idn
*   op 2: up = 1, dn = 0     -> i(Vc*) = Iup (the sink's current goes to vdum)
*   op 3: en = 0, up = dn = 1 and op 4: en = 0, up = dn = 0 -> leakage into vctrl (leak = 1:
*   the nominal part only; the seeds skip them)
* The transient: ref and fb rise together at tedge (ideal, 0..vdd, 20 ps edges), rst released
* 200 ps before; bench/pump.py reads the crossings of up, upb, dn, dnb (the detector's outputs)
* and of the pump's switch gates gpo and gno from pump_spe_lo.dat and pump_spe_hi.dat, and
* integrates the pump's current into vctrl, i(v.xpt.vo), for the locked offset by charge (RV-15).
* Every analysis sees the same devices, so under mm = 1 the DC currents, the reset pulse and the
* skews are those of one part (bench/pump.py sets the seed before the header).
.options rshunt=1e12 itl1=1000
Vdd  vdd  0 {vdd}
Vksel ksel 0 1
Bkselb kselb 0 V = 1 - v(ksel)
Vkup kup  0 1
Vkdn kdn  0 1
Vken ken  0 1
Ben  en   0 V = v(ken)*{vdd}
Bsu  su   0 V = v(kup)*{vdd}
Bsub sub  0 V = (1-v(kup))*{vdd}
Bsd  sd   0 V = v(kdn)*{vdd}
Bsdb sdb  0 V = (1-v(kdn))*{vdd}
Vref ref  0 pwl(0 0 {tedge-10p} 0 {tedge+10p} {vdd})
Vfb  fb   0 pwl(0 0 {tedge-10p} 0 {tedge+10p} {vdd})
Vrst rst  0 pwl(0 {vdd} {tedge-200p} {vdd} {tedge-180p} 0)
.model swsel sw(vt=0.5 vh=0 ron=1 roff=1e12)
.subckt spe_end vc ref fb rst ksel kselb su sub sd sdb en vdd
Iib vdd ibias 10u
Xb  ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Vvt ib_vtoi 0 {vdd/2}
Xp  ref fb rst up upb dn dnb vdd 0 pfd
Vo  vctrl vc 0
Vib ib_cp ib_in 0   $ measures the bias block's current into the pump
Xc  upc upbc dnc dnbc en ib_in vctrl vdum vdd 0 cp
Xo  vctrl vdum vdum vdd ib_ota vdd 0 ota
S1 up  upc  ksel 0 swsel
S2 upb upbc ksel 0 swsel
S3 dn  dnc  ksel 0 swsel
S4 dnb dnbc ksel 0 swsel
S5 su  upc kselb 0 swsel
S6 sub upbc kselb 0 swsel
S7 sd  dnc kselb 0 swsel
S8 sdb dnbc kselb 0 swsel
Cw_up up 0 {cwire*cscale}
Cw_upb upb 0 {cwire*cscale}
Cw_dn dn 0 {cwire*cscale}
Cw_dnb dnb 0 {cwire*cscale}
Cw_vdum vdum 0 {cwire*cscale}
Cw_ibcp ib_cp 0 {cwire*cscale}
Cw_ibota ib_ota 0 {cwire*cscale}
.ends spe_end
Vvc vc 0 {vlo}
Xpt vc ref fb rst ksel kselb su sub sd sdb en vdd spe_end
.csparam tstop={tstop}
.csparam vlo={vlo}
.csparam vhi={vhi}
.csparam leak={leak}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* ---- vctrl at the low end of the window
alter vvc dc=$&vlo
alter vksel dc=0
alter vken dc=1
alter vkup dc=1
alter vkdn dc=1
op
let net = i(v.xpt.vo)
let ib = i(v.xpt.vib)
echo "op_net_lo = $&net"
echo "op_ib_lo = $&ib"
alter vkdn dc=0
op
let up = i(v.xpt.vo)
echo "op_up_lo = $&up"
if leak > 0
alter vken dc=0
alter vkdn dc=1
op
let lk = i(v.xpt.vo)
echo "op_leak1_lo = $&lk"
alter vkup dc=0
alter vkdn dc=0
op
let lk = i(v.xpt.vo)
echo "op_leak0_lo = $&lk"
end
alter vken dc=1
alter vksel dc=1
tran 1p $&tstop 0 1p
let tend = time[length(time)-1]
echo "t_end_lo = $&tend"
wrdata pump_spe_lo.dat v(xpt.up) v(xpt.upb) v(xpt.dn) v(xpt.dnb) v(xpt.xc.gpo) v(xpt.xc.gno) i(v.xpt.vo)
* ---- vctrl at the high end of the window
alter vvc dc=$&vhi
alter vksel dc=0
alter vken dc=1
alter vkup dc=1
alter vkdn dc=1
op
let net = i(v.xpt.vo)
let ib = i(v.xpt.vib)
echo "op_net_hi = $&net"
echo "op_ib_hi = $&ib"
alter vkdn dc=0
op
let up = i(v.xpt.vo)
echo "op_up_hi = $&up"
if leak > 0
alter vken dc=0
alter vkdn dc=1
op
let lk = i(v.xpt.vo)
echo "op_leak1_hi = $&lk"
alter vkup dc=0
alter vkdn dc=0
op
let lk = i(v.xpt.vo)
echo "op_leak0_hi = $&lk"
end
alter vken dc=1
alter vksel dc=1
tran 1p $&tstop 0 1p
let tend = time[length(time)-1]
echo "t_end_hi = $&tend"
wrdata pump_spe_hi.dat v(xpt.up) v(xpt.upb) v(xpt.dn) v(xpt.dnb) v(xpt.xc.gpo) v(xpt.xc.gno) i(v.xpt.vo)
let tend = tstop
echo "t_end = $&tend"
quit
.endc
.end
