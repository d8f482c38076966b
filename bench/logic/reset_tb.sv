// The logic's reset test, four-state, in Icarus Verilog (the specification: the logic "passes a
// reset test in Icarus that fails on any unknown output"). bench/logic/reset.sh builds and runs
// it. No initial value is given to anything in bosring_ctrl, so every flop starts unknown and only
// its reset can make it known.
//   rst_n     unknown at the start, low 0.2 ns in and held 16 reference cycles, then high
//   clk_ref   250 MHz, the first rising edge at 2 ns
//   fb        the same period, 1.3 ns behind the reference (a ring near lock, divider running)
//   sleep, pd_wide, ref_lost, cfg_we low; cfg_wdata 0
// A sample is taken 0.1 ns after rst_n falls, before any reference edge, and 0.3 ns after every
// rising clk_ref edge from the first one with rst_n low to the 400th after its release: every
// output (band, cp_en, pfd_rst, force_mid, vtoi_fast, ring_en, div_rst, lock, fail) and cfg_rdata
// at each of the 16 addresses, stepped 0.1 ns apart. Prints `samples = N` (417), `unknown_samples
// = N` (samples with any bit unknown or high-impedance) and, for the first 20 outputs or addresses
// found unknown, which one and when.
`timescale 1ns / 1ps
module reset_tb;
  localparam int  RESET_CYCLES = 16;
  localparam int  RUN_CYCLES   = 400;
  localparam real TREF         = 4.0;     // 250 MHz
  localparam real FB_LAG       = 1.3;     // fb behind the reference

  logic        clk_ref = 1'b0;
  logic        fb      = 1'b0;
  logic        rst_n   = 1'bx;
  logic        sleep = 1'b0, pd_wide = 1'b0, ref_lost = 1'b0, cfg_we = 1'b0;
  logic [3:0]  cfg_addr  = 4'd0;
  logic [15:0] cfg_wdata = 16'd0;
  logic [15:0] cfg_rdata;
  logic [4:0]  band;
  logic        cp_en, pfd_rst, force_mid, vtoi_fast, ring_en, div_rst, lock, fail;

  bosring_ctrl dut (.*);

  // the reference from 2 ns, fb 1.3 ns behind it
  initial begin
    #(TREF / 2);
    forever begin
      clk_ref = 1'b1;  #(TREF / 2);
      clk_ref = 1'b0;  #(TREF / 2);
    end
  end
  initial begin
    #(TREF / 2 + FB_LAG);
    forever begin
      fb = 1'b1;  #(TREF / 2);
      fb = 1'b0;  #(TREF / 2);
    end
  end

  int samples = 0, unknown = 0, reported = 0;

  task automatic note(input string what, input logic [15:0] v);
    if (reported < 20)
      $display("# unknown at %0.1f ns (rst_n %b): %s = %b", $realtime, rst_n, what, v);
    reported++;
  endtask

  // one sample: every output, then every register address
  task automatic sample();
    bit bad = 0;
    if ($isunknown(band))      begin bad = 1; note("band", 16'(band)); end
    if ($isunknown(cp_en))     begin bad = 1; note("cp_en", 16'(cp_en)); end
    if ($isunknown(pfd_rst))   begin bad = 1; note("pfd_rst", 16'(pfd_rst)); end
    if ($isunknown(force_mid)) begin bad = 1; note("force_mid", 16'(force_mid)); end
    if ($isunknown(vtoi_fast)) begin bad = 1; note("vtoi_fast", 16'(vtoi_fast)); end
    if ($isunknown(ring_en))   begin bad = 1; note("ring_en", 16'(ring_en)); end
    if ($isunknown(div_rst))   begin bad = 1; note("div_rst", 16'(div_rst)); end
    if ($isunknown(lock))      begin bad = 1; note("lock", 16'(lock)); end
    if ($isunknown(fail))      begin bad = 1; note("fail", 16'(fail)); end
    for (int a = 0; a < 16; a++) begin
      cfg_addr = 4'(a);
      #0.1;
      if ($isunknown(cfg_rdata)) begin
        bad = 1;
        note($sformatf("cfg_rdata at address %0d", a), cfg_rdata);
      end
    end
    samples++;
    if (bad) unknown++;
  endtask

  initial begin
    #0.2 rst_n = 1'b0;
    #0.1 sample();                       // ends at 1.9 ns, before the first edge at 2 ns
    repeat (RESET_CYCLES) begin
      @(posedge clk_ref);
      #0.3 sample();
    end
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(posedge clk_ref);
      #0.3 sample();
    end
    $display("# one sample as rst_n falls, %0d edges with it low, %0d after its release; the last state %0d, band %0d",
             RESET_CYCLES, RUN_CYCLES, dut.state, band);
    $display("samples = %0d", samples);
    $display("unknown_samples = %0d", unknown);
    $finish;
  end
endmodule
