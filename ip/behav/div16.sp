* div16_b: behavioural divide-by-16, same ports as the transistor div16.
* Ports: clk rst fb vdd vss
* Ripple counter of four XSPICE toggle flops on rising clk edges; fb is its MSB.
* Reset state 8 (MSB set, others clear): fb is high in reset, falls on the 8th
* rising clk edge after rst falls and first rises on the 16th (DR-4); a 50 %
* square after that (the transistor div16's fb is high 4 periods of 16, NOT y4: only the
* rising edges, the same, are used). Every delay is set (XSPICE defaults to 1 ns): 5 ps a stage.
* The analog-to-digital bridge decides at a time point: the fb edge moves by up
* to one transient step (jitter inside the loop, not an offset at the PFD).
.subckt div16_b clk rst fb vdd vss
Bclk_x clk_x 0 V = v(clk,vss) - 0.5*v(vdd,vss)
Brst_x rst_x 0 V = v(rst,vss) - 0.5*v(vdd,vss)
Ain [clk_x rst_x] [clk_d rst_d] div_adc
.model div_adc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
Aone one div_one
.model div_one d_pullup(load=0)
* t clk set reset out nout; each stage toggles on the fall of the one before
A0 one clk_d NULL  rst_d q0 q0n div_t
A1 one q0n   NULL  rst_d q1 q1n div_t
A2 one q1n   NULL  rst_d q2 q2n div_t
A3 one q2n   rst_d NULL  q3 q3n div_t
.model div_t d_tff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
Aout [q3] [fb_u] div_dac
.model div_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
Bfb fb vss V = v(vdd,vss)*v(fb_u)
.ends div16_b
