* lpf: second-order passive loop filter, ideal R and C with the corner's 20% spread.
* Ports: vctrl vss
* From the ring bench's measured gain at tt, 25 C (`signoff sim signoff/bosring.toml ring --corner tt`,
* its tuning_tt_25.csv), band 7, the band nearest 4 GHz at mid-rail: 3.680, 3.953, 4.224 GHz at
* vctrl = 0.20, 0.35, 0.50 V, so Kvco = (4.224 - 3.680) GHz / 0.30 V = 1.815 GHz/V (Kvco/f 0.459
* per volt). With N = 16, Icp = 50 uA and the architecture's "Frequency plan and loop":
*   R1 = 2 pi N fc / (Icp Kvco) = 2 pi 16 5e6 / (50e-6 1.815e9) = 5.54 kOhm   (fc = 5 MHz)
*   C1 = 4 / (2 pi fc R1)       = 4 / (2 pi 5e6 5.54e3)         = 23.0 pF    (zero at fc/4)
*   C2 = C1 / 16                                                 = 1.44 pF    (pole at 4 fc)
* (The first loop's ring gave 2.05 GHz/V at band 8: 4.9 kOhm, 26 pF, 1.62 pF.)
* Recomputed for the ring of issue 16 (ring in units, 1.32 mW, lane buffers' input stage 12/15
* units): the ring bench at tt, 25 C in the sign-off run of commit 31f585b, band 6, now the band
* nearest 4 GHz at mid-rail: 3.726, 3.997, 4.263 GHz, Kvco = 1.789 GHz/V (Kvco/f 0.448 per volt):
* R1 5.62 kOhm, C1 22.7 pF, C2 1.42 pF, within 1.7% of the values below, which stand: with them the
* loop crosses at 4.69 MHz with 62.6 deg (4.75 MHz, 62.64 deg at 1.815 GHz/V), by the
* architecture's L(s).
* Recomputed for the V-to-I's temperature part (issue 23): the ring bench at tt, 25 C (design run on
* commit bf248a7), band 10, the band nearest 4 GHz at mid-rail: 3.697, 3.998, 4.292 GHz,
* Kvco = 1.985 GHz/V (Kvco/f 0.496 per volt), 9.4% above 1.815: the values below are recomputed
* for it (R1 5.07 kOhm, C1 25.1 pF, C2 1.57 pF); R1 C1 and R1 C2 are as before.
.subckt lpf vctrl vss
R1 vctrl nz {5.07k*rscale}  $ sets the crossover: fc = Icp R1 Kvco / (2 pi N)
C1 nz vss {25.1p*cscale}    $ zero at fc/4
C2 vctrl vss {1.57p*cscale} $ pole at 4 fc, C1/16: ripple filter
Cw_nz nz vss {cwire*cscale}
.ends lpf
