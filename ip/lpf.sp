* lpf: second-order passive loop filter, ideal R and C with the corner's 20% spread.
* Ports: vctrl vss
* From the ring bench's measured gain at tt (band 8, the band nearest 4 GHz at mid-rail:
* 3.671, 3.969, 4.285 GHz at vctrl = 0.20, 0.35, 0.50 V): Kvco = 0.614 GHz / 0.30 V = 2.05 GHz/V.
*   R1 = 2 pi N fc / (Icp Kvco) = 2 pi 16 5e6 / (50e-6 2.05e9) = 4.90 kOhm   (fc = 5 MHz)
*   C1 = 4 / (2 pi fc R1)       = 4 / (2 pi 5e6 4.90e3)         = 26.0 pF    (zero at fc/4)
*   C2 = C1 / 16                                                 = 1.62 pF    (pole at 4 fc)
.subckt lpf vctrl vss
R1 vctrl nz {4.9k*rscale}   $ sets the crossover: fc = Icp R1 Kvco / (2 pi N)
C1 nz vss {26p*cscale}      $ zero at fc/4
C2 vctrl vss {1.62p*cscale} $ pole at 4 fc, C1/16: ripple filter
Cw_nz nz vss {cwire*cscale}
.ends lpf
