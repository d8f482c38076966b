* vtoi noise: the ring's starve-current noise from the bias chain, bias and vtoi, and its jitter
* Second review of the plan, case 3; design review RV-6. .noise of bias and vtoi, vctrl quiet
* (its noise is the pump's and the filter's, counted apart). Replicas of one ring N starve
* device (120 one-fin slvt units on nbias) and one P starve device (150 on pbias), drains at vdd/2,
* give each line's gm/I at its operating point; the replicas' own noise is not in the figure (the
* outputs are the gate lines, not the replicas' currents).
* A stage's delay is half the N side's and half the P side's, so the relative noise of the ring's
* current is  x = 0.5 (gm/I)_N v(nbias) - 0.5 (gm/I)_P v(pbias),  with the two lines' correlation
* (they share the chain): three .noise runs give S(nbias), S(pbias) and S(nbias + pbias), so
*   S_x = kn^2 S_nn + kp^2 S_pp - 2 kn kp Re S_np,  Re S_np = (S_ss - S_nn - S_pp) / 2.
* Jitter by the case's arithmetic: frequency noise a f0 sqrt(S_x), a = d ln f / d ln I = 0.7,
* phase high-passed by the loop at fc = 5 MHz (first order):
*   sigma_t = a / (2 pi) sqrt( integral from 10 kHz to 125 MHz of S_x / (f^2 + fc^2) df ).
* (White S_x of 1.6e-7 a root hertz gives 10 ps, the case's figure.) Printed: gm/I of each line,
* sqrt(S_x) at 10 kHz, 100 kHz, 1 MHz and 10 MHz, each side's part alone and vtoi_rj_ps.
* Band 8, vctrl vdd/2 (run.sh's PARAM lines come before this deck's .param card, which wins: another
* band is an edit of it). Run: bench/blocks/run.sh bench/blocks/vtoi_noise.sp ss   (under a second)
.param b0=0 b1=0 b2=0 b3=1 b4=0 vc={vdd/2}
.options sparse
Vdd   vdd  0 {vdd}
Iib   vdd  ibias 10u
Vctrl vctrl 0 {vc} ac 0
Vb0 b0 0 {b0*vdd}
Vb1 b1 0 {b1*vdd}
Vb2 b2 0 {b2*vdd}
Vb3 b3 0 {b3*vdd}
Vb4 b4 0 {b4*vdd}
Xbias ibias ib_cp ib_ota ib_vtoi vdd 0 bias
Vcp  ib_cp  0 {vdd/2}
Vota ib_ota 0 {vdd/2}
* fast tied low (0): the deck starts from an operating point, the V-to-I settled (RV-18)
Xvtoi vctrl b0 b1 b2 b3 b4 ib_vtoi 0 pbias nbias vdd 0 vtoi
Vsn vdn 0 {vdd/2}
Nrepn vdn nbias 0 0 nmos_slvt l=20n nfin=1 m=120
Vsp vdp 0 {vdd/2}
Nrepp vdp pbias vdd vdd pmos_slvt l=20n nfin=1 m=150
Esum vsum 0 vol='v(nbias) + v(pbias)'
Rsum vsum 0 1k
.control
op
let idn = abs(@nrepn[ids])
let idp = abs(@nrepp[ids])
let kn = 0.5 * @nrepn[gm] / idn
let kp = 0.5 * @nrepp[gm] / idp
let gmi_n = 2 * kn
let gmi_p = 2 * kp
echo "starve_n_ua = $&idn  (x1e6)"
echo "starve_p_ua = $&idp  (x1e6)"
echo "gm_over_i_n = $&gmi_n"
echo "gm_over_i_p = $&gmi_p"
let vnb = v(nbias)
let vpb = v(pbias)
echo "vnbias = $&vnb  vpbias = $&vpb"
noise v(nbias) Vctrl dec 20 1k 1g
setplot noise1
let snn = onoise_spectrum^2
noise v(pbias) Vctrl dec 20 1k 1g
setplot noise3
let spp = onoise_spectrum^2
noise v(vsum) Vctrl dec 20 1k 1g
setplot noise5
let sss = onoise_spectrum^2
let f = frequency
let rnp = (sss - noise1.snn - noise3.spp) / 2
let sx = op1.kn^2 * noise1.snn + op1.kp^2 * noise3.spp - 2 * op1.kn * op1.kp * rnp
let sxn = op1.kn^2 * noise1.snn
let sxp = op1.kp^2 * noise3.spp
let rx = sqrt(sx)
let fc = 5e6
let g = sx / (f^2 + fc^2)
* trapezoid over 10 kHz .. 125 MHz on the 20-a-decade grid (points 20 .. 102; f[102] = 126 MHz)
let acc = 0
let k = 20
while k < 102
  let acc = acc + 0.5 * (g[k] + g[k+1]) * (f[k+1] - f[k])
  let k = k + 1
end
let rj = 0.7 / (2 * pi) * sqrt(acc) * 1e12
let accn = 0
let accp = 0
let k = 20
while k < 102
  let accn = accn + 0.5 * (sxn[k] / (f[k]^2 + fc^2) + sxn[k+1] / (f[k+1]^2 + fc^2)) * (f[k+1] - f[k])
  let accp = accp + 0.5 * (sxp[k] / (f[k]^2 + fc^2) + sxp[k+1] / (f[k+1]^2 + fc^2)) * (f[k+1] - f[k])
  let k = k + 1
end
let rjn = 0.7 / (2 * pi) * sqrt(accn) * 1e12
let rjp = 0.7 / (2 * pi) * sqrt(accp) * 1e12
let f20 = f[20]
let f102 = f[102]
echo "check: grid 10 kHz .. 125 MHz is $&f20 .. $&f102 Hz"
let r10k = rx[20]
let r100k = rx[40]
let r1m = rx[60]
let r10m = rx[80]
echo "rel_noise_per_rthz at 10k 100k 1M 10M = $&r10k $&r100k $&r1m $&r10m"
echo "rj_n_side_alone_ps = $&rjn"
echo "rj_p_side_alone_ps = $&rjp"
echo "vtoi_rj_ps = $&rj"
let rja = rj / 0.7
echo "per unit of a (multiply by the ring's measured d ln f / d ln I): $&rja ps"
.endc
.end
