* cycle-noise deck: the noise current that the ring's own devices put into n0, at bias points
* along one cycle. Circuit: bench/noise/ring_cell.sp (included before this deck by model/jitter.py)
* with every ring node and both ring bias ports held by ideal sources at the values the ISF
* transient gives at one point of the cycle; the noise current into n0 is the current noise in
* Vf0 (short-circuit, the form the ISF takes), turned into a voltage by H0 (1 V per A).
* The bias ports are held by ideal (noiseless) sources, so the V-to-I's and bias's noise stays out
* of this share (it is counted as frequency modulation, bench/noise/loop_noise.sp).
* model/jitter.py writes the .control block: for each point it alters Vf0..Vf4, Vfp and Vfn,
* runs .noise (per device, flicker apart) and writes the spectra.
* Quasi-static: the inner nodes of each stage (between its starve device and its switch) take
* their DC values for the held nodes; they carry only a wire load and junctions, a few ps.
*
* Parameters (written by the driver): b0v..b4v, vc (the control voltage).
* Sources
Vb0 b0 0 {b0v*vdd}
Vb1 b1 0 {b1v*vdd}
Vb2 b2 0 {b2v*vdd}
Vb3 b3 0 {b3v*vdd}
Vb4 b4 0 {b4v*vdd}
Vctrl vctrl 0 {vc}
Ven en 0 {vdd}             $ ring on: the stop devices as while it runs
Vfp pbias_r 0 {vdd/2}      $ the ring's bias ports, held at the point's values
Vfn nbias_r 0 {vdd/2}
Vf0 n0 0 {vdd/2} ac 1      $ the ring's nodes, held at the point's values; ac only names the
Vf1 n1 0 {vdd/2}           $ .noise input
Vf2 n2 0 {vdd/2}
Vf3 n3 0 {vdd/2}
Vf4 n4 0 {vdd/2}
H0 in0 0 Vf0 1             $ the current into n0 as a voltage, 1 V per A
Rin0 in0 0 1e12 noisy=0    $ a DC path for in0, noiseless
* Core: bench/noise/ring_cell.sp
* .options: .noise needs sparse, not KLU. noopiter (gmin stepping from the start, which every
* bias point of the first ring reached after itl1's plain Newton steps failed) is not set: with
* the ring in units, at ff, -40 C, it took one point of 40 (n4 held at -9 mV) to xp0 = -1268 V and
* 3.5e5 A in Vf0, and at twice the wire load plain Newton took a point to xp3 = -1268 V as well;
* the .nodeset below starts every stage's xp at vdd, where it sits while its PMOS switch conducts,
* and so keeps the solver off that branch: all 40 points between the rails at ff, -40 C at both wire
* loads, the good points' spectra the same to 1e-7 (Design failures, Simulator and benches). The
* inner nodes xs and xn are left to the solver (a .nodeset of 0 on them failed a point whose xs3
* sits at 0.24 V). model/jitter.py checks each point's inner nodes.
.options sparse
.nodeset v(xring.xp0)={vdd} v(xring.xp1)={vdd} v(xring.xp2)={vdd} v(xring.xp3)={vdd} v(xring.xp4)={vdd}
