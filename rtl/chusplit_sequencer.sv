// Conversion frame counter and its decoded controls

module chusplit_sequencer
  import chusplit_weights_pkg::*;
(
  input  logic             clk,
  input  logic             rst_n,
  output logic             track,
  output logic             cmp_en,
  output logic [STEPS-1:0] slot,
  output logic [STEPS-1:0] armed,
  output logic             frame_start,
  output logic             frame_end
);

  localparam int CYCLES = 16;
  localparam int TRACK_CYCLES = CYCLES - STEPS;

  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic       hold;

  assign cycle_next = (cycle == 4'(CYCLES - 1)) ? 4'd0 : cycle + 4'd1;

  // Every control comes from a flop of its own so that none of them glitches.
  // Track is kept inverted so that every flop resets to zero, because a two-state
  // simulator (Verilator in d_cosim) starts from zeros and sees no reset edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle  <= '0;
      hold   <= 1'b0;
      cmp_en <= 1'b0;
      slot   <= '0;
    end else begin
      cycle  <= cycle_next;
      hold   <= cycle_next >= 4'(TRACK_CYCLES);
      cmp_en <= cycle_next >= 4'(TRACK_CYCLES);
      for (int i = 0; i < STEPS; i++)
        slot[i] <= cycle_next == 4'(TRACK_CYCLES + i);
    end

  // Slots again, moved to the falling edge. A step latch opens only while clk is
  // low and both copies of its slot are high, so neither clock edge meets a slot
  // change at the latch enable and no enable can glitch.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      armed <= '0;
    else
      armed <= slot;

  assign track       = ~hold;
  assign frame_start = cycle == 4'd0;
  assign frame_end   = slot[STEPS-1];

endmodule
