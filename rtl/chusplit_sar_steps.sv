// One half's SAR steps and shift drive, with ORDER giving the physical step of
// each slot (32 bits a slot). Each step has two set-only stores that take dp and
// dn only while clk is low in the step's own slot, so a stale output at the
// pointer advance and a falling one at comparator reset are both ignored. A step
// still unresolved when its slot ends is driven high from that edge on.

module chusplit_sar_steps
  import chusplit_weights_pkg::*;
#(
  parameter logic [32*STEPS-1:0] ORDER = '0
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              track,
  input  logic              shift_on,
  input  logic [STEPS-1:0]  slot,
  input  logic [STEPS-1:0]  armed,
  input  logic              frame_end,
  input  logic [SHIFTS-1:0] shift_state,
  input  logic              dp,
  input  logic              dn,
  output logic [STEPS+SHIFTS-1:0] hi,
  output logic [STEPS+SHIFTS-1:0] lo,
  output logic [STEPS-1:0]  lo_slot,
  output logic [STEPS-1:0]  decision,
  output logic [SHIFTS-1:0] decision_shift
);

  wire [STEPS-1:0] hi_held;
  wire [STEPS-1:0] lo_held;
  wire [STEPS-1:0] fallback;

  for (genvar i = 0; i < STEPS; i++) begin : g_slot
    localparam int K = int'(ORDER[32*i +: 32]);

    logic open;
    // Each store holds the other off, so a step never drives hi and lo together
    /* verilator lint_off UNOPTFLAT */
    logic held_hi;
    logic held_lo;
    /* verilator lint_on UNOPTFLAT */
    logic unresolved;

    assign open = ~clk & slot[i] & armed[i];

    // Set-only, cleared in track. Each store is a flop clocked by its own set
    // condition with constant data and track on its clear. A latch written with
    // the clear in its data maps to a D latch whose data is cmp_en, the net that
    // also closes its enable when track falls, so both stores of a step set at
    // the sampling instant in the gate-level netlist.
    logic set_hi;
    logic set_lo;

    assign set_hi = open & dp & ~held_lo;
    assign set_lo = open & dn & ~held_hi;

    always_ff @(posedge set_hi or posedge track)
      if (track)
        held_hi <= 1'b0;
      else
        held_hi <= 1'b1;

    always_ff @(posedge set_lo or posedge track)
      if (track)
        held_lo <= 1'b0;
      else
        held_lo <= 1'b1;

    // Default from the end of the slot. The last slot ends the frame, so its
    // default only enters the code.
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        unresolved <= 1'b0;
      else if (frame_end)
        unresolved <= 1'b0;
      else if (slot[i] && !held_hi && !held_lo)
        unresolved <= 1'b1;

    assign hi_held[K] = held_hi;
    assign lo_held[K] = held_lo;
    assign fallback[K] = unresolved;
    assign lo_slot[i]  = held_lo;
  end

  // Shift elements, zero in track
  assign hi = {shift_state & {SHIFTS{shift_on}}, hi_held | fallback};
  assign lo = {~shift_state & {SHIFTS{shift_on}}, lo_held};

  // Decisions at the end of the frame in slot order, default counted as +1
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      decision       <= '0;
      decision_shift <= '0;
    end else if (frame_end) begin
      decision       <= ~lo_slot;
      decision_shift <= shift_state;
    end

endmodule
