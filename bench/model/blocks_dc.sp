* model bench, DC: pump currents and mismatch, the filter's leakage in standby, vmid's source
* Every group has its own bias block fed an ideal 10 uA (ibias), so each block sees the bias
* chain's real current at this corner; bias outputs that feed nothing sit at vdd/2 (as in
* bench/ring_sweep.sp). vctrl of each group is held at v(vc) by a 0 V source whose current is
* the block's current into vctrl. One DC sweep: x = 0, 0.5, 1 gives vc = 0.20 V, vdd/2 and
* vdd - 0.20 V, the ring table's three points (bench/model/run.py reads them):
*   A: up = 1, dn = 0, en = 1, vdum held at vctrl by an ideal source (one source alone would
*      push 50 uA into the OTA): Iup = i(VcA).
*   B: up = 0, dn = 1, as A: Idn = -i(VcB).
*   E: up = dn = 1, en = 1, vdum held by the OTA, as through the detector's reset pulse:
*      Inet = i(VcE), the mismatch that the reset pulse turns into static phase error.
*   L: standby, as the logic leaves the core in STANDBY: pump tristated (en = 0) with the detector
*      in reset (up = dn = 0), the OTA on, vmid off (force = 0) and the V-to-I's input on vctrl
*      (band 16): Ileak = i(VcL), the net current into vctrl that droops the filter.
*   M: vmid forced (force = 1) alone on vctrl: its Thevenin source from Im = i(VcM).
* noopiter: the operating point's plain Newton steps failed at tt and ss (-40, 125 C) before gmin
* stepping; starting there took 2.3 s of one core where 7.7 (the pump's currents alike to 6
* digits; the leakage, a few pA, within 2 %: the solver's abstol is 1 pA)
.options rshunt=1e12 itl1=1000 noopiter
Vdd   vdd 0 {vdd}
Vhi   hi  0 {vdd}
Vx    x   0 0
Bvc   vc  0 V = 0.2 + v(x) * ({vdd} - 0.4)
Vmidb midb 0 {vdd/2}
* A: Iup
IbA   vdd ibiasA 10u
XbA   ibiasA ibcpA midb midb vdd 0 bias
VcA   ctlA vc 0
EmA   dumA 0 vc 0 1
XcpA  hi 0 0 hi hi ibcpA ctlA dumA vdd 0 cp
* B: Idn
IbB   vdd ibiasB 10u
XbB   ibiasB ibcpB midb midb vdd 0 bias
VcB   ctlB vc 0
EmB   dumB 0 vc 0 1
XcpB  0 hi hi 0 hi ibcpB ctlB dumB vdd 0 cp
* E: both sources on, vdum from the OTA
IbE   vdd ibiasE 10u
XbE   ibiasE ibcpE ibotE midb vdd 0 bias
VcE   ctlE vc 0
XcpE  hi 0 hi 0 hi ibcpE ctlE dumE vdd 0 cp
XotE  ctlE dumE dumE hi ibotE vdd 0 ota
* L: standby leakage into vctrl: pump off, OTA on, vmid off, V-to-I input
IbL   vdd ibiasL 10u
XbL   ibiasL ibcpL ibotL ibvL vdd 0 bias
VcL   ctlL vc 0
XcpL  0 hi 0 hi 0 ibcpL ctlL dumL vdd 0 cp
XotL  ctlL dumL dumL hi ibotL vdd 0 ota
XvmL  0 ctlL vdd 0 vmid
XviL  ctlL 0 0 0 0 hi ibvL 0 pbL nbL vdd 0 vtoi
* M: vmid forced
VcM   ctlM vc 0
XvmM  hi ctlM vdd 0 vmid
Cw_ibcpA ibcpA 0 {cwire*cscale}
Cw_ibcpB ibcpB 0 {cwire*cscale}
Cw_ibcpE ibcpE 0 {cwire*cscale}
Cw_ibotE ibotE 0 {cwire*cscale}
Cw_dumE  dumE  0 {cwire*cscale}
Cw_ibcpL ibcpL 0 {cwire*cscale}
Cw_ibotL ibotL 0 {cwire*cscale}
Cw_ibvL  ibvL  0 {cwire*cscale}
Cw_dumL  dumL  0 {cwire*cscale}
Cw_pbL   pbL   0 {cwire*cscale}
Cw_nbL   nbL   0 {cwire*cscale}
.control
dc vx 0 1 0.5
let npts = length(v(vc))
echo "dc_points = $&npts"
let k = 0
while k < npts
  let vv = v(vc)[k]
  let iup = i(vca)[k]
  let idn = -i(vcb)[k]
  let inet = i(vce)[k]
  let ilk = i(vcl)[k]
  let im = i(vcm)[k]
  echo "dc_point $&k vc = $&vv iup = $&iup idn = $&idn inet = $&inet ileak = $&ilk ivmid = $&im"
  let k = k + 1
end
quit
.endc
.end
