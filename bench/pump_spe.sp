* pump static error deck: the detector and pump of one part at both ends of the control window.
* Included by bench/pump.py after the signoff header and netlist (cells bias pfd cp ota), with
* .param vlo vhi (0.20 V and vdd - 0.20 V), tedge and tstop. One part: a bias block (ideal
* 10 uA in), the detector, the pump and the OTA holding vdum, with vctrl held by a source whose
* current is the pump's output; every analysis below runs at vlo, then again at vhi.
* The pump's inputs come from the detector through ideal switches (1 Ohm on: 0.03 ps into the
* pump's gate load) or, for the DC currents, from static levels (selected by ksel = 0):
*   up = dn = 1              -> i(Vc*) = Iup - Idn
*   up = 1, dn = 0           -> i(Vc*) = Iup (the sink's current goes to vdum)
*   op 3: en = 0, up = dn = 1 and op 4: en = 0, up = dn = 0 -> leakage into vctrl (leak = 1:
*   the nominal part only; the seeds skip them)
* The first two, at both ends, are points of one DC sweep of vpath from 0 to 3 in steps of 1/8:
* dn falls from 1 to 0 at vlo, vctrl rises to vhi, and dn rises again. An op at each point
* started over with gmin stepping, and so did a sweep that jumped straight between the points;
* in steps of 1/8 each point starts from its neighbour's solution. vpath is 0 in every other
* analysis.
* The transient: ref and fb rise together at tedge (ideal, 0..vdd, 20 ps edges), rst released
* 200 ps before; bench/pump.py reads the crossings of up, upb, dn, dnb (the detector's outputs)
* and of the pump's switch gates gpo and gno from pump_spe_lo.dat and pump_spe_hi.dat, and
* integrates the pump's current into vctrl, i(v.xpt.vo), for the locked offset by charge (RV-15).
* Every analysis sees the same devices, so under mm = 1 the DC currents, the reset pulse and the
* skews are those of one part (bench/pump.py sets the seed before the header).
* Skip the plain Newton start of each operating point: it spends itl1's 1000 iterations and
* falls to gmin stepping at every corner, which then finds the same point.
.options rshunt=1e12 itl1=1000 noopiter
Vdd  vdd  0 {vdd}
Vksel ksel 0 1
Bkselb kselb 0 V = 1 - v(ksel)
Vkup kup  0 1
Vkdn kdn  0 1
Vken ken  0 1
Ben  en   0 V = v(ken)*{vdd}
Bsu  su   0 V = v(kup)*{vdd}
Bsub sub  0 V = (1-v(kup))*{vdd}
Vpath path 0 0
Bkdnp kdnp 0 V = v(kdn) - min(max(v(path), 0), 1) + min(max(v(path) - 2, 0), 1)
Bsd  sd   0 V = v(kdnp)*{vdd}
Bsdb sdb  0 V = (1-v(kdnp))*{vdd}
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
Vvc vc0 0 {vlo}
* Braces in a B-source expression are pasted in without parentheses: bracket the difference.
Bvc vc 0 V = v(vc0) + ({vhi} - {vlo})*min(max(v(path) - 1, 0), 1)
Xpt vc ref fb rst ksel kselb su sub sd sdb en vdd spe_end
.csparam tstop={tstop}
.csparam vlo={vlo}
.csparam vhi={vhi}
.csparam leak={leak}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* DC currents along the path
alter vvc dc=$&vlo
alter vksel dc=0
alter vken dc=1
alter vkup dc=1
alter vkdn dc=1
dc vpath 0 3 0.125
let io = i(v.xpt.vo)
let ib = i(v.xpt.vib)
let path = v(path)
let x = path[0] + 10*path[8] + 100*path[16] + 1000*path[24]
echo "dc_path = $&x"
let x = io[0]
echo "op_net_lo = $&x"
let x = ib[0]
echo "op_ib_lo = $&x"
let x = io[8]
echo "op_up_lo = $&x"
let x = io[16]
echo "op_up_hi = $&x"
let x = io[24]
echo "op_net_hi = $&x"
let x = ib[24]
echo "op_ib_hi = $&x"
alter vpath dc=0

* leakage with the pump disabled
if leak > 0
alter vvc dc=$&vlo
alter vken dc=0
alter vkup dc=1
alter vkdn dc=1
op
let lk = i(v.xpt.vo)
echo "op_leak1_lo = $&lk"
alter vkup dc=0
alter vkdn dc=0
op
let lk = i(v.xpt.vo)
echo "op_leak0_lo = $&lk"
alter vvc dc=$&vhi
alter vkup dc=1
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

* edge transient at each end
alter vkdn dc=0
alter vken dc=1
alter vksel dc=1
alter vvc dc=$&vlo
tran 1p $&tstop 0 1p
let tend = time[length(time)-1]
echo "t_end_lo = $&tend"
wrdata pump_spe_lo.dat v(xpt.up) v(xpt.upb) v(xpt.dn) v(xpt.dnb) v(xpt.xc.gpo) v(xpt.xc.gno) i(v.xpt.vo)
alter vvc dc=$&vhi
tran 1p $&tstop 0 1p
let tend = time[length(time)-1]
echo "t_end_hi = $&tend"
wrdata pump_spe_hi.dat v(xpt.up) v(xpt.upb) v(xpt.dn) v(xpt.dnb) v(xpt.xc.gpo) v(xpt.xc.gno) i(v.xpt.vo)
let tend = tstop
echo "t_end = $&tend"
rusage all
quit
.endc
.end
