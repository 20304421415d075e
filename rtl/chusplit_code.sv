// Serial code unit. The weights live in three lanes, circular shift registers
// that turn one word a clock in the decision phase. Lane A holds A's steps in
// A's slot order, lane B B's steps in B's order, and lane S the shift weights of
// A and then of B. A word leaving the head takes the previous conversion's LMS
// move, and one cycle later, when its slot's decision is known, it is added to
// or taken off its half's sum. The last slot's word is added in cycle 0, where
// the codes are formed.

module chusplit_code
  import chusplit_weights_pkg::*;
#(
  parameter logic [32*STEPS-1:0] ORDER_A_TABLE = '0,
  parameter logic [32*STEPS-1:0] ORDER_B_TABLE = '0
) (
  input  logic                            clk,
  input  logic                            rst_n,
  input  logic                            rotate,
  input  logic [STEPS-1:0]                slot,
  input  logic                            load,
  input  logic [STEPS-1:0]                lo_slot_a,
  input  logic [STEPS-1:0]                lo_slot_b,
  input  logic [STEPS-1:0]                decision_a,
  input  logic [STEPS-1:0]                decision_b,
  input  logic [SHIFTS-1:0]               shift,
  input  logic [SHIFTS-1:0]               shift_last,
  input  logic signed [WEIGHT_BITS:0]     move_up,
  input  logic signed [WEIGHT_BITS:0]     move_down,
  input  logic signed [WEIGHT_BITS:0]     remainder,
  input  logic [5:0]                      reg_addr,
  output logic [31:0]                     weight_data,
  output logic signed [31:0]              x_a,
  output logic signed [31:0]              x_b,
  output logic [15:0]                     code_a,
  output logic [15:0]                     code_b,
  output logic [11:0]                     dout,
  output logic                            dout_ovr,
  output logic                            dout_valid
);

  localparam int BITS = WEIGHT_BITS + 1;
  localparam int LANE_S = 2 * SHIFTS;
  localparam int HALF_ELEMENTS = STEPS + SHIFTS;
  localparam int CODE_FRAC = 4;
  localparam int DOUT_FRAC = 2;
  localparam logic signed [31:0] DOUT_MAX = 32'sd2047;
  localparam logic signed [31:0] DOUT_MIN = -32'sd2048;

  function automatic int order(input logic [32*STEPS-1:0] table_bits, input int position);
    return int'(table_bits[32*position +: 32]);
  endfunction

  function automatic int position_of(input logic [32*STEPS-1:0] table_bits, input int step);
    for (int p = 0; p < STEPS; p++)
      if (order(table_bits, p) == step)
        return p;
    return 0;
  endfunction

  localparam int STEP_ZERO_SLOT = position_of(ORDER_A_TABLE, 0);

  // Lane S turns one word less than A and B, from cycle 3 to cycle 14
  if (LANE_S + 1 != STEPS) begin : g_lane_check
    $fatal(1, "chusplit_code: lane S needs one word fewer than the steps");
  end

  // A -1 decision adds ~W and a carry of one, so a term costs no adder of its own
  function automatic logic signed [31:0] flipped(input logic signed [BITS-1:0] weight, input logic positive);
    return 32'(weight) ^ {32{~positive}};
  endfunction

  // Lanes, word 0 at the head. Reset puts each word at its home position.
  logic signed [BITS-1:0] lane_a [STEPS];
  logic signed [BITS-1:0] lane_b [STEPS];
  logic signed [BITS-1:0] lane_s [LANE_S];

  // Moves of the words at the head. The word of slot r is there in cycle 3 + r.
  logic                   up_a;
  logic                   up_b;
  logic                   up_s;
  logic signed [BITS-1:0] moved_a;
  logic signed [BITS-1:0] moved_b;
  logic signed [BITS-1:0] moved_s;

  assign up_a = |(slot & decision_a);
  assign up_b = |(slot & ~decision_b);
  assign up_s = |(slot[SHIFTS-1:0] & shift_last) | |(slot[LANE_S-1:SHIFTS] & shift_last);
  assign moved_a = lane_a[0] + (up_a ? move_up : move_down) - (slot[STEP_ZERO_SLOT] ? remainder : '0);
  assign moved_b = lane_b[0] + (up_b ? move_up : move_down);
  assign moved_s = lane_s[0] + (up_s ? move_up : move_down);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int p = 0; p < STEPS; p++) begin
        lane_a[p] <= BITS'(NOMINAL_STEP[32*order(ORDER_A_TABLE, p) +: 32]);
        lane_b[p] <= BITS'(NOMINAL_STEP[32*order(ORDER_B_TABLE, p) +: 32]);
      end
      for (int p = 0; p < LANE_S; p++)
        lane_s[p] <= BITS'(NOMINAL_SHIFT[32*(p % SHIFTS) +: 32]);
    end else if (rotate) begin
      for (int p = 0; p < STEPS - 1; p++) begin
        lane_a[p] <= lane_a[p+1];
        lane_b[p] <= lane_b[p+1];
      end
      lane_a[STEPS-1] <= moved_a;
      lane_b[STEPS-1] <= moved_b;
      if (!slot[STEPS-1]) begin
        for (int p = 0; p < LANE_S - 1; p++)
          lane_s[p] <= lane_s[p+1];
        lane_s[LANE_S-1] <= moved_s;
      end
    end

  // Running sums. In cycle 4 + r the tail holds the word of slot r, whose
  // decision has been held since its slot ended, and lane S's tail word r goes
  // to A for r below 6 and to B above. Each step word is first taken off its
  // sum, and twice the word goes back on a cycle later if the decision was +1.
  // The step stores are launched by the falling edge, so this keeps them off
  // the adders and every path behind the sums. In cycle 0 the tail holds the
  // last slot's word, and the same adders give the whole sums x_a and x_b with
  // the decision registered at the frame's end. The sums start at half a code
  // step, so that the codes are rounded by truncation, and e takes only their
  // difference.
  localparam logic signed [31:0] CODE_HALF = 32'sd1 <<< (WEIGHT_FRAC - CODE_FRAC - 1);
  localparam logic signed [31:0] DOUT_BIAS = (32'sd1 <<< (WEIGHT_FRAC - DOUT_FRAC)) - 2 * CODE_HALF;

  logic               last_a;
  logic               last_b;
  logic               positive_a;
  logic               positive_b;
  logic               positive_s;
  logic               shift_to_a;
  logic               shift_to_b;
  logic signed [31:0] sum_a;
  logic signed [31:0] sum_b;
  logic signed [BITS:0] back_a;
  logic signed [BITS:0] back_b;

  assign last_a = load & decision_a[STEPS-1];
  assign last_b = load & decision_b[STEPS-1];
  assign positive_a = |(slot[STEPS-1:1] & ~lo_slot_a[STEPS-2:0]);
  assign positive_b = |(slot[STEPS-1:1] & ~lo_slot_b[STEPS-2:0]);
  assign shift_to_a = |slot[SHIFTS:1];
  assign shift_to_b = |slot[LANE_S:SHIFTS+1];
  assign positive_s = |(slot[SHIFTS:1] & shift) | |(slot[LANE_S:SHIFTS+1] & ~shift);

  assign x_a = sum_a + 32'(back_a) + flipped(lane_a[STEPS-1], last_a) + 32'(!last_a)
               + (shift_to_a ? flipped(lane_s[LANE_S-1], positive_s) : '0) + 32'(shift_to_a && !positive_s);
  assign x_b = sum_b + 32'(back_b) + flipped(lane_b[STEPS-1], last_b) + 32'(!last_b)
               + (shift_to_b ? flipped(lane_s[LANE_S-1], positive_s) : '0) + 32'(shift_to_b && !positive_s);

  // The sums run free outside cycles 4 to 15 and 0, where nothing reads them
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sum_a  <= CODE_HALF;
      sum_b  <= CODE_HALF;
      back_a <= '0;
      back_b <= '0;
    end else if (slot[0]) begin
      sum_a  <= CODE_HALF;
      sum_b  <= CODE_HALF;
      back_a <= '0;
      back_b <= '0;
    end else begin
      sum_a  <= x_a;
      sum_b  <= x_b;
      back_a <= positive_a ? (BITS+1)'(lane_a[STEPS-1]) <<< 1 : '0;
      back_b <= positive_b ? (BITS+1)'(lane_b[STEPS-1]) <<< 1 : '0;
    end

  // Codes, loaded in cycle 0. The sum of the halves is twice the average.
  logic signed [31:0] average;

  assign average = (x_a + x_b + DOUT_BIAS) >>> (WEIGHT_FRAC - DOUT_FRAC + 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_a     <= '0;
      code_b     <= '0;
      dout       <= '0;
      dout_ovr   <= 1'b0;
      dout_valid <= 1'b0;
    end else begin
      dout_valid <= load;
      if (load) begin
        code_a <= x_a[WEIGHT_FRAC - CODE_FRAC +: 16];
        code_b <= x_b[WEIGHT_FRAC - CODE_FRAC +: 16];
        if (average > DOUT_MAX) begin
          dout     <= DOUT_MAX[11:0];
          dout_ovr <= 1'b1;
        end else if (average < DOUT_MIN) begin
          dout     <= DOUT_MIN[11:0];
          dout_ovr <= 1'b1;
        end else begin
          dout     <= average[11:0];
          dout_ovr <= 1'b0;
        end
      end
    end

  // Register port, each word at its home position, where it rests from the
  // frame's end to the end of cycle 3
  always_comb begin
    weight_data = '0;
    for (int k = 0; k < STEPS; k++) begin
      if (reg_addr == 6'(k))
        weight_data = 32'(lane_a[position_of(ORDER_A_TABLE, k)]);
      if (reg_addr == 6'(HALF_ELEMENTS + k))
        weight_data = 32'(lane_b[position_of(ORDER_B_TABLE, k)]);
    end
    for (int i = 0; i < SHIFTS; i++) begin
      if (reg_addr == 6'(STEPS + i))
        weight_data = 32'(lane_s[i]);
      if (reg_addr == 6'(HALF_ELEMENTS + STEPS + i))
        weight_data = 32'(lane_s[SHIFTS + i]);
    end
  end

endmodule
