* lpf: second-order passive loop filter, ideal R and C with the corner's 20% spread.
* Ports: vctrl vss
* First cut at the plan's design point, Kvco = 1.6 GHz/V (to be recomputed from the ring bench):
*   R1 = 2 pi N fc / (Icp Kvco) = 2 pi 16 5e6 / (50e-6 1.6e9) = 6.28 kOhm
*   C1 = 4 / (2 pi fc R1) = 20.3 pF   (zero at fc/4)
*   C2 = C1 / 16 = 1.27 pF
.subckt lpf vctrl vss
R1 vctrl nz {6.28k*rscale}  $ sets the crossover: fc = Icp R1 Kvco / (2 pi N)
C1 nz vss {20.3p*cscale}    $ zero at fc/4
C2 vctrl vss {1.27p*cscale} $ pole at 4 fc, C1/16: ripple filter
Cw_nz nz vss {cwire*cscale}
.ends lpf
