* vtoi noise: relative noise of the ring's starve current from the bias chain, bias and vtoi
* (second review of the plan, case 3). A replica of one ring NMOS starve device (8 fins, rvt, gate
* nbias) sinks its current through Vsense; H1 turns that current into a voltage (1 V per A) for
* .noise. Printed: the DC current and the current noise density at 10 kHz, 100 kHz, 1 MHz and
* 10 MHz, with the product's mirror-line filter, then with its resistor altered to 1 Ohm.
.options sparse
Vdd   vdd  0 {vdd}
Iib   vdd  ibias 10u
Vctrl vctrl 0 {vdd/2} ac 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 {vdd}
Vb4 b4 0 0
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Vcp  ib_cp  0 {vdd/2}
Vota ib_ota 0 {vdd/2}
Xvtoi vctrl b0 b1 b2 b3 b4 ib_vtoi pbias nbias vdd 0 vtoi
Vsense vd 0 {vdd/2}
Nrep vd nbias 0 0 nmos_rvt l=20n nfin=8
H1 out 0 Vsense 1
Rout out 0 1k
.control
op
let idc = abs(i(Vsense))
let vnb = v(nbias)
echo "idc_a = $&idc"
echo "vnbias = $&vnb"
noise v(nbias) Vctrl dec 10 1k 100meg
setplot noise1
let in = onoise_spectrum
let n10k = in[10]
let n100k = in[20]
let n1m = in[30]
let n10m = in[40]
let f30 = frequency[30]
echo "check: point 30 is at $&f30 Hz"
echo "filtered: nbias noise (V/rtHz) at 10k 100k 1M 10M = $&n10k $&n100k $&n1m $&n10m"
alter r.xvtoi.rf resistance=1
noise v(nbias) Vctrl dec 10 1k 100meg
setplot noise3
let in = onoise_spectrum
let u10k = in[10]
let u100k = in[20]
let u1m = in[30]
let u10m = in[40]
echo "unfiltered (Rf = 1 Ohm): nbias noise (V/rtHz) at 10k 100k 1M 10M = $&u10k $&u100k $&u1m $&u10m"
.endc
.end
