* reflost: the lost-reference flop beside the detector (design review RV-17, RV-22). While
* lock = 1 it samples the detector's dn at each falling edge of clk, the divider's q4; dn found
* high there sets ref_lost and opens the pump (en_cp = cp_en AND NOT ref_lost). lock = 0 clears
* ref_lost at once.
* Ports: clk dn lock cp_en en_cp ref_lost vdd vss
*   clk       the divider's q4 (ip/div16.sp): high for 8 of fb's 16 ring periods, rising with fb
*             and falling half a reference period after it (1.78 ns at 4.48 GHz, 2.27 at 3.52);
*             into one 1-fin inverter. Not fb, which is high for only 4 (0.89 to 1.14 ns: RV-22)
*   dn        the detector's dn (ip/pfd.sp), into one 1-fin inverter: the only load this cell
*             puts on the detector (its effect on the up/dn skews: bench/blocks/reflost_skew.sp)
*   lock      the logic's lock flag; 0 clears ref_lost asynchronously, so the logic's
*             realignment after a lost reference (which drops lock and cp_en) re-arms the flop
*   cp_en     the logic's pump enable
*   en_cp     to the pump's en (ip/cp.sp): cp_en passed through a transmission gate while
*             ref_lost = 0, pulled low while ref_lost = 1
*   ref_lost  to the logic (STATUS.ref_lost, beside the watchdog)
* Why q4's falling edge: a reference that stops leaves dn high from the next fb rising edge on
*   (nothing resets the detector), and the pump sinks Icp from the filter until something opens
*   it. Locked, dn is a pulse of tens of ps at fb's rising edge; later in the period it is low
*   unless the reference edge is missing or lags fb by more than the time to the sample, so the
*   sampling point trades the trip margin (the least lag that trips: a reference phase step that
*   large takes a false holdover, the ring realigns and STATUS.ref_lost stays set) against the
*   droop (dn drains the filter until the sample). fb's own fall, 4 ring periods in, left 0.82 to
*   0.86 ns of margin at 4.48 GHz (RV-22); the next fb rising edge, as the plan first worded it, leaves a
*   whole period of dn (10.06 mV at ff at 250 MHz on an earlier design of this block: Design
*   failures, Pump side). q4's fall, half a period in, keeps the margin near half a period at
*   every frequency (it is a count of ring periods, not a delay: it tracks the ring, corner and
*   temperature, where a delay line inside this cell would not, and costs no device), with dn
*   draining half as long as to the next edge.
* Structure: a static master-slave flop of transmission gates with clocked feedback (no node
*   fights another, so every device can be minimum), falling-edge triggered:
*     master transparent while clk = 1:  m = NOT dn,  mq = dn
*     slave transparent while clk = 0:   s = mq,  sbar = NAND(s, lock),  ref_lost = NOT sbar
*   The master samples dn whatever lock is; the slave's NAND masks and clears the output while
*   lock = 0 (its feedback then writes s = 0 during clk = 1). Every node is driven at DC but the
*   NAND's stack node sx when s = lock = 0 (rshunt of the decks holds it).
* Sizes: all rvt, 1 fin, the minimum: the flop has half a reference period for everything, its
*   leakage is the lowest of the kit's usable flavours, and the only loads that matter are its
*   own gates on dn and q4. The one exception is the transmission gate from cp_en to en_cp
*   (3 fins): en is static, but the pump's switch gates couple their edges into it through the
*   pump's own enable gates, and a soft en moved up/upb and dn/dnb (Design failures, Pump side).
* en gating and the UP/DN paths: en_cp only holds the pump's enable transmission gates on or off,
*   alike on all four switch gates (ip/cp.sp), so it adds no delay to UP or DN and no asymmetry.
* Start: at an operating point the two latches are undetermined; the output is defined while
*   lock = 0, and the master is written while q4 is high (all through the divider's reset). lock
*   rises long after the divider runs (the logic's ACQUIRE), so no deck or part starts with a
*   random ref_lost.
* Measured (tt / ss 125 C / ff -40 C), the holdover bench (bench/holdover.py: fb and q4 from the
*   transistor divider through the aux buffer, clocked from a clean trapezoid at 3.52 and 4.48 GHz;
*   `signoff sim signoff/bosring.toml holdover --corner C`):
*   reference stopped while locked (bench/holdover.sp): droop on C1 4.62 / 3.92 / 5.82 mV at
*   3.52 GHz, the worse (3.67 / 3.14 / 4.61 at 4.48), against 10 (row holdover_droop); the pump
*   open 2.35 / 2.39 / 2.32 ns after the missing edge's due time (1.86 / 1.91 / 1.84 at 4.48 GHz),
*   within the reference period (4.55 and 3.57 ns), ref_lost 2.33 / 2.36 / 2.31 ns after it; no
*   false trip over nine locked cycles at phase 0;
*   trip margin, the least reference lag behind fb that sets ref_lost while locked
*   (bench/holdover_trip.sp, two decks of six lags a frequency): 1.716 / 1.690 / 1.732 ns at
*   4.48 GHz (1.704 / 1.678 / 1.721 do not trip), 2.203 / 2.177 / 2.219 at 3.52 (row
*   holdover_trip_margin, at least 1 ns); q4 falls 1.779 / 1.776 / 1.781 ns after fb rises at
*   4.48 GHz, so the detector's reset and this cell's setup take 50 to 90 ps of it. On fb's fall
*   (before RV-22, same bench): 0.848 / 0.818 / 0.861 ns at 4.48 GHz, 1.092 / 1.061 / 1.105 at 3.52;
*   the clear (same decks): ref_lost falls 31 / 48 / 21 ps and en_cp returns 33 / 48 / 23 ps after
*   lock falls;
*   load on q4 (bench/blocks/div16_delay.sp, this cell on q4): fb's t_div 48.94 / 70.27 / 35.32 ps
*   against 48.94 / 70.29 / 35.32 without it;
*   load on the detector (bench/blocks/reflost_skew.sp, detector, window flop and pump with and
*   without this cell, phase 0, an ideal 50 % clock): dn rises 0.23 / 0.26 / 0.19 ps later against
*   up and falls 0.13 / 0.16 / 0.13 ps later; up/upb moves +0.20 / +0.28 / +0.14 ps, dn/dnb +0.01 /
*   -0.04 / +0.11 ps; the pump's charge a cycle -0.002 / -0.003 / -0.008 fC (under 0.2 ps of static
*   error).
.subckt reflost clk dn lock cp_en en_cp ref_lost vdd vss
* clock: ckn = NOT clk, ckp = NOT ckn
NPc1 ckn clk vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ clk's only load, minimum: 2 fins on the divider's q4
NNc1 ckn clk vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, minimum
NPc2 ckp ckn vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ second clock phase, minimum: drives four 1-fin TG gates
NNc2 ckp ckn vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, minimum
* input: a = NOT dn
NPi  a   dn  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ dn's only load, minimum: keeps the added up/dn skew small
NNi  a   dn  vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, minimum
* master latch, transparent while clk = 1
NNm1 m   ckp a   vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ TG a -> m while clk = 1; minimum: writes m against no fight
NPm1 m   ckn a   vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its PMOS half, minimum
NPm2 mq  m   vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ mq = NOT m = dn, minimum: two 1-fin gates and a TG
NNm2 mq  m   vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, minimum
NPm3 mf  mq  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ feedback inverter mf = NOT mq, minimum: holds m only
NNm3 mf  mq  vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, minimum
NNm4 m   ckn mf  vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ feedback TG mf -> m while clk = 0 (master holds); minimum
NPm4 m   ckp mf  vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its PMOS half, minimum
* slave latch, transparent while clk = 0; lock = 0 clears its output
NNs1 s   ckn mq  vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ TG mq -> s while clk = 0: the sample at clk's fall; minimum
NPs1 s   ckp mq  vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its PMOS half, minimum
NPs2 sbar s    vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ sbar = NAND(s, lock), pull-up on s; minimum
NPs3 sbar lock vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ pull-up on lock: lock = 0 forces sbar = 1 (ref_lost = 0) at once
NNs2 sbar s    sx  vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ series pull-down on s, 1 fin: the stack's speed does not matter
NNs3 sx   lock vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ series pull-down on lock, 1 fin; lock's only load with NPs3
NPs4 ref_lost sbar vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ ref_lost = NOT sbar: the output and the slave's feedback;
NNs4 ref_lost sbar vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ minimum, into the logic's synchroniser and the en gating
NNs5 s   ckp ref_lost vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ feedback TG ref_lost -> s while clk = 1 (slave holds);
NPs5 s   ckn ref_lost vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ minimum; with lock = 0 it writes s = 0
* en_cp = cp_en AND NOT ref_lost
NNe1 en_cp sbar     cp_en vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ TG cp_en -> en_cp while ref_lost = 0; 3 fins: the pump's switch-gate
NPe1 en_cp ref_lost cp_en vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ edges couple into en through its TGs: 1 fin moved up/upb and dn/dnb by +0.4 ps
NNe2 en_cp ref_lost vss   vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ ref_lost = 1 pulls en_cp low (the TG is then off): opens the pump
Cw_ckn ckn vss {cwire*cscale}
Cw_ckp ckp vss {cwire*cscale}
Cw_a   a   vss {cwire*cscale}
Cw_m   m   vss {cwire*cscale}
Cw_mq  mq  vss {cwire*cscale}
Cw_mf  mf  vss {cwire*cscale}
Cw_s   s   vss {cwire*cscale}
Cw_sbar sbar vss {cwire*cscale}
Cw_sx  sx  vss {cwire*cscale}
.ends reflost
