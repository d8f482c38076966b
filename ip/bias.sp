* bias: mirrors the chip's 10 uA reference to the pump, the OTA and the V-to-I.
* Ports: ibias ib_cp ib_ota ib_vtoi vdd vss
* ibias: an ideal 10 uA flows into this pin. Each ib_* output sources 10 uA (1:1 PMOS mirror)
* into the NMOS diode of the block it feeds; at tt it delivers 9.4 (cp), 9.1 (ota) and 8.9 uA
* (vtoi), as the 20 nm mirrors follow their drain voltages. Rvt devices at 5 uA a fin: Vgs - Vth
* 0.05 V (NMOS) and 0.10 V (PMOS) at tt, gm/I 14 and 12 per volt.
.subckt bias ibias ib_cp ib_ota ib_vtoi vdd vss
N0  ibias ibias vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ input diode, 2 fins: 10 uA at 5 uA a fin
N1  pg    ibias vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ 1:1 copy into the PMOS diode, 2 fins as N0
N2  pg    pg    vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ PMOS diode, 2 fins: 10 uA at 5 uA a fin
N3  ib_cp   pg  vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ 1:1, 10 uA to the pump (x5 there)
N4  ib_ota  pg  vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ 1:1, 10 uA to the OTA
N5  ib_vtoi pg  vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}  $ 1:1, 10 uA to the V-to-I (filtered there)
Cd  ibias vss {50f*cscale}  $ decouples the mirror gate line; without it the first transient point
*                              failed at ss, -40 C (Design failures, Simulator and benches)
Cw_pg pg vss {cwire*cscale}
.ends bias
