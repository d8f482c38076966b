unit rule: one instance of m = M against M separate instances, on a pump mirror and a ring stage
* Design review RV-13; architecture, Conventions (the unit rule). A device of M parallel units is
* one instance with m = M whose draw is delvtrand = agauss(0, sigvt, 1) / sqrt(M), the mean of
* the M unit offsets; the rule holds if that form gives the same mean and the same sigma over
* seeds as M separate instances, each with its own 15 mV draw. M = 10, as the pump's units. Both
* forms sit side by side in one circuit, so one draw a seed serves both.
* (a) Mirror, as the pump's NMOS sink (ip/cp.sp): a two-unit self-cascode ib diode (no draw, the
*     same in both forms) on an ideal 10 uA, copied by ten self-cascode units (rvt 2 fins below,
*     slvt 2 fins above) into a source at vdd/2, the window's middle. Units form: two instances
*     of m = 10, one midpoint net with ten wire loads; separate form: twenty instances, ten
*     midpoints with one wire load each. Printed: the DC output current and its noise current at
*     1 MHz (.noise through a current-controlled source, 1 V per A).
* (b) Ring stage: stage 1 of ip/ring.sp (stop devices tied inactive) with the product's loads on
*     its output (the next stage, a lane buffer into 20 fF, an aux buffer into divload, wire),
*     driven by a nominal stage from an ideal 20 ps edge. Its two starve devices are each ten
*     1-fin units (10 fins where the product has 12; M as the pump's): one instance of m = 10, or
*     ten instances on the same nodes. Bias lines from 12-fin diodes on the product's 33 uA (tt,
*     band 8, mid-rail, ip/vtoi.sp), no draw. Printed: the rising and falling delay (vdd/2 to
*     vdd/2) and the stage delay, their mean.
* Only the unit devices draw (mu = 1 here; the cells of ip/ keep the header's mm = 0), so the two
* forms differ in nothing but how the units are written. Seeds 0 to 101: 0 is the nominal part
* (mu = 0), where both forms must agree exactly; 1 to 100 the fixed seeds (setseed k, then
* mc_source parses the circuit again with new draws; run.sh's header sets no .option seed, which
* mc_source would re-read and so draw one part for every seed); 101 draws seed 1 again, which must
* repeat it. One line a seed and analysis: "r K SEED dc|noise|tran VALUES"; bench/blocks/unit_rule.py
* runs this deck and prints the means, sigmas and their ratios, and checks the draws.
* Run: python3 bench/blocks/unit_rule.py tt   (or bench/blocks/run.sh bench/blocks/unit_rule.sp tt
* for the raw lines; about 10 minutes of one core)
.param mu=1
* KLU breaks .noise (known on this machine): the sparse solver
.options sparse rshunt=1e12 itl1=1000
Vdd vdd 0 {vdd}
Vg  vg  0 {vdd}
* ---- (a) mirror, units form: m = 10 -------------------------------------------------------
Iru vdd inu 10u
NDua nbmu inu 0 0 nmos_rvt  l=20n nfin=2 m=2 delvtrand=0
NDub inu inu nbmu 0 nmos_slvt l=20n nfin=2 m=2 delvtrand=0
NUa  snmu inu 0 0 nmos_rvt  l=20n nfin=2 m=10 delvtrand={mu*agauss(0,sigvt,1)/sqrt(10)}
NUb  outu inu snmu 0 nmos_slvt l=20n nfin=2 m=10 delvtrand={mu*agauss(0,sigvt,1)/sqrt(10)}
Cw_nbmu nbmu 0 {2*cwire*cscale}
Cw_snmu snmu 0 {10*cwire*cscale}
Vou outu 0 {vdd/2} ac 1       $ holds the output; ac only names the .noise input
Hu isu 0 Vou 1                 $ the output current as a voltage, 1 V per A
Rhu isu 0 1e12 noisy=0
* ---- (a) mirror, separate form: ten units, twenty instances ------------------------------
Irs vdd ins 10u
NDsa nbms ins 0 0 nmos_rvt  l=20n nfin=2 m=2 delvtrand=0
NDsb ins ins nbms 0 nmos_slvt l=20n nfin=2 m=2 delvtrand=0
Cw_nbms nbms 0 {2*cwire*cscale}
NS0a snms0 ins 0 0 nmos_rvt  l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
NS0b outs ins snms0 0 nmos_slvt l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
Cw_snms0 snms0 0 {cwire*cscale}
NS1a snms1 ins 0 0 nmos_rvt  l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
NS1b outs ins snms1 0 nmos_slvt l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
Cw_snms1 snms1 0 {cwire*cscale}
NS2a snms2 ins 0 0 nmos_rvt  l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
NS2b outs ins snms2 0 nmos_slvt l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
Cw_snms2 snms2 0 {cwire*cscale}
NS3a snms3 ins 0 0 nmos_rvt  l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
NS3b outs ins snms3 0 nmos_slvt l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
Cw_snms3 snms3 0 {cwire*cscale}
NS4a snms4 ins 0 0 nmos_rvt  l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
NS4b outs ins snms4 0 nmos_slvt l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
Cw_snms4 snms4 0 {cwire*cscale}
NS5a snms5 ins 0 0 nmos_rvt  l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
NS5b outs ins snms5 0 nmos_slvt l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
Cw_snms5 snms5 0 {cwire*cscale}
NS6a snms6 ins 0 0 nmos_rvt  l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
NS6b outs ins snms6 0 nmos_slvt l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
Cw_snms6 snms6 0 {cwire*cscale}
NS7a snms7 ins 0 0 nmos_rvt  l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
NS7b outs ins snms7 0 nmos_slvt l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
Cw_snms7 snms7 0 {cwire*cscale}
NS8a snms8 ins 0 0 nmos_rvt  l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
NS8b outs ins snms8 0 nmos_slvt l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
Cw_snms8 snms8 0 {cwire*cscale}
NS9a snms9 ins 0 0 nmos_rvt  l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
NS9b outs ins snms9 0 nmos_slvt l=20n nfin=2 delvtrand={mu*agauss(0,sigvt,1)}
Cw_snms9 snms9 0 {cwire*cscale}
Vos outs 0 {vdd/2} ac 1
Hs iss 0 Vos 1
Rhs iss 0 1e12 noisy=0
* ---- (b) ring stage: bias lines, no draw ----------------------------------------------------
Ipb pbias 0 33u
NPbd pbias pbias vdd vdd pmos_rvt l=20n nfin=12 delvtrand=0
Inb vdd nbias 33u
NNbd nbias nbias 0 0 nmos_rvt l=20n nfin=12 delvtrand=0
Cw_pbias pbias 0 {cwire*cscale}
Cw_nbias nbias 0 {cwire*cscale}
Vin in 0 pwl(0 0 50p 0 70p {vdd} 250p {vdd} 270p 0)
* ---- (b) units form: driver stage (nominal), the stage under test (m = 10), next stage ----
Ndu1 xpdu pbias vdd vdd pmos_rvt l=20n nfin=12 delvtrand=0
Ndu2 iu in xpdu vdd pmos_slvt l=20n nfin=6 delvtrand=0
Ndu3 xsdu vdd xndu 0 nmos_slvt l=20n nfin=6 delvtrand=0
Ndu4 iu in xsdu 0 nmos_slvt l=20n nfin=6 delvtrand=0
Ndu6 xndu nbias 0 0 nmos_rvt l=20n nfin=12 delvtrand=0
Ndu5 iu vdd vdd vdd pmos_lvt l=20n nfin=1 delvtrand=0
Cw_xpdu xpdu 0 {cwire*cscale}
Cw_xsdu xsdu 0 {cwire*cscale}
Cw_xndu xndu 0 {cwire*cscale}
Cw_iu iu 0 {cwire*cscale}
Xldu iu phdu vdd 0 phase_buf
Cldu phdu 0 {20f*cscale}
Cw_phdu phdu 0 {cwire*cscale}
Xadu iu auxdu vdd 0 phase_buf
Xddu auxdu vdd 0 divload
Cw_auxdu auxdu 0 {cwire*cscale}
Ntu1 xptu pbias vdd vdd pmos_rvt l=20n nfin=1 m=10 delvtrand={mu*agauss(0,sigvt,1)/sqrt(10)}
Ntu2 ou iu xptu vdd pmos_slvt l=20n nfin=6 delvtrand=0
Ntu3 xstu vdd xntu 0 nmos_slvt l=20n nfin=6 delvtrand=0
Ntu4 ou iu xstu 0 nmos_slvt l=20n nfin=6 delvtrand=0
Ntu6 xntu nbias 0 0 nmos_rvt l=20n nfin=1 m=10 delvtrand={mu*agauss(0,sigvt,1)/sqrt(10)}
Ntu5 ou vdd vdd vdd pmos_lvt l=20n nfin=1 delvtrand=0
Cw_xptu xptu 0 {cwire*cscale}
Cw_xstu xstu 0 {cwire*cscale}
Cw_xntu xntu 0 {cwire*cscale}
Cw_ou ou 0 {cwire*cscale}
Xltu ou phtu vdd 0 phase_buf
Cltu phtu 0 {20f*cscale}
Cw_phtu phtu 0 {cwire*cscale}
Xatu ou auxtu vdd 0 phase_buf
Xdtu auxtu vdd 0 divload
Cw_auxtu auxtu 0 {cwire*cscale}
Nnu1 xpnu pbias vdd vdd pmos_rvt l=20n nfin=12 delvtrand=0
Nnu2 lu ou xpnu vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nnu3 xsnu vdd xnnu 0 nmos_slvt l=20n nfin=6 delvtrand=0
Nnu4 lu ou xsnu 0 nmos_slvt l=20n nfin=6 delvtrand=0
Nnu6 xnnu nbias 0 0 nmos_rvt l=20n nfin=12 delvtrand=0
Nnu5 lu vdd vdd vdd pmos_lvt l=20n nfin=1 delvtrand=0
Cw_xpnu xpnu 0 {cwire*cscale}
Cw_xsnu xsnu 0 {cwire*cscale}
Cw_xnnu xnnu 0 {cwire*cscale}
Cw_lu lu 0 {cwire*cscale}
Xlnu lu phnu vdd 0 phase_buf
Clnu phnu 0 {20f*cscale}
Cw_phnu phnu 0 {cwire*cscale}
Xanu lu auxnu vdd 0 phase_buf
Xdnu auxnu vdd 0 divload
Cw_auxnu auxnu 0 {cwire*cscale}
* ---- (b) separate form: the same, starve devices as ten instances each -----------------
Nds1 xpds pbias vdd vdd pmos_rvt l=20n nfin=12 delvtrand=0
Nds2 is in xpds vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nds3 xsds vdd xnds 0 nmos_slvt l=20n nfin=6 delvtrand=0
Nds4 is in xsds 0 nmos_slvt l=20n nfin=6 delvtrand=0
Nds6 xnds nbias 0 0 nmos_rvt l=20n nfin=12 delvtrand=0
Nds5 is vdd vdd vdd pmos_lvt l=20n nfin=1 delvtrand=0
Cw_xpds xpds 0 {cwire*cscale}
Cw_xsds xsds 0 {cwire*cscale}
Cw_xnds xnds 0 {cwire*cscale}
Cw_is is 0 {cwire*cscale}
Xlds is phds vdd 0 phase_buf
Clds phds 0 {20f*cscale}
Cw_phds phds 0 {cwire*cscale}
Xads is auxds vdd 0 phase_buf
Xdds auxds vdd 0 divload
Cw_auxds auxds 0 {cwire*cscale}
Nts1_0 xpts pbias vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts1_1 xpts pbias vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts1_2 xpts pbias vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts1_3 xpts pbias vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts1_4 xpts pbias vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts1_5 xpts pbias vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts1_6 xpts pbias vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts1_7 xpts pbias vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts1_8 xpts pbias vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts1_9 xpts pbias vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts2 os is xpts vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nts3 xsts vdd xnts 0 nmos_slvt l=20n nfin=6 delvtrand=0
Nts4 os is xsts 0 nmos_slvt l=20n nfin=6 delvtrand=0
Nts6_0 xnts nbias 0 0 nmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts6_1 xnts nbias 0 0 nmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts6_2 xnts nbias 0 0 nmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts6_3 xnts nbias 0 0 nmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts6_4 xnts nbias 0 0 nmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts6_5 xnts nbias 0 0 nmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts6_6 xnts nbias 0 0 nmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts6_7 xnts nbias 0 0 nmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts6_8 xnts nbias 0 0 nmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts6_9 xnts nbias 0 0 nmos_rvt l=20n nfin=1 delvtrand={mu*agauss(0,sigvt,1)}
Nts5 os vdd vdd vdd pmos_lvt l=20n nfin=1 delvtrand=0
Cw_xpts xpts 0 {cwire*cscale}
Cw_xsts xsts 0 {cwire*cscale}
Cw_xnts xnts 0 {cwire*cscale}
Cw_os os 0 {cwire*cscale}
Xlts os phts vdd 0 phase_buf
Clts phts 0 {20f*cscale}
Cw_phts phts 0 {cwire*cscale}
Xats os auxts vdd 0 phase_buf
Xdts auxts vdd 0 divload
Cw_auxts auxts 0 {cwire*cscale}
Nns1 xpns pbias vdd vdd pmos_rvt l=20n nfin=12 delvtrand=0
Nns2 ls os xpns vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nns3 xsns vdd xnns 0 nmos_slvt l=20n nfin=6 delvtrand=0
Nns4 ls os xsns 0 nmos_slvt l=20n nfin=6 delvtrand=0
Nns6 xnns nbias 0 0 nmos_rvt l=20n nfin=12 delvtrand=0
Nns5 ls vdd vdd vdd pmos_lvt l=20n nfin=1 delvtrand=0
Cw_xpns xpns 0 {cwire*cscale}
Cw_xsns xsns 0 {cwire*cscale}
Cw_xnns xnns 0 {cwire*cscale}
Cw_ls ls 0 {cwire*cscale}
Xlns ls phns vdd 0 phase_buf
Clns phns 0 {20f*cscale}
Cw_phns phns 0 {cwire*cscale}
Xans ls auxns vdd 0 phase_buf
Xdns auxns vdd 0 divload
Cw_auxns auxns 0 {cwire*cscale}
.control
setplot const
let nseed = 100
let nu = 0
let k = 0
while k <= nseed + 1
  if k = 0
    alterparam mu=0
    let s = 0
  else
    alterparam mu=1
    if k > nseed
      let s = 1
    else
      let s = k
    end
    setseed $&s
  end
  mc_source
  op
  let iu = -i(vou) * 1e6
  let is = -i(vos) * 1e6
  let d = iu - is
  echo "r $&const.k $&const.s dc $&iu $&is $&d"
  noise v(isu) Vou lin 1 1meg 1meg
  let const.nu = onoise_spectrum * 1e12
  noise v(iss) Vos lin 1 1meg 1meg
  let ns = onoise_spectrum * 1e12
  let d = const.nu - ns
  echo "r $&const.k $&const.s noise $&const.nu $&ns $&d"
  tran 1p 400p 0 1p
  let tend = time[length(time)-1]
  let vh = v(vdd)[0] / 2
* every measure set to 0 first: one that fails leaves 0 (a negative delay), never an old value
  let a1 = 0
  let a2 = 0
  let a3 = 0
  let a4 = 0
  let b1 = 0
  let b2 = 0
  let b3 = 0
  let b4 = 0
  meas tran a1 when v(iu)=$&vh fall=1
  meas tran a2 when v(ou)=$&vh rise=1
  meas tran a3 when v(iu)=$&vh rise=1
  meas tran a4 when v(ou)=$&vh fall=1
  meas tran b1 when v(is)=$&vh fall=1
  meas tran b2 when v(os)=$&vh rise=1
  meas tran b3 when v(is)=$&vh rise=1
  meas tran b4 when v(os)=$&vh fall=1
  let ru = (a2 - a1) * 1e12
  let fu = (a4 - a3) * 1e12
  let rs = (b2 - b1) * 1e12
  let fs = (b4 - b3) * 1e12
  let te = tend * 1e12
  let d1 = ru - rs
  let d2 = fu - fs
  echo "r $&const.k $&const.s tran $&ru $&fu $&rs $&fs $&te $&d1 $&d2"
  setplot const
  destroy all
  let k = k + 1
end
echo "unit_rule_done"
quit
.endc
.end
