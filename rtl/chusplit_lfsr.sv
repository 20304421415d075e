// Shift sequence, x^16 + x^14 + x^13 + x^11 + 1

module chusplit_lfsr #(
  parameter logic [15:0] SEED = 16'hACE1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,
  output logic [15:0] state
);

  // The flops hold the state relative to the seed, so that they reset to zero
  logic [15:0] relative;

  assign state = relative ^ SEED;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      relative <= '0;
    else if (advance)
      relative <= {state[14:0], state[15] ^ state[13] ^ state[12] ^ state[10]} ^ SEED;

endmodule
