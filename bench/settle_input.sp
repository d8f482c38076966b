* settle bench, the V-to-I's load on vctrl: the whole leaf against the input the settling run keeps
* Each is driven from its own source at the lock point, the whole leaf's ib from the bias block as in
* the core. pbias and nbias are left open because nothing on them reaches vctrl.
* Parameters from bench/settle.py: b0..b4 vlock.
.options itl1=1000
Vdd    vdd    0 {vdd}
Iibias vdd    ibias 10u
Vfast  fast   0 0
Vb0    b0     0 {b0*vdd}
Vb1    b1     0 {b1*vdd}
Vb2    b2     0 {b2*vdd}
Vb3    b3     0 {b3*vdd}
Vb4    b4     0 {b4*vdd}
Xbias  ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Cw_ib_vtoi ib_vtoi 0 {cwire*cscale}

* the whole leaf and the kept input
Vwhole vwhole 0 dc {vlock} ac 1
Xwhole vwhole b0 b1 b2 b3 b4 ib_vtoi fast pbias nbias vdd 0 vtoi
Vkept  vkept  0 dc {vlock} ac 1
Xkept  vkept vdd 0 vtoi_input
.tran 1p 10p

* measures: DC current into each pin, and its capacitance at the reference frequency
.control
op
let whole_pa = -1e12*i(vwhole)
let kept_pa = -1e12*i(vkept)
echo "whole_pa = $&whole_pa"
echo "kept_pa = $&kept_pa"
ac lin 1 250meg 250meg
let whole_ff = -1e15*imag(i(vwhole))/(2*pi*250e6)
let kept_ff = -1e15*imag(i(vkept))/(2*pi*250e6)
echo "whole_ff = $&whole_ff"
echo "kept_ff = $&kept_ff"
run
let tend = time[length(time)-1]
echo "t_end = $&tend"
quit
.endc
.end
