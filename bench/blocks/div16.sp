div16 design deck: division by 16 at 2, 4 and 7.5 GHz, first rising fb edge on the 16th clk edge after rst falls
* Each divider is clocked through its own phase_buf (its aux0 load), from an ideal trapezoid with
* 25 ps edges standing in for a ring node. clk rising edges (at the trapezoid, 50 %) fall at
* 62.5p + k T. rst falls (20 ps edge) at one of three phases of the clock, near 1 ns:
*   a: T/4 after a rising edge (clk high), b: 3T/4 after (clk low),
*   c: 10 ps before the next trapezoid edge, i.e. ~30 ps before the edge reaches the divider.
* w, h (4 GHz): standby and wake. rst falls at 0.4 ns and rises again at 1 ns with clk running; the clock stops near 1.95 ns
* held low (w) or high (h) for 5 ns; then rst falls and the clock restarts together, as on a
* wake (ring_en and div_rst on one edge): w, rst falls 50 ps before the first rising edge;
* h, rst falls as the clock restarts, whose first edge is a falling one.
* 2 GHz
Vp2 p2 0 PULSE(0 {vdd} 50p 25p 25p {500p/2-25p} 500p)
Vrst2a rst2a 0 PWL(0 {vdd} 1177.50p {vdd} 1197.50p 0)
Xb2a p2 clk2a vdd 0 phase_buf
Cw2a clk2a 0 {cwire*cscale}
X2a clk2a rst2a fb2a q4_2a vdd 0 div16
Vrst2b rst2b 0 PWL(0 {vdd} 1427.50p {vdd} 1447.50p 0)
Xb2b p2 clk2b vdd 0 phase_buf
Cw2b clk2b 0 {cwire*cscale}
X2b clk2b rst2b fb2b q4_2b vdd 0 div16
Vrst2c rst2c 0 PWL(0 {vdd} 1542.50p {vdd} 1562.50p 0)
Xb2c p2 clk2c vdd 0 phase_buf
Cw2c clk2c 0 {cwire*cscale}
X2c clk2c rst2c fb2c q4_2c vdd 0 div16
* 4 GHz
Vp4 p4 0 PULSE(0 {vdd} 50p 25p 25p {250p/2-25p} 250p)
Vrst4a rst4a 0 PWL(0 {vdd} 1115.00p {vdd} 1135.00p 0)
Xb4a p4 clk4a vdd 0 phase_buf
Cw4a clk4a 0 {cwire*cscale}
X4a clk4a rst4a fb4a q4_4a vdd 0 div16
Vrst4b rst4b 0 PWL(0 {vdd} 1240.00p {vdd} 1260.00p 0)
Xb4b p4 clk4b vdd 0 phase_buf
Cw4b clk4b 0 {cwire*cscale}
X4b clk4b rst4b fb4b q4_4b vdd 0 div16
Vrst4c rst4c 0 PWL(0 {vdd} 1292.50p {vdd} 1312.50p 0)
Xb4c p4 clk4c vdd 0 phase_buf
Cw4c clk4c 0 {cwire*cscale}
X4c clk4c rst4c fb4c q4_4c vdd 0 div16
* 7.5 GHz
Vp7 p7 0 PULSE(0 {vdd} 50p 25p 25p {133.333p/2-25p} 133.333p)
Vrst7a rst7a 0 PWL(0 {vdd} 1152.50p {vdd} 1172.50p 0)
Xb7a p7 clk7a vdd 0 phase_buf
Cw7a clk7a 0 {cwire*cscale}
X7a clk7a rst7a fb7a q4_7a vdd 0 div16
Vrst7b rst7b 0 PWL(0 {vdd} 1219.16p {vdd} 1239.16p 0)
Xb7b p7 clk7b vdd 0 phase_buf
Cw7b clk7b 0 {cwire*cscale}
X7b clk7b rst7b fb7b q4_7b vdd 0 div16
Vrst7c rst7c 0 PWL(0 {vdd} 1242.50p {vdd} 1262.50p 0)
Xb7c p7 clk7c vdd 0 phase_buf
Cw7c clk7c 0 {cwire*cscale}
X7c clk7c rst7c fb7c q4_7c vdd 0 div16
* wake from a stopped clock, 4 GHz. pg: the trapezoid gated by en (en moves while p4 is low
* for w, high for h, so the gate makes no runt). Trapezoid rising edges at 62.5p + k 250p:
* w stops after the edge at 1.8125n and restarts for the one at 7.0625n, rst falling 50 ps before it;
* h stops high after 1.8125n and restarts at 6.855n, rst falling then; its first edge falls.
Venw enw 0 PWL(0 {vdd} 1.95n {vdd} 1.96n 0 6.96n 0 6.97n {vdd})
Bgw pgw 0 V = v(p4)*v(enw)/{vdd}
Xbw pgw clk4w vdd 0 phase_buf
Cw4w clk4w 0 {cwire*cscale}
Vrst4w rst4w 0 PWL(0 {vdd} 0.39n {vdd} 0.41n 0 0.99n 0 1.01n {vdd} 7.0025n {vdd} 7.0225n 0)
X4w clk4w rst4w fb4w q4_4w vdd 0 div16
Venh enh 0 PWL(0 {vdd} 1.83n {vdd} 1.84n 0 6.85n 0 6.86n {vdd})
Bgh pgh 0 V = {vdd} - ({vdd}-v(p4))*v(enh)/{vdd}
Xbh pgh clk4h vdd 0 phase_buf
Cw4h clk4h 0 {cwire*cscale}
Vrst4h rst4h 0 PWL(0 {vdd} 0.39n {vdd} 0.41n 0 0.99n 0 1.01n {vdd} 6.845n {vdd} 6.865n 0)
X4h clk4h rst4h fb4h q4_4h vdd 0 div16
Vdd vdd 0 {vdd}
* KLU: with the default SPARSE solver the operating point fails at ff (-40 C) once several dividers share the deck
.option klu
* and with KLU alone it failed there too (every node NaN, at 4c8e8ed): a shunt and more iterations
.options rshunt=1e12 itl1=1000
* max step 1.5 ps: at 2 ps the ff run aborts (timestep too small) near 8.9 ns on the 7.5 GHz buffers
.tran 1.5p 18n 0 1.5p
.control
run
* start from zero where the operating point fails (ss, -40 C: eleven dividers and their buffers
* in one deck); rst holds every divider from t = 0, so the measures see the same reset state
* (checked at ff, -40 C: every figure alike but fb's duty, 1e-4 off in its last digit)
let npts = 0
let npts = length(v(vdd))
if npts < 2
  echo "operating point failed: transient again from zero (uic)"
  tran 1.5p 18n 0 1.5p uic
end
let tend = time[length(time)-1]
echo "tran_stop_ns = $&tend"
let vsup = v(vdd)[0]
let vh = 0.5*vsup
let nfail = 0
let nbad = 0
* For each divider: t_rst (rst falls, the last time), T (clk period at the divider, measured), t_c1 (first clk rise at the divider after it), t_fb
* (first fb rise after it), t_q1 (last q1 rise before t_fb: q1 -> fb is three stages and the
* output inverter, < 2 T), t_cz (last clk rise before t_q1: the edge that made fb). The edge number is
* 1 + (t_cz - t_c1) / T, a whole number since both are clk edges; DR-4 asks 16.
foreach d 2a 2b 2c 4a 4b 4c 7a 7b 7c 4w 4h
  let m_rst = 1e99
  meas tran m_rst when v(rst$d)=$&vh fall=last
  let m_tc = 1e99
  meas tran m_tc trig v(clk$d) val=$&vh td=$&m_rst rise=2 targ v(clk$d) val=$&vh td=$&m_rst rise=18
  let tper = m_tc/16
  let m_c1 = 1e99
  meas tran m_c1 when v(clk$d)=$&vh rise=1 td=$&m_rst
  let m_fb = 1e99
  meas tran m_fb when v(fb$d)=$&vh rise=1 td=$&m_rst
  let m_q1 = 1e99
  meas tran m_q1 when v(x{$d}.q1)=$&vh rise=last from=$&m_rst to=$&m_fb
  let m_cz = 1e99
  meas tran m_cz when v(clk$d)=$&vh rise=last from=$&m_rst to=$&m_q1
  let m_per = 1e99
  meas tran m_per trig v(fb$d) val=$&vh td=$&m_rst rise=1 targ v(fb$d) val=$&vh td=$&m_rst rise=2
  let m_hi = 1e99
  meas tran m_hi trig v(fb$d) val=$&vh td=$&m_rst rise=1 targ v(fb$d) val=$&vh td=$&m_rst fall=2
  let m_del = 1e99
  meas tran m_del trig v(clk$d) val=$&vh td=$&m_rst rise=1 targ v(fb$d) val=$&vh td=$&m_rst rise=1
  foreach m m_rst m_tc m_c1 m_fb m_q1 m_cz m_per m_hi
    if $m > 1e98
      let nfail = nfail + 1
      echo "failed measure: $m ($d)"
    end
  end
  let edge = 1 + floor((m_cz - m_c1)/tper + 0.5)
  let ratio = m_per/tper
  let duty = 100*m_hi/m_per
  let lead = (m_c1 - m_rst)*1e12
  let dly = (m_fb - m_cz)*1e12
  echo "first_fb_edge_$d = $&edge"
  echo "ratio_$d = $&ratio"
  echo "fb_duty_pct_$d = $&duty"
  echo "rst_to_clk1_ps_$d = $&lead"
  echo "clk_to_fb_ps_$d = $&dly"
  if edge <> 16
    let nbad = nbad + 1
  end
  if abs(ratio - 16) > 0.02
    let nbad = nbad + 1
  end
end
* reset state held through the stopped clock: fb stays high (y4 = 0, q4 = 1) from 1.1 to 7 ns
let m_w = 1e99
meas tran m_w min v(fb4w) from=1.1n to=7n
let m_h = 1e99
meas tran m_h min v(fb4h) from=1.1n to=7n
let hw = 100*m_w/vsup
let hh = 100*m_h/vsup
echo "fb_min_in_standby_low_pct = $&hw"
echo "fb_min_in_standby_high_pct = $&hh"
echo "meas_failed = $&nfail"
echo "rule_misses = $&nbad"
if nfail > 0
  quit 1
end
if nbad > 0
  quit 1
end
if tend < 17.99n
  quit 1
end
quit 0
.endc
.end
