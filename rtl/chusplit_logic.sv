// chusplit SAR logic: sequencer, both halves' steps, shift LFSR and code unit.
// A conversion is a frame of 16 clock cycles, three of track and then one slot
// for each of the 13 steps. Decisions are registered as the frame ends and the
// codes appear one cycle later, with dout_valid.

module chusplit_logic
  import chusplit_weights_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_en,
  input  logic        dp_a,
  input  logic        dn_a,
  input  logic        dp_b,
  input  logic        dn_b,
  output logic        track,
  output logic        cmp_en,
  output logic [18:0] hi_a,
  output logic [18:0] lo_a,
  output logic [18:0] hi_b,
  output logic [18:0] lo_b,
  output logic [11:0] dout,
  output logic        dout_ovr,
  output logic        dout_valid,
  output logic [15:0] code_a,
  output logic [15:0] code_b
);

  // Weight tables, 32 bits an entry
  localparam logic [32*STEPS-1:0]  STEP_TABLE  = NOMINAL_STEP;
  localparam logic [32*SHIFTS-1:0] SHIFT_TABLE = NOMINAL_SHIFT;
  localparam logic [32*STEPS-1:0]  ORDER_A_TABLE = ORDER_A;
  localparam logic [32*STEPS-1:0]  ORDER_B_TABLE = ORDER_B;

  // Calibration has no effect until the LMS is in
  logic unused_cal_en;
  assign unused_cal_en = cal_en;

  // Reset, asynchronous assertion and synchronous release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Frame
  logic [STEPS-1:0] slot;
  logic [STEPS-1:0] armed;
  logic             frame_start;
  logic             frame_end;

  chusplit_sequencer sequencer (
    .clk,
    .rst_n       (reset_n),
    .track,
    .cmp_en,
    .slot,
    .armed,
    .frame_start,
    .frame_end
  );

  // Shift, advanced in the first track cycle while every shift element is at zero
  logic [15:0]       lfsr;
  logic [SHIFTS-1:0] shift_state;

  chusplit_lfsr lfsr_unit (
    .clk,
    .rst_n   (reset_n),
    .advance (frame_start),
    .state   (lfsr)
  );

  // Every third bit, so that consecutive shifts share no bit
  for (genvar i = 0; i < SHIFTS; i++) begin : g_shift
    assign shift_state[i] = lfsr[3*i];
  end

  // Halves, B with its own order and the opposite shift
  logic [STEPS-1:0]  decision_a;
  logic [STEPS-1:0]  decision_b;
  logic [SHIFTS-1:0] decision_shift_a;
  logic [SHIFTS-1:0] decision_shift_b;

  chusplit_sar_steps #(.ORDER(ORDER_A_TABLE)) half_a (
    .clk,
    .rst_n          (reset_n),
    .track,
    .shift_on       (cmp_en),
    .slot,
    .armed,
    .frame_end,
    .shift_state    (shift_state),
    .dp             (dp_a),
    .dn             (dn_a),
    .hi             (hi_a),
    .lo             (lo_a),
    .decision       (decision_a),
    .decision_shift (decision_shift_a)
  );

  chusplit_sar_steps #(.ORDER(ORDER_B_TABLE)) half_b (
    .clk,
    .rst_n          (reset_n),
    .track,
    .shift_on       (cmp_en),
    .slot,
    .armed,
    .frame_end,
    .shift_state    (~shift_state),
    .dp             (dp_b),
    .dn             (dn_b),
    .hi             (hi_b),
    .lo             (lo_b),
    .decision       (decision_b),
    .decision_shift (decision_shift_b)
  );

  // Codes, one cycle after the decisions are registered
  logic decided;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      decided <= 1'b0;
    else
      decided <= frame_end;

  chusplit_code code_unit (
    .clk,
    .rst_n          (reset_n),
    .load           (decided),
    .decision_a,
    .decision_b,
    .shift_a        (decision_shift_a),
    .shift_b        (decision_shift_b),
    .step_weight_a  (STEP_TABLE),
    .step_weight_b  (STEP_TABLE),
    .shift_weight_a (SHIFT_TABLE),
    .shift_weight_b (SHIFT_TABLE),
    .code_a,
    .code_b,
    .dout,
    .dout_ovr,
    .dout_valid
  );

endmodule
