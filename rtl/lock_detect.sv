// lock_detect: the fb counter and the window judge (the architecture, "Logic: bosring_ctrl").
// fb is counted in its own domain by a Gray counter, read in the reference domain through a
// two-flop synchroniser; each reference cycle adds the change of the count since the last one.
// A window of 2^len_log2 reference cycles, begun by start, ends with done, the fb count of the
// window, and ok: the count is within one of the window's length AND pd_wide was never 1 in it.
// pd_wide comes from the window flop beside the detector: 1 when the last detector pulse (up or
// dn) was wider than 200 ps. A count alone passes a loop that slips a cycle every few hundred
// (the project's review of the plan, rtl/README.md): the pulse test fails it.
// The band search reads count against M; the sequencer reads ok against W (or 64 after a wake).
// A window's length is latched when it starts (design review RV-19): read live, a smaller length
// written while the window ran put the end compare behind the running count, and the window ran
// until its counter wrapped (2039 cycles), its count then judged against the new length. Latched,
// the window ends with the length it began with and a write lands on the next window.
module lock_detect (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        fb,
  input  logic        rst_fb_n,
  input  logic        pd_wide,         // asynchronous: last detector pulse wider than 200 ps
  input  logic        run,             // 0: no window runs
  input  logic        start,           // begins a window (restarts one that runs)
  input  logic [3:0]  len_log2,        // window of 2^len_log2 reference cycles, 5 to 10; read
                                       // only with start
  output logic        done,            // one cycle: the window has ended
  output logic [11:0] count,           // fb edges in the last window (saturates at 4095)
  output logic        ok               // with done: |count - length| <= 1 and no pd_wide
);
  // fb domain: binary count and its Gray code, both from flops (no decoded glitch crosses)
  logic [5:0] fb_bin, fb_gray;
  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      fb_bin  <= '0;
      fb_gray <= '0;
    end else begin
      fb_bin  <= fb_bin + 6'd1;
      fb_gray <= (fb_bin + 6'd1) ^ ((fb_bin + 6'd1) >> 1);
    end

  // reference domain: synchronised Gray code, back to binary, change since the last cycle
  logic [5:0] gray_s, bin_s, bin_prev, delta;
  sync #(.W(6)) u_gray (.clk(clk_ref), .rst_n(rst_ref_n), .d(fb_gray), .q(gray_s));
  always_comb
    for (int i = 0; i < 6; i++) bin_s[i] = ^(gray_s >> i);   // bit i: XOR of Gray bits i and up
  assign delta = bin_s - bin_prev;     // fb edges in the last reference cycle (mod 64)

  logic wide_s;
  sync #(.W(1)) u_wide (.clk(clk_ref), .rst_n(rst_ref_n), .d(pd_wide), .q(wide_s));

  // the window
  logic        active, wide_seen;
  logic [3:0]  win_log2;               // the running window's length, latched at its start
  logic [10:0] cyc, len;
  logic [11:0] acc, acc_next, lo, hi;
  assign acc_next = (acc > 12'd4095 - 12'(delta)) ? 12'd4095 : acc + 12'(delta);
  assign len      = 11'd1 << win_log2;
  assign lo       = 12'(len) - 12'd1;
  assign hi       = 12'(len) + 12'd1;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      bin_prev  <= '0;
      active    <= 1'b0;
      wide_seen <= 1'b0;
      win_log2  <= 4'd5;
      cyc       <= '0;
      acc       <= '0;
      done      <= 1'b0;
      count     <= '0;
      ok        <= 1'b0;
    end else begin
      bin_prev <= bin_s;
      done     <= 1'b0;
      if (!run) begin
        active <= 1'b0;
      end else if (start) begin
        active    <= 1'b1;
        wide_seen <= 1'b0;
        win_log2  <= len_log2;         // the length this window runs with (RV-19)
        cyc       <= '0;
        acc       <= '0;
      end else if (active) begin
        acc       <= acc_next;
        wide_seen <= wide_seen | wide_s;
        cyc       <= cyc + 11'd1;
        if (cyc == len - 11'd1) begin
          active <= 1'b0;
          done   <= 1'b1;
          count  <= acc_next;
          ok     <= (acc_next >= lo) && (acc_next <= hi) && !(wide_seen | wide_s);
        end
      end
    end
endmodule
