div16 delay: aux0's 16th rising edge after rst falls to the first rising fb edge (t_div), and the divider's supply current
* One divider clocked through a phase_buf (its aux0 load and edge) from an ideal 4 GHz trapezoid
* with 25 ps edges standing in for ring node n0, as bench/model/blocks_tran.sp group D. fb is
* loaded as in the core: the detector's fb input (a whole pfd, held in reset, ref low), the wire
* and the logic's 2 fF; q4 as in the core too: the lost-reference flop's clock input (a whole
* reflost, lock low) and its wire. rst falls at 1.0125 ns, 50 ps before a trapezoid edge (about 70 ps
* before it reaches the divider, past the divider's recovery), so that edge is edge 1.
* The divider has its own supply source, Vddd: its current is averaged over two fb periods
* (32 clk periods) once it runs, and includes the charge it puts into fb's load.
* Prints t_div_ps (50 % points), the ripple's stage by stage delays at edge 16, fb's 20-80 %
* rise and 80-20 % fall, i_div_ua and p_div_uw, and fb_to_q4_fall_ps (the first rising fb edge to
* q4's next fall, the flop's sample: 8 clk periods and the ripple); exits 1 if the first rising fb edge is not the
* one after edge 16, a measure failed or the transient stopped early.
* Run: bench/blocks/run.sh bench/blocks/div16_delay.sp CORNER
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vdd}
Vclk p 0 PULSE(0 {vdd} 50p 25p 25p 100p 250p)
Vrst rst 0 PWL(0 {vdd} 1.0025n {vdd} 1.0225n 0)
Xb p aux0 vdd 0 phase_buf
Cw_aux0 aux0 0 {cwire*cscale}
Xd aux0 rst fb q4 vddd 0 div16
Xp 0 fb vdd up upb dn dnb vdd 0 pfd
Xr q4 dn 0 0 en_cp ref_lost vdd 0 reflost
Cw_q4 q4 0 {cwire*cscale}
Cw_fb fb 0 {cwire*cscale}
Cfb_logic fb 0 {2f*cscale}
.option klu
* -40 C: the operating point fails (every node NaN) without a shunt and a higher iteration limit
.options rshunt=1e12 itl1=1000
.tran 1.5p 14n 0 1.5p
.control
run
let tend = time[length(time)-1]
echo "tran_stop_ns = $&tend"
let vsup = v(vdd)[0]
let vh = 0.5*vsup
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let nfail = 0
let m_rst = 1e99
meas tran m_rst when v(rst)=$&vh fall=1
let m_c16 = 1e99
meas tran m_c16 when v(aux0)=$&vh rise=16 td=$&m_rst
let m_c17 = 1e99
meas tran m_c17 when v(aux0)=$&vh rise=17 td=$&m_rst
let m_fb = 1e99
meas tran m_fb when v(fb)=$&vh rise=1 td=$&m_rst
let m_fb3 = 1e99
meas tran m_fb3 when v(fb)=$&vh rise=3 td=$&m_rst
let m_q1 = 1e99
meas tran m_q1 when v(xd.q1)=$&vh rise=1 td=$&m_c16
let m_q2 = 1e99
meas tran m_q2 when v(xd.q2)=$&vh rise=1 td=$&m_c16
let m_q3 = 1e99
meas tran m_q3 when v(xd.q3)=$&vh rise=1 td=$&m_c16
let m_tr = 1e99
meas tran m_tr trig v(fb) val=$&v20 rise=1 td=$&m_c16 targ v(fb) val=$&v80 rise=1 td=$&m_c16
let m_tf = 1e99
meas tran m_tf trig v(fb) val=$&v80 fall=1 td=$&m_fb targ v(fb) val=$&v20 fall=1 td=$&m_fb
let m_i = 1e99
meas tran m_i avg i(Vddd) from=$&m_fb to=$&m_fb3
let m_q4f = 1e99
meas tran m_q4f when v(q4)=$&vh fall=1 td=$&m_fb
foreach m m_rst m_c16 m_c17 m_fb m_fb3 m_q1 m_q2 m_q3 m_tr m_tf m_i m_q4f
  if $m > 1e98
    let nfail = nfail + 1
    echo "failed measure: $m"
  end
end
let tdiv = (m_fb - m_c16)*1e12
let d1 = (m_q1 - m_c16)*1e12
let d2 = (m_q2 - m_q1)*1e12
let d3 = (m_q3 - m_q2)*1e12
let d4 = (m_fb - m_q3)*1e12
let tr = m_tr*1e12
let tf = m_tf*1e12
let idiv = -m_i*1e6
let pdiv = idiv*vsup
let q4f = (m_q4f - m_fb)*1e12
echo "t_div_ps = $&tdiv"
echo "clk_to_q1_ps = $&d1"
echo "q1_to_q2_ps = $&d2"
echo "q2_to_q3_ps = $&d3"
echo "q3_to_fb_ps = $&d4"
echo "fb_rise_20_80_ps = $&tr"
echo "fb_fall_80_20_ps = $&tf"
echo "i_div_ua = $&idiv"
echo "p_div_uw = $&pdiv"
echo "fb_to_q4_fall_ps = $&q4f"
if tend < 13.99n
  echo "div16 delay: the transient stopped early"
  quit 1
end
if nfail > 0
  quit 1
end
if m_fb > m_c17 | m_fb < m_c16
  echo "div16 delay: the first rising fb edge is not the one after edge 16"
  quit 1
end
quit 0
.endc
.end
