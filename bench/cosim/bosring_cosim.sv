// bosring_cosim: the logic as d_cosim sees it in the transistor decks (bench/cosim/core.sp):
// bosring_ctrl (rtl/) and the host's register writes (cfg_loader), with one input vector and one
// output vector, since ngspice's Verilator wrapper reorders ports (the first node of the
// instance's input list is din's most significant bit).
//   din  = {clk_ref, rst_n, fb, sleep, pd_wide, band_in[4:0]}
//   dout = {band[4:0], cp_en, pfd_rst, force_mid, ring_en, div_rst, lock, fail}
module bosring_cosim (
  input  logic [9:0]  din,
  output logic [11:0] dout
);
  logic        clk_ref, rst_n, fb, sleep, pd_wide;
  logic [4:0]  band_in, band;
  logic        cp_en, pfd_rst, force_mid, ring_en, div_rst, lock, fail;
  logic        cfg_we;
  logic [3:0]  cfg_addr;
  logic [15:0] cfg_wdata, cfg_rdata;

  assign {clk_ref, rst_n, fb, sleep, pd_wide, band_in} = din;
  assign dout = {band, cp_en, pfd_rst, force_mid, ring_en, div_rst, lock, fail};

  cfg_loader u_cfg (.clk_ref, .rst_n, .band_in, .cfg_we, .cfg_addr, .cfg_wdata);
  bosring_ctrl u_ctrl (.clk_ref, .rst_n, .fb, .sleep, .pd_wide, .cfg_we, .cfg_addr, .cfg_wdata,
                       .cfg_rdata, .band, .cp_en, .pfd_rst, .force_mid, .ring_en, .div_rst,
                       .lock, .fail);
endmodule
