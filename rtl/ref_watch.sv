// ref_watch: the reference watchdog (the architecture, "Logic: bosring_ctrl"; the design review,
// DR-6). The reference cannot watch itself, so fb does: a 3-bit Gray count of reference edges is
// read in the fb domain, and LOST_FB fb cycles with no change in it raise ref_lost_fb, a flop that
// clears lock and cp_en asynchronously (the pump stops, the filter holds: holdover).
// A 3-bit count is read as changed unless fb is slower than an eighth of the reference, which no
// band does; a 1-bit toggle would alias at fb = fref / 2.
// The lost-reference flop beside the detector (ip/reflost.sp; design review RV-17) sees the loss
// first: while locked it finds DN still high at fb's falling edge after a missing reference edge,
// opens the pump itself and raises ref_lost_pd. Brought into the fb domain by two flops, it sets
// ref_lost_fb at once, two or three fb cycles after the missing edge instead of LOST_FB; the
// flop clears itself when lock falls, and ref_lost_fb then holds until the reference is seen again
// (a Gray change still in the synchroniser may clear it early: the idle count then sets it again
// LOST_FB cycles on, and cp_en and lock, cleared, stay so without reference edges).
// lost_ref is ref_lost_fb brought into the reference domain: set at once, cleared two reference
// edges after the fb domain has seen the reference again.
module ref_watch #(
  parameter int LOST_FB = 8                // fb cycles without a reference edge
) (
  input  logic clk_ref,
  input  logic rst_ref_n,                  // reference domain reset, released on clk_ref
  input  logic fb,
  input  logic rst_fb_n,                   // fb domain reset, released on fb
  input  logic ref_lost_pd,                // asynchronous: the lost-reference flop (RV-17)
  output logic ref_lost_fb,                // fb domain flop: no reference edge for LOST_FB fb cycles
  output logic lost_ref                    // reference domain: set with ref_lost_fb, cleared 2 edges after it
);
  // reference side: Gray count of reference edges, from a flop
  logic [2:0] ref_bin, ref_gray;
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ref_bin  <= '0;
      ref_gray <= '0;
    end else begin
      ref_bin  <= ref_bin + 3'd1;
      ref_gray <= (ref_bin + 3'd1) ^ ((ref_bin + 3'd1) >> 1);
    end

  // fb side: synchronise the Gray count, count fb cycles with no change in it
  logic [2:0] gray_s, gray_prev;
  logic [3:0] idle;
  sync #(.W(3)) u_gray (.clk(fb), .rst_n(rst_fb_n), .d(ref_gray), .q(gray_s));
  logic pd_lost_s;
  sync u_pd (.clk(fb), .rst_n(rst_fb_n), .d(ref_lost_pd), .q(pd_lost_s));

  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      gray_prev   <= '0;
      idle        <= '0;
      ref_lost_fb <= 1'b0;
    end else begin
      gray_prev <= gray_s;
      if (pd_lost_s) begin
        idle        <= 4'(LOST_FB - 1);
        ref_lost_fb <= 1'b1;
      end else if (gray_s != gray_prev) begin
        idle        <= '0;
        ref_lost_fb <= 1'b0;
      end else if (idle == 4'(LOST_FB - 1)) begin
        ref_lost_fb <= 1'b1;
      end else begin
        idle <= idle + 4'd1;
      end
    end

  // reference side: a synchroniser whose two flops ref_lost_fb sets asynchronously (no reference
  // edge is needed to see the loss); once the reference is back and the fb domain has seen it, the
  // reference clocks ref_lost_fb's 0 through. In reset ref_lost_fb is 0, but nothing clears these
  // two flops: they hold their power-up value until two reference edges have clocked that 0
  // through, so lost_ref reads 0 while the reference domain is in reset, as its other flops do
  // (rst_ref_n is released two edges after rst_n, by when both flops hold 0).
  logic lost_q;
  sync #(.RST_VAL(1'b1)) u_lost (.clk(clk_ref), .rst_n(~ref_lost_fb), .d(ref_lost_fb), .q(lost_q));
  assign lost_ref = lost_q & rst_ref_n;
endmodule
