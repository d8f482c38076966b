// cfg_loader: the host's register writes for the transistor benches (loop, step, wake) and the
// model runs that share their start. Not part of the IP: it stands for the chip's configuration
// port. After rst_n rises it writes, one register a reference cycle:
//   SEARCH word 1: TFORCE = 4 cycles (the least; the bench's operating point is taken with
//                  force_mid on, so vctrl is at mid-rail already)
//   LOCK:          W = 32 (W_LOG2 = 5), K = 2, TACQ = 1: lock after two good windows of 32
//                  cycles (256 ns at 250 MHz, so the flag can rise inside a 600 ns bench);
//                  Tacq = 256 + 96 cycles, past the bench's end
//   CTRL:          BAND_OVR = 1, BAND = band_in (the band from the script's ring measurement)
// and CTRL once more, landing on the ninth edge, when a start with sleep held through reset has
// reached STANDBY (RESET ends on the sixth edge, STOP on the seventh; a write with BAND_OVR loads
// the band at once in FORCE and STANDBY; rtl/README.md), so sleep may fall after the ninth edge.
// The register file leaves reset two cycles after rst_n (its synchroniser), so the first write
// is driven after the third edge and lands on the fourth.
// SEARCH = 1 (make search): no CTRL write, so FORCE goes on to the logic's own band search, with
// SEARCH word 0 written as M = 64 (M_LOG2 = 6), FAIL_THR = 10, TBAND = 4 cycles: the shortest
// search the register allows, to keep the transistor run to a few microseconds.
module cfg_loader #(
  parameter bit SEARCH = 1'b0
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [4:0]  band_in,
  output logic        cfg_we,
  output logic [3:0]  cfg_addr,
  output logic [15:0] cfg_wdata
);
  localparam logic [3:0] A_CTRL = 4'h0, A_SEARCH0 = 4'h1, A_SEARCH1 = 4'h2, A_LOCK = 4'h3,
                         A_STATUS0 = 4'h8;
  logic [3:0] n;                          // reference edges since rst_n rose, held at 15

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)       n <= 4'd0;
    else if (n != 4'd15) n <= n + 4'd1;

  always_comb begin
    cfg_we = 1'b1;
    cfg_addr = A_STATUS0;
    cfg_wdata = '0;
    case (n)
      4'd3:          begin cfg_addr = A_SEARCH1; cfg_wdata = 16'd4; end
      4'd4:          begin cfg_addr = A_LOCK;    cfg_wdata = {4'd0, 4'd1, 4'd2, 4'd5}; end
      4'd5, 4'd8:    if (SEARCH) begin cfg_addr = A_SEARCH0; cfg_wdata = {8'd4, 4'd10, 4'd6}; end
                     else begin cfg_addr = A_CTRL; cfg_wdata = {9'd0, band_in, 1'b1, 1'b0}; end
      default:       cfg_we = 1'b0;
    endcase
  end
endmodule
