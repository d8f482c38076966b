pump_pfd_hold: the detector holds a long UP or DN pulse (frequency acquisition) at 125 C
* Design deck (bench/blocks/run.sh bench/pump_pfd_hold.sp ss): the flops' x nodes are dynamic
* while their clock is high, and the reset devices that discharge them are slvt (fast reset
* path), so their leakage must not end a long pulse early. ref leads fb by 3.7 ns in copy A
* (UP held 3.7 ns), fb leads ref by 3.7 ns in copy B (DN held); each drives a pump, en = 1,
* vctrl and vdum at vdd/2. Printed: the pulse's end after the late edge (a reset pulse's length
* when the flop held; far less, or negative, when leakage ended it early).
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)
vea ea 0 pwl(0 0 0.99n 0 1.01n {vdd})
veb eb 0 pwl(0 0 4.69n 0 4.71n {vdd})
XpA ea eb rst upA upbA dnA dnbA vdd 0 pfd
XpB eb ea rst upB upbB dnB dnbB vdd 0 pfd
iA vdd ibA 10u
iB vdd ibB 10u
XcA upA upbA dnA dnbA vdd ibA mid mid vdd 0 cp
XcB upB upbB dnB dnbB vdd ibB mid mid vdd 0 cp
.control
tran 2p 5.2n 0 2p
let tend = time[length(time) - 1] * 1e9
echo "tran_stop_ns = $&tend"
let hv = v(vdd)[0] / 2
meas tran upfall when v(upA)=hv fall=1
meas tran dnfall when v(dnB)=hv fall=1
let eup = (upfall - 4.7e-9) * 1e12
let edn = (dnfall - 4.7e-9) * 1e12
echo "up_end_after_late_edge_ps = $&eup"
echo "dn_end_after_late_edge_ps = $&edn"
.endc
.end
