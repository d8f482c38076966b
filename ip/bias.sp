* bias: mirrors the chip's 10 uA reference to the pump, the OTA and the V-to-I.
* Ports: ibias ib_cp ib_ota ib_vtoi vdd vss
* ibias: an ideal 10 uA flows into this pin. ib_cp and ib_ota each source 10 uA (1:1 PMOS mirror)
* into the NMOS diode of the block they feed: 9.94 uA into the pump at tt, 9.94 at ss, 10.16 at
* ff (it was 9.40, 9.18, 9.64): the PMOS diode's Vsg at 2 uA a fin puts pg near vdd minus the
* pump's input diode, so the diode and its copies see alike drain voltages. ib_vtoi sinks 10 uA
* (NMOS copy of the input diode) from the V-to-I's PMOS input diode: one mirror stage fewer on
* the way to the ring (design review RV-11); the V-to-I filters that line.
* Every mirror device is one-fin units (m = its fins, the unit rule; issue 16): the same fins and
* currents, each draw 15 mV / sqrt(m) where the single multi-fin devices drew 15 mV each.
.subckt bias ibias ib_cp ib_ota ib_vtoi vdd vss
N0  ibias ibias vss vss nmos_rvt l=20n nfin=1 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)}  $ input diode, 2 fins: 10 uA at 5 uA a fin, gm/I 14
N1  pg    ibias vss vss nmos_rvt l=20n nfin=1 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)}  $ 1:1 copy into the PMOS diode, 2 fins as N0
N2  pg    pg    vdd vdd pmos_rvt l=20n nfin=1 m=5 delvtrand={mm*agauss(0,sigvt,1)/sqrt(5)}  $ PMOS diode, 5 fins: Vsg 0.36 V at tt, pg 0.34 V, near ibias (0.41 V)
N3  ib_cp   pg  vdd vdd pmos_rvt l=20n nfin=1 m=5 delvtrand={mm*agauss(0,sigvt,1)/sqrt(5)}  $ 1:1, 10 uA to the pump (x5 there); 2 fins gave 9.4 uA
N4  ib_ota  pg  vdd vdd pmos_rvt l=20n nfin=1 m=5 delvtrand={mm*agauss(0,sigvt,1)/sqrt(5)}  $ 1:1, 10 uA to the OTA
N5  ib_vtoi ibias vss vss nmos_rvt l=20n nfin=1 m=2 delvtrand={mm*agauss(0,sigvt,1)/sqrt(2)} $ 1:1 of N0, sinks 10 uA from the V-to-I's input diode
Cd  ibias vss {200f*cscale}  $ decouples the mirror gate line; 200 fF (was 50) from a first guess at the ring sweep's stop at ff, -40 C, whose cause was the lane buffers (Design failures); without it the first transient point
*                              failed at ss, -40 C (Design failures, Simulator and benches)
Cw_pg pg vss {cwire*cscale}
.ends bias
