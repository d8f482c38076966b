* vtoi: V-to-I and five switched band legs; biases the ring's starved stages. On in standby.
* Ports: vctrl b0 b1 b2 b3 b4 ib fast pbias nbias vdd vss
* ib: the bias block sinks 10 uA from this pin (its NMOS output); b0..b4: band[4:0], 0 or vdd.
* fast: 0 or vdd, from the logic's own flop: high in RESET and FORCE and at least 384 reference
* cycles once raised (RV-18, RV-21).
* Two alike sides, each the sum of two currents into its own diode (design review RV-6):
*   I_side = (K0 + band) Iu + (S0 + sum of w_k b_k) Is(vctrl),   K0 = 30 units, S0 = 32 (N), 31 (P)
*   - Iu, the fixed unit (11 uA at tt, 2 fins a unit on both sides): a mirror whose gate line
*     (gp, gn) is filtered at 3.5 kHz and 1.1 kHz (3 MOhm with 15 pF and 47 pF; fast start below),
*     far below the loop's 5 MHz crossover, so the bias chain's and the input diodes' noise never
*     reaches the ring; the legs' own noise is all that passes.
*   - Is(vctrl), the share for Kvco (1.1 uA a unit at mid-rail, tt, about 10% of I_side):
*     one degenerated transconductor, Is ~ (vctrl - Vgs) / 5 kOhm, mirrored to both sides,
*     unfiltered. Its legs weigh 1.7, 3.4, 6.8, 15.3, 30.6 units (N; P 2.2, 4.4, 8.9, 15.6, 31.1)
*     against the fixed legs' 1, 2, 4, 8, 16, so the share grows with the band and Kvco/f =
*     a dlnI/dvctrl stays inside 0.32 to 0.6 per volt in every band (RV-7).
*   - Rx: the input diode's line carries ib plus (vdd - Vsg) / Rx (15 uA at tt), so Iu scales as
*     1/R and with vdd like Is does; Kvco/f then no longer follows rscale.
*   - Temperature part (issue 23): the line also carries dV / Rpt, which rises about 52% from -40
*     to 125 C at every corner. With ideal currents into the side diodes the ring slows 15 to 16%
*     over that range at every corner, and the side currents rose only 7 to 11% without it (ib
*     flat, Vsg near its zero-tempco point); with it they rise 19 to 23% (band 8), so a band
*     searched at one temperature extreme holds its target inside the window at the other
*     (drift bench: 82.9 / 79.9 / 76.6 mV of margin at tt / ss / ff, commit bf248a7).
* Power in units (issue 16; design review RV-13): the side diodes are a fraction of the ring's
* current, not a multiple. The first V-to-I ran each side at 2.0 mA into a 708-fin diode for the
* ring's 12-fin starve devices (1:59), 2.84 mW, beside a ring of 0.03 mW. Now the ring's starve
* devices are 120 (N) and 150 (P) one-fin slvt units carrying about 1.4 mA while an edge lasts
* (ip/ring.sp), and each side's diode is 39 (N) and 50 (P) units at the same density, 1:3.1 and
* 1:3.0, so a side carries 0.47 mA at tt, band 8, mid-rail: a quarter of the first cut's.
* The arithmetic for <= 1 mW with the bias at 0.70 V (1.43 mA): bias 0.03 mA, input line 0.02 (0.08
* with the temperature part and its reference branch), nm's
* branch 0.12 (16 units for the fast start), the share generator and its copy 0.05, so the two
* sides may take up to 1.2 mA; 0.95 mA at band 8 leaves room for the higher bands (band 31 at
* mid-rail 1.5 times band 8's sides). Every leg current is a quarter of the first cut's: the fixed
* unit is 2 fins (5.6 fins at 47 uA before) on a gate line at 0.7 times the density (input diode
* three units, was two: 7.3 uA a fin; NNm 21 units so the P side's unit matches the N side's), the
* switches a quarter (4 fins a unit N, 2 P), the share generator a quarter at the same density
* (8 fins, 5 kOhm) and the share legs a quarter of their fins, rounded (the weights above).
*   nbias: the N side's PMOS legs into an NMOS diode; pbias: the P side's NMOS legs out of a PMOS
*   diode; each one instance of m units, its draw 15 mV / sqrt(m) (the unit rule). The input
*   diode is three units (8.7 mV); its copy and nm's diode 16 and 21 (fast start below). Every
*   leg, switch and the share generator are units as well, m the leg's units and nfin a unit's
*   fins (2 a fixed unit, 1 a share fin, 4 and 2 a switch unit): as one 60-fin instance the fixed
*   base drew the whole 15 mV, about 13% of a side's current a sigma at gm/I 9, and parts 23% fast
*   at ff found no band (phases bench on 6ecdff1, 4 seeds of 20); as 30 units, 2.5%.
*   Stages from ibias to a starve device: bias input diode, this block's input diode, the side
*   diode (N); and the P side's copy diode nm (P): 3 and 4.
* Switches: N side in the PMOS legs' sources (gate NOT b_k from the inverters; the base legs
* have an always-on switch of the same size a unit, so every leg sees the same drop); P side in
* the NMOS legs' drains (gate b_k). A drain switch on the N side left too little gate drive at
* ss, -40 C (0.25 V) and starved the top bands' share (Design failures).
* Power at tt, 4.000 GHz (band 10, locked at 0.351 V): 0.79 mW, the bias 0.02 (bench/blocks/power.py
* tt, closed loop, commit bf248a7), against the first cut's 2.93 and 0.02.
* Noise at ss (bench/blocks/vtoi_noise.sp, the review's arithmetic with a = 0.7, band 8): 1.77 ps
* rms (1.73 at tt, 1.70 at ff), against the plan's 1 ps; the first V-to-I gave 0.97 ps at 2.84
* mW. Not met: the side diodes must run at the starve devices' density (gm/I <= 10 per volt),
* so their area, and with it their flicker, follows the side current, as the legs' does in
* strong inversion; the noise goes as 1 / sqrt(I_side), and 1 ps needs about three times the
* sides' current (about 2.1 mW) or longer devices (stacks: more instances). Design failures.
* Fast start (design review RV-18). After power-up Cf1 holds gp at vdd and Cf2 holds gn at vss: the
* fixed legs are off, and through 3 MOhm and 100 pF they took about 1.5 ms to settle, while the
* band search starts 1.3 us after reset. fast = 1 (RESET and FORCE, at least 1.37 us) closes a
* transmission gate across each filter resistor, so each line settles on its own reference branch:
* - gp on the input diode and Rx, whose level it must keep: an extra diode or sink there moves it
*   (no copy of the bias block's 10 uA is here to scale one exactly). It settles as Cf1 / g, g the
*   diode's gm plus 1/Rx (0.16 mS at ss, 0.24 at tt): Cf1 is 15 pF (0.11 us at ss).
* - gn on nm's branch, NPc into NNm, 16 and 21 units (were 2 and 2): the input diode's density,
*   eight times its units' current (117 uA at tt) and conductance, so Cf2 (47 pF) charges in about
*   0.2 us and settles as Cf2 / g (60 ns at ss, with the first 16 and 16 units). A replica of the
*   branch switched in only while fast was tried: at release gn kept the replica's level, which
*   mismatch sets apart from nm's own (P side up to 12% off at tt over 8 seeds; Design failures).
* - A diode from ib into nm (NHd, NHs) moves charge from Cf1 to Cf2 while ib is above nm plus a
*   threshold, and ends by itself: ib settles 0.2 V below nm, so it is off, not just switched off.
* Released, the switches' kick moves the side currents by about 0.01%. With fast = 0 the off
* switches' leakage and the larger nm branch move them by -0.01% (N) and -0.05% (P) at tt, at
* most 0.06% at the other corners and temperatures (band 16, mid-rail, operating point).
* With the temperature part (commit bf248a7, the same deck): tt 0.25/0.44 us; ss 125 C 0.38/0.66;
* ss -40 C 0.39/0.73; ff -40 C 0.15/0.27; ff 125 C 0.15/0.25; at release +0.02 to +0.16%.
* Before it, within 1% (bench/blocks/vtoi_start.sp, band 16, from gp at vdd and gn at vss; N/P side), with
* the sizes of issue 16 (commit 9acbff7; the starve devices' gate load in the deck follows them):
*   tt 0.32/0.45 us; ss 125 C 0.49/0.70; ss -40 C 0.49/0.72; ff -40 C 0.19/0.27; ff 125 C 0.19/0.27,
*   against fast's 1.37 us at the least (the first sizes: 0.37/0.46 at tt, 0.56/0.72 at ss, 125 C).
*   At release +0.03 to +0.14% (the first sizes +0.08 to +0.30%): the shorted filters drop the
*   offset that the legs' gate leakage puts across Rf1 and Rf2; 1 us after release each is within
*   0.003% of its value at release. vtoi_start_seeds.sp was not run again on these sizes.
.subckt vtoi vctrl b0 b1 b2 b3 b4 ib fast pbias nbias vdd vss
* input: the fixed unit's reference, filtered twice (gp for the N side, gn for the P side)
NPin  ib ib vdd vdd pmos_rvt l=20n nfin=1 m=6 delvtrand={mm*agauss(0,sigvt,1)/sqrt(6)}  $ input diode, six 1-fin units of about 7.3 uA (44 uA at tt, 25 C): the gate line's density sets the legs' unit, 2 fins at 5.6 uA a fin (11 uA); six units carry the temperature part's current at the same density
Rx    ib vss {15k*rscale}                                                     $ adds (vdd - Vsg) / Rx, 15 uA at tt: Iu tracks rscale and vdd as Is does; about +8% from -40 to 125 C (Vsg near its zero-tempco point)
Rf1   ib gp {3meg*rscale}                                                     $ gate filter, with Cf1: 3.5 kHz; not raised: the legs' gate leakage through it (90 pA at tt) offsets gp
Cf1   gp vdd {15p*cscale}                                                     $ to vdd: the PMOS gate line follows the supply; 15 pF (was 100): gp settles in Cf1 / g at fast
NPc   nm gp vdd vdd pmos_rvt l=20n nfin=1 m=16 delvtrand={mm*agauss(0,sigvt,1)/sqrt(16)}  $ copy of the input diode into nm at its density: 7.3 uA a unit, 117 uA; 16 units for gn's fast start (its conductance charges Cf2)
NNm   nm nm vss vss nmos_rvt l=20n nfin=1 m=21 delvtrand={mm*agauss(0,sigvt,1)/sqrt(21)}  $ NMOS reference diode of the P side, 21 1-fin units: 5.6 uA a fin, so the P legs' 2-fin unit matches the N legs' 11 uA
Rf2   nm gn {3meg*rscale}                                                     $ gate filter of the P side's fixed legs, 1.1 kHz with Cf2
Cf2   gn vss {47p*cscale}                                                     $ 47 pF (was 100): charged through TG2 at fast; the P side's noise part rises 3%, Rf2's own noise
* fast start (RV-18): both filters shorted while fast = 1
NFp   fastb fast vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}    $ inverter, fastb for TG1's and TG2's PMOS; the minimum: nothing here is timed
NFn   fastb fast vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}    $ inverter, the minimum
NT1n  ib fast gp vss nmos_lvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}      $ TG1 across Rf1, N half: conducts as gp nears its 0.16 to 0.24 V; 16 fins keep Ron Cf1 near 20 ns
NT1p  ib fastb gp vdd pmos_lvt l=20n nfin=32 delvtrand={mm*agauss(0,sigvt,1)}     $ TG1, P half: carries Cf1's slew current from gp near vdd; 32 fins, the slew was TG-limited at 8
NT2n  nm fast gn vss nmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}     $ TG2 across Rf2, N half: gn rises from 0 to 0.45 V; slvt, as at 0.45 V both halves get 0.2 to 0.45 V of drive
NT2p  nm fastb gn vdd pmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}    $ TG2, P half; 16 fins: their gate leakage through Rf2 moves the P side -0.04% at tt (32 + 32 lvt fins: -0.10%)
NHd   ib ib hs vss nmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}        $ transfer diode ib to nm: Cf1's charge into Cf2 while ib > nm + Vt; rvt, 8 fins: 0.06 us at ss (lvt moved the P side)
NHs   hs fast nm vss nmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}        $ its switch, as NHd: no path at fast = 0 (settled, ib is 0.2 V below nm and NHd is off anyway)
* temperature part (issue 23; second review, case 1; RV-28): a sink on the input line of dV / Rpt,
* dV the gate-source difference of two weak-inversion densities, about kT/q n ln(density ratio):
* it rises about 52% from -40 to 125 C at every corner (14.4 to 21.9 uA at tt, 11.6 to 17.6 at ss,
* 18.5 to 28.3 at ff), so the fixed unit rises with temperature as the ring at a fixed current slows.
NPr   gr ib vdd vdd pmos_rvt l=20n nfin=1 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)}  $ copy of two input units (15 uA) into NNr; two units: its draw is the larger part of dV's (about 4 mV)
NNr   gr gr vss vss nmos_rvt l=20n nfin=1 m=32 delvtrand={mm*agauss(0,sigvt,1)/sqrt(32)}  $ reference diode at 0.47 uA a fin, weak inversion: gr 0.32 V at -40 C, 0.26 V at 125 C (tt)
NNt   ib gr st vss nmos_rvt l=20n nfin=1 m=256 delvtrand={mm*agauss(0,sigvt,1)/sqrt(256)}  $ sink, 256 units at about 0.07 uA a fin: seven times lower density than NNr, dV 43 to 66 mV at tt
Rpt   st vss {3k*rscale}                                                      $ sets the part's size: 3 kOhm gives about 40% of the input line at 25 C, the side currents' rise from -40 to 125 C +20% (N) and +23% (P) at band 8, tt
* share: Is(vctrl), one transconductor mirrored to both sides
NNtv  gv vctrl stv vss nmos_slvt l=20n nfin=1 m=8 delvtrand={mm*agauss(0,sigvt,1)/sqrt(8)}  $ V-to-I, slvt: conducts from vctrl = 0.2 V; 22 uA at mid-rail, tt: a quarter of the first cut's, at its density
Rtv   stv vss {5.5k*rscale}                                                   $ degeneration: I Rtv about 0.11 V (a quarter of the first cut's current, 4.4 times its R), so Is follows Rtv (and Rx) more than Vt; 5.5 kOhm keeps band 0's Kvco/f under 0.6 per volt at -40 C
NPv   gv gv vdd vdd pmos_rvt l=20n nfin=1 m=8 delvtrand={mm*agauss(0,sigvt,1)/sqrt(8)}  $ share diode: 8 fins at 2.7 uA a fin; a unit of the N legs is 0.59 fins of it
NPcv  nv gv vdd vdd pmos_rvt l=20n nfin=1 m=8 delvtrand={mm*agauss(0,sigvt,1)/sqrt(8)}  $ 1:1 copy of the share into the P side's share diode
NNv   nv nv vss vss nmos_rvt l=20n nfin=1 m=8 delvtrand={mm*agauss(0,sigvt,1)/sqrt(8)}  $ P side's share diode: a unit of the P legs is 0.45 fins of it
* N side: PMOS legs into the nbias diode, switched in their sources
NWnb  tb vss vdd vdd pmos_slvt l=20n nfin=4 m=30 delvtrand={mm*agauss(0,sigvt,1)/sqrt(30)}  $ base legs' switch, always on: 4 fins a unit, as the band switches
NPf   nbias gp tb vdd pmos_rvt l=20n nfin=2 m=30 delvtrand={mm*agauss(0,sigvt,1)/sqrt(30)}  $ fixed base, K0 = 30 units of 2 fins: 0.33 mA, gm/I about 10
NPs   nbias gv tb vdd pmos_rvt l=20n nfin=1 m=19 delvtrand={mm*agauss(0,sigvt,1)/sqrt(19)}  $ share base, S0 = 32 units of 0.59 fins (the first cut 28: the slvt starve devices lower the ring's d ln f / d ln I, and band 0's Kvco/f fell to 0.33 per volt at tt, 125 C)
NIp0  bb0 b0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}   $ inverter: NOT b0 for the PMOS switch, the minimum
NIn0  bb0 b0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}   $ inverter, the minimum
NPf0  nbias gp t0 vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ b0 fixed leg: 1 unit of 2 fins
NPs0  nbias gv t0 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ b0 share leg: 1.7 units (first cut 1.8; a quarter of its fins, rounded)
NSn0  t0 bb0 vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}  $ b0 switch: 4 fins a unit, about 21 mV
NIp1  bb1 b1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}   $ inverter
NIn1  bb1 b1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}   $ inverter
NPf1  nbias gp t1 vdd pmos_rvt l=20n nfin=2 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)}  $ b1 fixed leg: 2 units of 2 fins
NPs1  nbias gv t1 vdd pmos_rvt l=20n nfin=1 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)}  $ b1 share leg: 3.4 units (first cut 3.6; a quarter of its fins, rounded)
NSn1  t1 bb1 vdd vdd pmos_slvt l=20n nfin=4 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)}  $ b1 switch
NIp2  bb2 b2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}   $ inverter
NIn2  bb2 b2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}   $ inverter
NPf2  nbias gp t2 vdd pmos_rvt l=20n nfin=2 m=4 delvtrand={mm*agauss(0,sigvt,1)/sqrt(4)}  $ b2 fixed leg: 4 units of 2 fins
NPs2  nbias gv t2 vdd pmos_rvt l=20n nfin=1 m=4 delvtrand={mm*agauss(0,sigvt,1)/sqrt(4)}  $ b2 share leg: 6.8 units (first cut 7.8; a quarter of its fins, rounded)
NSn2  t2 bb2 vdd vdd pmos_slvt l=20n nfin=4 m=4 delvtrand={mm*agauss(0,sigvt,1)/sqrt(4)}  $ b2 switch
NIp3  bb3 b3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}   $ inverter
NIn3  bb3 b3 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}   $ inverter
NPf3  nbias gp t3 vdd pmos_rvt l=20n nfin=2 m=8 delvtrand={mm*agauss(0,sigvt,1)/sqrt(8)}  $ b3 fixed leg: 8 units of 2 fins
NPs3  nbias gv t3 vdd pmos_rvt l=20n nfin=1 m=9 delvtrand={mm*agauss(0,sigvt,1)/sqrt(9)}  $ b3 share leg: 15.3 units (first cut 15.1; a quarter of its fins, rounded)
NSn3  t3 bb3 vdd vdd pmos_slvt l=20n nfin=4 m=8 delvtrand={mm*agauss(0,sigvt,1)/sqrt(8)}  $ b3 switch
NIp4  bb4 b4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}   $ inverter
NIn4  bb4 b4 vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}   $ inverter
NPf4  nbias gp t4 vdd pmos_rvt l=20n nfin=2 m=16 delvtrand={mm*agauss(0,sigvt,1)/sqrt(16)}  $ b4 fixed leg: 16 units of 2 fins
NPs4  nbias gv t4 vdd pmos_rvt l=20n nfin=1 m=18 delvtrand={mm*agauss(0,sigvt,1)/sqrt(18)}  $ b4 share leg: 30.6 units (first cut 30.2; a quarter of its fins, rounded)
NSn4  t4 bb4 vdd vdd pmos_slvt l=20n nfin=4 m=16 delvtrand={mm*agauss(0,sigvt,1)/sqrt(16)}  $ b4 switch
NDn   nbias nbias vss vss nmos_slvt l=20n nfin=1 m=39 delvtrand={mm*agauss(0,sigvt,1)/sqrt(39)}  $ nbias diode, 39 one-fin slvt units: 0.47 mA at the density of the ring's N starve devices (120 units: 1:3.1, 11 uA a fin, gm/I about 7.4 at tt)
* P side: NMOS legs out of the pbias diode, switched in their drains
NNf   pbias gn vss vss nmos_rvt l=20n nfin=2 m=30 delvtrand={mm*agauss(0,sigvt,1)/sqrt(30)}  $ fixed base, K0 = 30 units of 2 fins: 0.33 mA
NNs   pbias nv vss vss nmos_rvt l=20n nfin=1 m=14 delvtrand={mm*agauss(0,sigvt,1)/sqrt(14)}  $ share base, S0 = 31 units of 0.45 fins, as the N side
NNf0  m0 gn vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ b0 fixed leg: 1 unit of 2 fins
NNs0  m0 nv vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ b0 share leg: 2.2 units (first cut 1.8; a quarter of its fins, rounded)
NSp0  pbias b0 m0 vss nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ b0 switch: 2 fins a unit
NNf1  m1 gn vss vss nmos_rvt l=20n nfin=2 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)}  $ b1 fixed leg: 2 units of 2 fins
NNs1  m1 nv vss vss nmos_rvt l=20n nfin=1 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)}  $ b1 share leg: 4.4 units (first cut 3.6; a quarter of its fins, rounded)
NSp1  pbias b1 m1 vss nmos_slvt l=20n nfin=2 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)}  $ b1 switch
NNf2  m2 gn vss vss nmos_rvt l=20n nfin=2 m=4 delvtrand={mm*agauss(0,sigvt,1)/sqrt(4)}  $ b2 fixed leg: 4 units of 2 fins
NNs2  m2 nv vss vss nmos_rvt l=20n nfin=1 m=4 delvtrand={mm*agauss(0,sigvt,1)/sqrt(4)}  $ b2 share leg: 8.9 units (first cut 7.8; a quarter of its fins, rounded)
NSp2  pbias b2 m2 vss nmos_slvt l=20n nfin=2 m=4 delvtrand={mm*agauss(0,sigvt,1)/sqrt(4)}  $ b2 switch
NNf3  m3 gn vss vss nmos_rvt l=20n nfin=2 m=8 delvtrand={mm*agauss(0,sigvt,1)/sqrt(8)}  $ b3 fixed leg: 8 units of 2 fins
NNs3  m3 nv vss vss nmos_rvt l=20n nfin=1 m=7 delvtrand={mm*agauss(0,sigvt,1)/sqrt(7)}  $ b3 share leg: 15.6 units (first cut 15.1; a quarter of its fins, rounded)
NSp3  pbias b3 m3 vss nmos_slvt l=20n nfin=2 m=8 delvtrand={mm*agauss(0,sigvt,1)/sqrt(8)}  $ b3 switch
NNf4  m4 gn vss vss nmos_rvt l=20n nfin=2 m=16 delvtrand={mm*agauss(0,sigvt,1)/sqrt(16)}  $ b4 fixed leg: 16 units of 2 fins
NNs4  m4 nv vss vss nmos_rvt l=20n nfin=1 m=14 delvtrand={mm*agauss(0,sigvt,1)/sqrt(14)}  $ b4 share leg: 31.1 units (first cut 30.2; a quarter of its fins, rounded)
NSp4  pbias b4 m4 vss nmos_slvt l=20n nfin=2 m=16 delvtrand={mm*agauss(0,sigvt,1)/sqrt(16)}  $ b4 switch
NDp   pbias pbias vdd vdd pmos_slvt l=20n nfin=1 m=50 delvtrand={mm*agauss(0,sigvt,1)/sqrt(50)}  $ pbias diode, 50 one-fin slvt units: 0.47 mA at the density of the ring's P starve devices (150 units: 1:3.0, 9 uA a fin, gm/I about 8 at tt)
Cw_gp gp vss {cwire*cscale}
Cw_nm nm vss {cwire*cscale}
Cw_gn gn vss {cwire*cscale}
Cw_gv gv vss {cwire*cscale}
Cw_stv stv vss {cwire*cscale}
Cw_nv nv vss {cwire*cscale}
Cw_tb tb vss {cwire*cscale}
Cw_t0 t0 vss {cwire*cscale}
Cw_t1 t1 vss {cwire*cscale}
Cw_t2 t2 vss {cwire*cscale}
Cw_t3 t3 vss {cwire*cscale}
Cw_t4 t4 vss {cwire*cscale}
Cw_bb0 bb0 vss {cwire*cscale}
Cw_bb1 bb1 vss {cwire*cscale}
Cw_bb2 bb2 vss {cwire*cscale}
Cw_bb3 bb3 vss {cwire*cscale}
Cw_bb4 bb4 vss {cwire*cscale}
Cw_m0 m0 vss {cwire*cscale}
Cw_m1 m1 vss {cwire*cscale}
Cw_m2 m2 vss {cwire*cscale}
Cw_m3 m3 vss {cwire*cscale}
Cw_m4 m4 vss {cwire*cscale}
Cw_fastb fastb vss {cwire*cscale}
Cw_hs hs vss {cwire*cscale}
Cw_gr gr vss {cwire*cscale}
Cw_st st vss {cwire*cscale}
.ends vtoi
