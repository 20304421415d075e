// Half codes and their average from the registered decisions. Weights are in
// LSB times 2**WEIGHT_FRAC, and the halves' shift states arrive with their own
// sign, so x = sum(d W) + sum(t S) is the input with the shift removed. Rounding
// is to nearest with ties towards +inf, and dout saturates at its limits.

module chusplit_code
  import chusplit_weights_pkg::*;
(
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     load,
  input  logic [STEPS-1:0]         decision_a,
  input  logic [STEPS-1:0]         decision_b,
  input  logic [SHIFTS-1:0]        shift_a,
  input  logic [SHIFTS-1:0]        shift_b,
  input  logic [32*STEPS-1:0]      step_weight_a,
  input  logic [32*STEPS-1:0]      step_weight_b,
  input  logic [32*SHIFTS-1:0]     shift_weight_a,
  input  logic [32*SHIFTS-1:0]     shift_weight_b,
  output logic [15:0]              code_a,
  output logic [15:0]              code_b,
  output logic [11:0]              dout,
  output logic                     dout_ovr,
  output logic                     dout_valid
);

  localparam int CODE_FRAC = 4;
  localparam int DOUT_FRAC = 2;
  localparam logic signed [31:0] DOUT_MAX = 32'sd2047;
  localparam logic signed [31:0] DOUT_MIN = -32'sd2048;

  function automatic logic signed [31:0] half_sum(
    input logic [STEPS-1:0]     decision,
    input logic [SHIFTS-1:0]    shift,
    input logic [32*STEPS-1:0]  step_weight,
    input logic [32*SHIFTS-1:0] shift_weight
  );
    logic signed [31:0] sum;
    logic signed [31:0] weight;
    sum = '0;
    for (int k = 0; k < STEPS; k++) begin
      weight = step_weight[32*k +: 32];
      sum = decision[k] ? sum + weight : sum - weight;
    end
    for (int i = 0; i < SHIFTS; i++) begin
      weight = shift_weight[32*i +: 32];
      sum = shift[i] ? sum + weight : sum - weight;
    end
    return sum;
  endfunction

  logic signed [31:0] x_a;
  logic signed [31:0] x_b;
  logic signed [31:0] code_a_full;
  logic signed [31:0] code_b_full;
  logic signed [31:0] average;

  always_comb begin
    x_a = half_sum(decision_a, shift_a, step_weight_a, shift_weight_a);
    x_b = half_sum(decision_b, shift_b, step_weight_b, shift_weight_b);

    // Round to nearest
    code_a_full = (x_a + (32'sd1 <<< (WEIGHT_FRAC - CODE_FRAC - 1))) >>> (WEIGHT_FRAC - CODE_FRAC);
    code_b_full = (x_b + (32'sd1 <<< (WEIGHT_FRAC - CODE_FRAC - 1))) >>> (WEIGHT_FRAC - CODE_FRAC);

    // Sum of the halves is twice the average, one more bit to drop
    average = (x_a + x_b + (32'sd1 <<< (WEIGHT_FRAC - DOUT_FRAC))) >>> (WEIGHT_FRAC - DOUT_FRAC + 1);
  end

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
        code_a <= code_a_full[15:0];
        code_b <= code_b_full[15:0];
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

endmodule
