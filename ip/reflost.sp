* reflost: the lost-reference flop beside the detector (design review RV-17). While lock = 1 it
* samples the detector's dn at each falling edge of fb; dn found high there sets ref_lost and
* opens the pump (en_cp = cp_en AND NOT ref_lost). lock = 0 clears ref_lost at once.
* Ports: fb dn lock cp_en en_cp ref_lost vdd vss
*   fb        the divider's output (250 MHz, 50 % duty), into one 1-fin inverter
*   dn        the detector's dn (ip/pfd.sp), into one 1-fin inverter: the only load this cell
*             puts on the detector (its effect on the up/dn skews: bench/blocks/reflost_skew.sp)
*   lock      the logic's lock flag; 0 clears ref_lost asynchronously, so the logic's
*             realignment after a lost reference (which drops lock and cp_en) re-arms the flop
*   cp_en     the logic's pump enable
*   en_cp     to the pump's en (ip/cp.sp): cp_en passed through a transmission gate while
*             ref_lost = 0, pulled low while ref_lost = 1
*   ref_lost  to the logic (STATUS.ref_lost, beside the watchdog)
* Why fb's falling edge: a reference that stops leaves dn high from the next fb rising edge on
*   (nothing resets the detector), and the pump sinks Icp from the filter until something opens
*   it. Locked, dn is a pulse of tens of ps at fb's rising edge; half a period later (fb falls,
*   2 ns at 250 MHz) it is low, unless the reference edge is missing or more than half a period
*   late, so sampling there never trips on a locked loop nor on a phase error under half a period.
*   Sampling at the next fb rising edge, as the plan first worded it, leaves a whole cycle of dn:
*   the earlier design of this block drained 10.06 mV at ff that way (Design failures, Pump side).
* Structure: a static master-slave flop of transmission gates with clocked feedback (no node
*   fights another, so every device can be minimum), falling-edge triggered:
*     master transparent while fb = 1:  m = NOT dn,  mq = dn
*     slave transparent while fb = 0:   s = mq,  sbar = NAND(s, lock),  ref_lost = NOT sbar
*   The master samples dn whatever lock is; the slave's NAND masks and clears the output while
*   lock = 0 (its feedback then writes s = 0 during fb = 1). Every node is driven at DC but the
*   NAND's stack node sx when s = lock = 0 (rshunt of the decks holds it).
* Sizes: all rvt, 1 fin, the minimum: the flop has half a reference period for everything, its
*   leakage is the lowest of the kit's usable flavours, and the only loads that matter are its
*   own gates on dn and fb. The one exception is the transmission gate from cp_en to en_cp
*   (3 fins): en is static, but the pump's switch gates couple their edges into it through the
*   pump's own enable gates, and a soft en moved up/upb and dn/dnb (Design failures, Pump side).
* en gating and the UP/DN paths: en_cp only holds the pump's enable transmission gates on or off,
*   alike on all four switch gates (ip/cp.sp), so it adds no delay to UP or DN and no asymmetry.
* Start: at an operating point the two latches are undetermined; the output is defined while
*   lock = 0, and the master is written at fb's first high half. lock rises long after fb runs
*   (the logic's ACQUIRE), so no deck or part starts with a random ref_lost.
* Measured (tt / ss 125 C / ff -40 C):
*   holdover bench (bench/holdover.py, reference stopped while locked): droop 4.09 / 3.50 /
*   5.15 mV on C1 (the row holdover_droop, at most 10), the pump open 2.08 / 2.13 / 2.05 ns after
*   the missing edge's due time (6.1 ns after the last reference edge), ref_lost 2.06 / 2.09 /
*   2.04 ns after it, no false trip over nine locked cycles; at 220 MHz (half a period 2.27 ns)
*   the same deck gave 5.83 mV at ff, the pump open 2.33 ns after the due time;
*   load on the detector (bench/blocks/reflost_skew.sp, detector, window flop and pump with and
*   without this cell, phase 0): dn rises 0.23 / 0.26 / 0.19 ps later against up and falls
*   0.13 / 0.16 / 0.13 ps later; up/upb moves +0.20 / +0.28 / +0.14 ps, dn/dnb +0.01 / -0.04 /
*   +0.11 ps; the pump's charge a cycle -0.002 / -0.003 / -0.008 fC (under 0.2 ps of static
*   error);
*   trip margin (same deck, fb leading ref from the second cycle): 1.80 ns does not trip (dn low
*   116 to 142 ps before fb falls), 1.96 ns does (dn still high 18 to 44 ps after fb falls);
*   the clear (same deck): ref_lost falls and en_cp returns 21 / 29 / 16 ps after lock falls.
.subckt reflost fb dn lock cp_en en_cp ref_lost vdd vss
* clock: fbn = NOT fb, fbp = NOT fbn
NPc1 fbn fb  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ fb's only load here, minimum: 2 fins on the divider's output
NNc1 fbn fb  vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, minimum
NPc2 fbp fbn vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ second clock phase, minimum: drives four 1-fin TG gates
NNc2 fbp fbn vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, minimum
* input: a = NOT dn
NPi  a   dn  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ dn's only load, minimum: keeps the added up/dn skew small
NNi  a   dn  vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, minimum
* master latch, transparent while fb = 1
NNm1 m   fbp a   vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ TG a -> m while fb = 1; minimum: writes m against no fight
NPm1 m   fbn a   vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its PMOS half, minimum
NPm2 mq  m   vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ mq = NOT m = dn, minimum: two 1-fin gates and a TG
NNm2 mq  m   vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, minimum
NPm3 mf  mq  vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ feedback inverter mf = NOT mq, minimum: holds m only
NNm3 mf  mq  vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its NMOS half, minimum
NNm4 m   fbn mf  vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ feedback TG mf -> m while fb = 0 (master holds); minimum
NPm4 m   fbp mf  vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its PMOS half, minimum
* slave latch, transparent while fb = 0; lock = 0 clears its output
NNs1 s   fbn mq  vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ TG mq -> s while fb = 0: the sample at fb's fall; minimum
NPs1 s   fbp mq  vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ its PMOS half, minimum
NPs2 sbar s    vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ sbar = NAND(s, lock), pull-up on s; minimum
NPs3 sbar lock vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ pull-up on lock: lock = 0 forces sbar = 1 (ref_lost = 0) at once
NNs2 sbar s    sx  vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ series pull-down on s, 1 fin: the stack's speed does not matter
NNs3 sx   lock vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ series pull-down on lock, 1 fin; lock's only load with NPs3
NPs4 ref_lost sbar vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ ref_lost = NOT sbar: the output and the slave's feedback;
NNs4 ref_lost sbar vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ minimum, into the logic's synchroniser and the en gating
NNs5 s   fbp ref_lost vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ feedback TG ref_lost -> s while fb = 1 (slave holds);
NPs5 s   fbn ref_lost vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ minimum; with lock = 0 it writes s = 0
* en_cp = cp_en AND NOT ref_lost
NNe1 en_cp sbar     cp_en vss nmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ TG cp_en -> en_cp while ref_lost = 0; 3 fins: the pump's switch-gate
NPe1 en_cp ref_lost cp_en vdd pmos_rvt l=20n nfin=3 delvtrand={mm*agauss(0,sigvt,1)}  $ edges couple into en through its TGs: 1 fin moved up/upb and dn/dnb by +0.4 ps
NNe2 en_cp ref_lost vss   vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}  $ ref_lost = 1 pulls en_cp low (the TG is then off): opens the pump
Cw_fbn fbn vss {cwire*cscale}
Cw_fbp fbp vss {cwire*cscale}
Cw_a   a   vss {cwire*cscale}
Cw_m   m   vss {cwire*cscale}
Cw_mq  mq  vss {cwire*cscale}
Cw_mf  mf  vss {cwire*cscale}
Cw_s   s   vss {cwire*cscale}
Cw_sbar sbar vss {cwire*cscale}
Cw_sx  sx  vss {cwire*cscale}
.ends reflost
