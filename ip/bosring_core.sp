* bosring_core: the whole analog loop of bosring, the leaves connected as the plan's block diagram.
* Ports: ref ibias b0 b1 b2 b3 b4 cp_en pfd_rst force_mid ring_en div_rst ph0 ph1 ph2 ph3 ph4 fb vctrl
*        pd_wide fast lock ref_lost vdd vss
* ref: reference clock, 220..280 MHz. ibias: the chip's 10 uA flows in. b0..b4, cp_en, pfd_rst,
* force_mid, ring_en, div_rst: the controls, from the logic (bosring_ctrl). ph0..ph4: the lane
* phases at 0, 72, 144, 216, 288 degrees (ring nodes n0 n2 n4 n1 n3), each with its 20 fF load.
* fb: the divided clock, to the detector and the logic. vctrl: the filter node, for observation.
* pd_wide: the detector's window flop (pdwide), to the logic: the last detector pulse was wider
* than about 200 ps (rtl/README.md).
* fast: from the logic's own flop (vtoi_fast), high in RESET and FORCE: the V-to-I's fast start
* (vtoi, design review RV-18), so its filtered mirrors settle before the search counts.
* lock: the logic's lock flag, in. ref_lost: out to the logic. The lost-reference flop (reflost,
* design review RV-17, RV-22) samples dn while lock = 1 at the fall of the divider's q4, half a
* reference period after fb rises (fb itself is high for only 4 of its 16 ring periods); dn still
* high there (the reference edge missing) sets ref_lost and opens the pump at once: the pump's en
* is the flop's en_cp = cp_en AND NOT ref_lost. lock = 0 clears it, so the logic's realignment
* re-arms it.
* Every ring node carries one lane and one aux buffer; aux0 clocks the divider, aux1..aux4 drive
* dummy divider inputs (divload), so the five nodes see equal loads.
* Not a leaf: included by the loop deck, never listed as a cell (a listed parent hides its children).
.subckt bosring_core ref ibias b0 b1 b2 b3 b4 cp_en pfd_rst force_mid ring_en div_rst
+ ph0 ph1 ph2 ph3 ph4 fb vctrl pd_wide fast lock ref_lost vdd vss
Xbias ibias ib_cp ib_ota ib_vtoi vdd vss bias
Xpfd  ref fb pfd_rst up upb dn dnb vdd vss pfd
Xpdw  up dn pfd_rst pd_wide vdd vss pdwide
Xrl   q4 dn lock cp_en en_cp ref_lost vdd vss reflost
Xcp   up upb dn dnb en_cp ib_cp vctrl vdum vdd vss cp
Xota  vctrl vdum vdum vdd ib_ota vdd vss ota
Xlpf  vctrl vss lpf
Xvmid force_mid vctrl vdd vss vmid
Xvtoi vctrl b0 b1 b2 b3 b4 ib_vtoi fast pbias nbias vdd vss vtoi
Xring pbias nbias ring_en n0 n1 n2 n3 n4 vdd vss ring
Xl0 n0 ph0 vdd vss phase_buf
Xl1 n2 ph1 vdd vss phase_buf
Xl2 n4 ph2 vdd vss phase_buf
Xl3 n1 ph3 vdd vss phase_buf
Xl4 n3 ph4 vdd vss phase_buf
Cl0 ph0 vss {20f*cscale}
Cl1 ph1 vss {20f*cscale}
Cl2 ph2 vss {20f*cscale}
Cl3 ph3 vss {20f*cscale}
Cl4 ph4 vss {20f*cscale}
Xa0 n0 aux0 vdd vss phase_buf
Xa1 n1 aux1 vdd vss phase_buf
Xa2 n2 aux2 vdd vss phase_buf
Xa3 n3 aux3 vdd vss phase_buf
Xa4 n4 aux4 vdd vss phase_buf
Xdiv aux0 div_rst fb q4 vdd vss div16
Xd1 aux1 vdd vss divload
Xd2 aux2 vdd vss divload
Xd3 aux3 vdd vss divload
Xd4 aux4 vdd vss divload
Cw_ib_cp ib_cp vss {cwire*cscale}
Cw_ib_ota ib_ota vss {cwire*cscale}
Cw_ib_vtoi ib_vtoi vss {cwire*cscale}
Cw_up up vss {cwire*cscale}
Cw_upb upb vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_dnb dnb vss {cwire*cscale}
Cw_vdum vdum vss {cwire*cscale}
Cw_vctrl vctrl vss {cwire*cscale}
Cw_pbias pbias vss {cwire*cscale}
Cw_nbias nbias vss {cwire*cscale}
Cw_n0 n0 vss {cwire*cscale}
Cw_n1 n1 vss {cwire*cscale}
Cw_n2 n2 vss {cwire*cscale}
Cw_n3 n3 vss {cwire*cscale}
Cw_n4 n4 vss {cwire*cscale}
Cw_ph0 ph0 vss {cwire*cscale}
Cw_ph1 ph1 vss {cwire*cscale}
Cw_ph2 ph2 vss {cwire*cscale}
Cw_ph3 ph3 vss {cwire*cscale}
Cw_ph4 ph4 vss {cwire*cscale}
Cw_aux0 aux0 vss {cwire*cscale}
Cw_aux1 aux1 vss {cwire*cscale}
Cw_aux2 aux2 vss {cwire*cscale}
Cw_aux3 aux3 vss {cwire*cscale}
Cw_aux4 aux4 vss {cwire*cscale}
Cw_fb fb vss {cwire*cscale}
Cw_q4 q4 vss {cwire*cscale}
Cw_pd_wide pd_wide vss {cwire*cscale}
Cw_en_cp en_cp vss {cwire*cscale}
Cw_lock lock vss {cwire*cscale}
Cw_ref_lost ref_lost vss {cwire*cscale}
Cw_fast fast vss {cwire*cscale}
.ends bosring_core
