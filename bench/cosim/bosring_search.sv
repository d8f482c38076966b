// bosring_search: as bosring_cosim, but the host writes no band: the logic runs its own band
// search (make search: the search on transistors, once, not in CI). Same vectors as
// bosring_cosim (band_in is read by nothing).
module bosring_search (
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [10:0] din,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [12:0] dout
);
  logic        clk_ref, rst_n, fb, sleep, pd_wide, ref_lost;
  logic [4:0]  band;
  logic        cp_en, pfd_rst, force_mid, vtoi_fast, ring_en, div_rst, lock, fail;
  logic        cfg_we;
  logic [3:0]  cfg_addr;
  logic [15:0] cfg_wdata;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] cfg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  assign {clk_ref, rst_n, fb, sleep, pd_wide, ref_lost} = din[10:5];
  assign dout = rst_n ? {~band[4], band[3:0], cp_en, ~pfd_rst, ~force_mid, vtoi_fast, ~ring_en, ~div_rst, lock, fail}
                      : 13'd0;

  cfg_loader #(.SEARCH(1'b1)) u_cfg (.clk_ref, .rst_n, .band_in(5'd0), .cfg_we, .cfg_addr, .cfg_wdata);
  bosring_ctrl u_ctrl (.clk_ref, .rst_n, .fb, .sleep, .pd_wide, .ref_lost, .cfg_we, .cfg_addr,
                       .cfg_wdata, .cfg_rdata, .band, .cp_en, .pfd_rst, .force_mid, .vtoi_fast,
                       .ring_en, .div_rst, .lock, .fail);
endmodule
