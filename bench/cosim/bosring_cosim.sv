// bosring_cosim: the logic as d_cosim sees it in the transistor decks (bench/cosim/core.sp):
// bosring_ctrl (rtl/) and the host's register writes (cfg_loader), with one input vector and one
// output vector, since ngspice's Verilator wrapper reorders ports (the first node of the
// instance's input list is din's most significant bit).
//   din  = {clk_ref, rst_n, fb, sleep, pd_wide, ref_lost, band_in[4:0]}
//   dout = {~band[4], band[3:0], cp_en, ~pfd_rst, ~force_mid, vtoi_fast, ~ring_en, ~div_rst, lock, fail}
// The digital nodes of the deck are 0 at its operating point, before the logic's first output
// (d_cosim's outputs come a delay after each evaluation), so the signals whose reset value is 1
// (band[4], as band resets to 16, pfd_rst, force_mid, ring_en, div_rst) cross inverted, and the deck's
// bridge turns them back (bench/cosim/core.sp): the operating point sees the logic's reset state.
// While rst_n is low dout is that reset state (all zeros in this encoding), as the flops'
// asynchronous reset gives in silicon: Verilator sees no falling rst_n when it starts low, so
// without this the outputs would show the flops' zero initial values until the first clock edge.
// vtoi_fast (reset value 1) crosses plain, the one exception: the decks observe it but do not
// drive the core's fast with it; the core starts from a settled V-to-I's operating point
// (fast = 0), as every ring, phases and open-loop deck does (bench/cosim/core.sp says why: the
// logic's 384 cycles of vtoi_fast outlast the deck).
module bosring_cosim (
  input  logic [10:0] din,
  output logic [12:0] dout
);
  logic        clk_ref, rst_n, fb, sleep, pd_wide, ref_lost;
  logic [4:0]  band_in, band;
  logic        cp_en, pfd_rst, force_mid, vtoi_fast, ring_en, div_rst, lock, fail;
  logic        cfg_we;
  logic [3:0]  cfg_addr;
  logic [15:0] cfg_wdata;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] cfg_rdata;                 // the host's read port: nothing reads it here
  /* verilator lint_on UNUSEDSIGNAL */

  assign {clk_ref, rst_n, fb, sleep, pd_wide, ref_lost, band_in} = din;
  assign dout = rst_n ? {~band[4], band[3:0], cp_en, ~pfd_rst, ~force_mid, vtoi_fast, ~ring_en, ~div_rst, lock, fail}
                      : 13'd0;

  cfg_loader u_cfg (.clk_ref, .rst_n, .band_in, .cfg_we, .cfg_addr, .cfg_wdata);
  bosring_ctrl u_ctrl (.clk_ref, .rst_n, .fb, .sleep, .pd_wide, .ref_lost, .cfg_we, .cfg_addr,
                       .cfg_wdata, .cfg_rdata, .band, .cp_en, .pfd_rst, .force_mid, .vtoi_fast,
                       .ring_en, .div_rst, .lock, .fail);
endmodule
