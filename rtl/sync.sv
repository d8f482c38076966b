// sync: two-flop synchroniser, for an asynchronous level or a Gray-coded bus, into clk's domain.
// A Gray bus changes one bit an edge, so either stage samples the old or the new code, never a mix.
module sync #(
  parameter int   W       = 1,
  parameter logic RST_VAL = 1'b0         // both stages while rst_n is low
) (
  input  logic         clk,
  input  logic         rst_n,            // asynchronous, active low
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] meta;                    // first stage: may go metastable, read only by q

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= {W{RST_VAL}};
      q    <= {W{RST_VAL}};
    end else begin
      meta <= d;
      q    <= meta;
    end
endmodule
