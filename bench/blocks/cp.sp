cp: pump currents Iup, Idn, their mismatch at both ends of the control window, leakage at en = 0
* Pumps side by side, each vctrl held at v(vc) by a source whose current is the pump's output:
*   A: up = 1, dn = 0 (Iup)   B: up = 0, dn = 1 (Idn); vdum held at vctrl by an ideal source,
*      since one source alone would push 50 uA into the OTA.
*   E: up = dn = 1 (the reset pulse): net current Iup - Idn, vdum held by the OTA.
*   C: en = 0, up = dn = 1    D: en = 0, up = dn = 0: leakage, vdum held by the OTA.
* DC sweep: vctrl from 0.20 V to vdd - 0.20 V (x from 0 to 1).
* Icp = (Iup + Idn) / 2; mismatch = |Iup - Idn| / Icp (from E), printed at both window ends.
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vx x 0 0
Bvc vc 0 V = 0.2 + v(x) * ({vdd} - 0.4)
vcA ctlA vc 0
vcB ctlB vc 0
vcC ctlC vc 0
vcD ctlD vc 0
vcE ctlE vc 0
iA1 vdd ibA 10u
EmA dumA 0 vc 0 1
XcpA hi 0 0 hi hi ibA ctlA dumA vdd 0 cp
iB1 vdd ibB 10u
EmB dumB 0 vc 0 1
XcpB 0 hi hi 0 hi ibB ctlB dumB vdd 0 cp
iE1 vdd ibE 10u
iE2 vdd ioE 10u
XcpE hi 0 hi 0 hi ibE ctlE dumE vdd 0 cp
XotE ctlE dumE dumE hi ioE vdd 0 ota
iC1 vdd ibC 10u
iC2 vdd ioC 10u
XcpC hi 0 hi 0 0 ibC ctlC dumC vdd 0 cp
XotC ctlC dumC dumC hi ioC vdd 0 ota
iD1 vdd ibD 10u
iD2 vdd ioD 10u
XcpD 0 hi 0 hi 0 ibD ctlD dumD vdd 0 cp
XotD ctlD dumD dumD hi ioD vdd 0 ota
.control
dc vx 0 1 0.125
let iup = i(vcA) * 1e6
let idn = -i(vcB) * 1e6
let icp = (iup + idn) / 2
let inet = i(vcE) * 1e6
let mis = abs(inet) / icp * 100
let lkC = abs(i(vcC)) * 1e9
let lkD = abs(i(vcD)) * 1e9
print v(vc) iup idn inet mis lkC lkD
let icp_lo = icp[0]
let icp_hi = icp[8]
let mis_lo = mis[0]
let mis_hi = mis[8]
let lk = vecmax(lkC)
let lkd = vecmax(lkD)
if lkd > lk
  let lk = lkd
end
echo "icp_lo_ua = $&icp_lo"
echo "icp_hi_ua = $&icp_hi"
echo "mismatch_lo_pct = $&mis_lo"
echo "mismatch_hi_pct = $&mis_hi"
echo "leak_en0_na = $&lk"
.endc
.end
