div16 first edge: the first rising fb edge after rst falls is the 16th rising clk edge (DR-4)
* One divider at 4 GHz, clocked through a phase_buf (its aux0 load) from an ideal trapezoid with
* 25 ps edges standing in for a ring node; rst falls in the clock's low phase, at 1.2 ns.
* Prints first_fb_edge and exits 1, saying "DR-4 miss", when it is not 16 or a measure failed.
* Run: bench/blocks/run.sh bench/blocks/div16_first_edge.sp CORNER
Vdd vdd 0 {vdd}
Vclk p 0 PULSE(0 {vdd} 50p 25p 25p 100p 250p)
Vrst rst 0 PWL(0 {vdd} 1.2n {vdd} 1.22n 0)
Xb p clk vdd 0 phase_buf
Cw clk 0 {cwire*cscale}
Xd clk rst fb q4 vdd 0 div16
.tran 1.5p 8n 0 1.5p
.control
run
let tend = time[length(time)-1]
let vh = 0.5*v(vdd)[0]
let m_rst = 1e99
let m_c1 = 1e99
let m_fb = 1e99
let m_cz = 1e99
meas tran m_rst when v(rst)=$&vh fall=1
meas tran m_c1 when v(clk)=$&vh rise=1 td=$&m_rst
meas tran m_fb when v(fb)=$&vh rise=1 td=$&m_rst
* the clk edge that made fb: the last clk rise at least 20 ps before it (the last stage's y and
* the output inverter; t_div, clk to fb, is 35 ps at ff and 70 ps at ss, under a clk period)
let m_to = m_fb - 20p
meas tran m_cz when v(clk)=$&vh rise=last from=$&m_rst to=$&m_to
let edge = 1 + floor((m_cz - m_c1)/250p + 0.5)
echo "tran_stop_ns = $&tend"
echo "first_fb_edge = $&edge"
if tend < 7.99n
  echo "DR-4 miss: the transient stopped early"
  quit 1
end
if m_fb > 1e98
  echo "DR-4 miss: no fb edge after rst fell"
  quit 1
end
if m_cz > 1e98
  echo "DR-4 miss: a measure failed"
  quit 1
end
if edge <> 16
  echo "DR-4 miss: the first rising fb edge is not the 16th clk edge"
  quit 1
end
quit 0
.endc
.end
