// Background calibration of every weight of both halves and of the offset o
// between them. Once per conversion we take e = xB - xA - o from the codes just
// formed and work out, by cycle 3, the two moves that the code unit's lanes put on
// the weights as they pass: mu e less the mean move, and -mu e less the mean move.
// Taking the mean of the 38 moves off every weight keeps the weight sum exactly
// where reset put it. Here also live o, the counters and the gates.

module chusplit_lms
  import chusplit_weights_pkg::*;
#(
  parameter int MU_FAST_SHIFT    = 7,
  parameter int MU_SHIFT         = 11,
  parameter int FAST_ADAPTATIONS = 8192,
  parameter int MOVE_LSB         = 8,
  parameter int SEGMENT_BITS     = 4,
  parameter int SEGMENT_HOLD     = 4
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 cal_en,
  input  logic                 load,
  input  logic [STEPS-1:0]     decision_a,
  input  logic [STEPS-1:0]     decision_b,
  input  logic [SHIFTS-1:0]    shift_a,
  input  logic [SHIFTS-1:0]    shift_b,
  input  logic signed [31:0]   x_a,
  input  logic signed [31:0]   x_b,
  input  logic [11:0]          dout,
  output logic signed [WEIGHT_BITS:0] move_up,
  output logic signed [WEIGHT_BITS:0] move_down,
  output logic signed [WEIGHT_BITS:0] remainder,
  input  logic [5:0]           reg_addr,
  input  logic [31:0]          weight_data,
  output logic [31:0]          reg_data
);

  localparam int HALF_ELEMENTS = STEPS + SHIFTS;
  localparam int ELEMENTS = 2 * HALF_ELEMENTS;
  localparam int REGISTER_BITS = WEIGHT_BITS + 1;
  // e is clipped at 1024 LSB, far beyond any two unsaturated codes
  localparam int ERROR_BITS = WEIGHT_FRAC + 11;
  localparam int SMALLEST_SHIFT = MU_FAST_SHIFT < MU_SHIFT ? MU_FAST_SHIFT : MU_SHIFT;
  localparam int STEP_BITS = ERROR_BITS + 1 - SMALLEST_SHIFT;
  // |step| is below 2**(STEP_BITS - 1) and |imbalance| at most 19
  localparam int PRODUCT_BITS = STEP_BITS + 4;
  localparam int REST_BITS = $clog2(HALF_ELEMENTS);
  // Long division by 19, most of it in cycle 2 and the rest in cycle 3
  localparam int LOWER_BITS = PRODUCT_BITS / 3;
  localparam int HISTORY = SEGMENT_HOLD > 0 ? SEGMENT_HOLD : 1;

  localparam logic signed [ERROR_BITS-1:0] ERROR_MAX = {1'b0, {(ERROR_BITS-1){1'b1}}};
  localparam logic signed [ERROR_BITS-1:0] ERROR_MIN = {1'b1, {(ERROR_BITS-1){1'b0}}};
  localparam logic signed [12:0] MOVE_QUARTERS = 13'(4 * MOVE_LSB);

  // Parameter checks
  if (WEIGHT_FRAC < MU_SHIFT + 2 || WEIGHT_FRAC < MU_FAST_SHIFT + 2) begin : g_fraction_check
    $fatal(1, "chusplit_lms: the weights need at least MU_SHIFT + 2 fractional bits");
  end
  if (MU_SHIFT < 1 || MU_FAST_SHIFT < 1) begin : g_mu_check
    $fatal(1, "chusplit_lms: mu must be below 1");
  end
  if (SEGMENT_BITS < 1 || SEGMENT_BITS > 12 || SEGMENT_HOLD < 0 || SEGMENT_HOLD >= 2 ** SEGMENT_BITS)
  begin : g_segment_check
    $fatal(1, "chusplit_lms: SEGMENT_HOLD must leave at least one segment open");
  end
  if (MOVE_LSB < 0 || MOVE_LSB > 1023 || FAST_ADAPTATIONS < 0) begin : g_range_check
    $fatal(1, "chusplit_lms: MOVE_LSB or FAST_ADAPTATIONS out of range");
  end

    // cal_en comes from outside the clock domain
  logic [1:0] cal_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      cal_sync <= '0;
    else
      cal_sync <= {cal_sync[0], cal_en};

  // State other than the weights, in register map order
  logic signed [REGISTER_BITS-1:0] offset;
  logic [31:0]                     adaptations;
  logic [31:0]                     conversions;
  logic                            adapted;
  logic signed [11:0]              last_position;
  logic [SEGMENT_BITS-1:0]         history [HISTORY];
  logic [HISTORY-1:0]              history_valid;

  // A weight moves up by mu e where its decision is +1 in A and -1 in B. The
  // imbalance counts those elements less 19, and the decisions hold until the
  // next frame ends.
  logic [ELEMENTS-1:0] up;
  logic signed [6:0]   imbalance;

  assign up = {~shift_b, ~decision_b, shift_a, decision_a};

  always_comb begin
    imbalance = -7'(HALF_ELEMENTS);
    for (int j = 0; j < ELEMENTS; j++)
      imbalance += 7'(up[j]);
  end

  // One flag a cycle from the load, in cycles 1 to 3
  logic [2:0] phase;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      phase <= '0;
    else
      phase <= {phase[1:0], load};

  // Error, as the codes are loaded
  logic signed [33:0]           difference;
  logic signed [ERROR_BITS-1:0] error;
  logic                         enabled;
  logic                         saturated;

  assign difference = 34'(x_b) - 34'(x_a) - 34'(offset);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error     <= '0;
      enabled   <= 1'b0;
      saturated <= 1'b0;
    end else if (load) begin
      if (difference > 34'(ERROR_MAX))
        error <= ERROR_MAX;
      else if (difference < 34'(ERROR_MIN))
        error <= ERROR_MIN;
      else
        error <= ERROR_BITS'(difference);
      enabled   <= cal_sync[1];
      saturated <= &decision_a || !(|decision_a) || &decision_b || !(|decision_b);
    end

  // mu e, rounded to nearest with ties away from zero so that no sign is
  // favoured, held in cycle 1 with the size of its product by the imbalance.
  // The product is formed from the magnitudes, because its size is what the
  // division below takes.
  logic                           fast;
  logic signed [ERROR_BITS:0]     half_unit;
  logic signed [ERROR_BITS:0]     biased;
  logic signed [STEP_BITS-1:0]    rounded;
  logic [STEP_BITS-1:0]           rounded_size;
  logic [4:0]                     imbalance_size;
  logic signed [STEP_BITS-1:0]    step;
  logic [PRODUCT_BITS-1:0]        magnitude;
  logic                           negative;

  assign fast = adaptations < 32'(FAST_ADAPTATIONS);
  assign half_unit = fast ? (ERROR_BITS+1)'(1 << (MU_FAST_SHIFT - 1)) : (ERROR_BITS+1)'(1 << (MU_SHIFT - 1));
  assign biased = (ERROR_BITS+1)'(error) + half_unit - (ERROR_BITS+1)'(error < 0);
  assign rounded = fast ? STEP_BITS'(biased >>> MU_FAST_SHIFT) : STEP_BITS'(biased >>> MU_SHIFT);
  assign rounded_size = rounded < 0 ? STEP_BITS'(-rounded) : STEP_BITS'(rounded);
  assign imbalance_size = imbalance < 0 ? 5'(-imbalance) : 5'(imbalance);

  // The product plus half of 19, so that the quotient comes out rounded
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step      <= '0;
      magnitude <= '0;
      negative  <= 1'b0;
    end else if (phase[0]) begin
      step      <= rounded;
      magnitude <= PRODUCT_BITS'(rounded_size) * PRODUCT_BITS'(imbalance_size) + PRODUCT_BITS'(HALF_ELEMENTS / 2);
      negative  <= (rounded < 0) != (imbalance < 0);
    end

  // The raw moves change the weight sum by 2 step imbalance. The mean move is
  // step imbalance / 19, rounded to nearest (19 is odd, so there are no ties).
  logic [PRODUCT_BITS-LOWER_BITS-1:0] upper_quotient;
  logic [REST_BITS-1:0]               upper_rest;
  logic [LOWER_BITS-1:0]              lower_dividend;
  logic                               quotient_negative;
  logic [PRODUCT_BITS-LOWER_BITS-1:0] upper_digits;
  logic [REST_BITS-1:0]               upper_next;
  logic [REST_BITS:0]                 upper_trial;

  always_comb begin
    upper_next = '0;
    for (int b = PRODUCT_BITS - 1; b >= LOWER_BITS; b--) begin
      upper_trial = {upper_next, magnitude[b]};
      upper_digits[b - LOWER_BITS] = upper_trial >= (REST_BITS+1)'(HALF_ELEMENTS);
      upper_next = upper_digits[b - LOWER_BITS] ? REST_BITS'(upper_trial - (REST_BITS+1)'(HALF_ELEMENTS))
                                                : REST_BITS'(upper_trial);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      upper_quotient    <= '0;
      upper_rest        <= '0;
      lower_dividend    <= '0;
      quotient_negative <= 1'b0;
    end else if (phase[1]) begin
      upper_quotient    <= upper_digits;
      upper_rest        <= upper_next;
      lower_dividend    <= magnitude[LOWER_BITS-1:0];
      quotient_negative <= negative;
    end

  logic [LOWER_BITS-1:0]           lower_digits;
  logic [REST_BITS-1:0]            rest;
  logic [REST_BITS:0]              lower_trial;
  logic [PRODUCT_BITS-1:0]         quotient;
  logic signed [REGISTER_BITS-1:0] correction;
  logic signed [REGISTER_BITS-1:0] leftover;

  always_comb begin
    rest = upper_rest;
    for (int b = LOWER_BITS - 1; b >= 0; b--) begin
      lower_trial = {rest, lower_dividend[b]};
      lower_digits[b] = lower_trial >= (REST_BITS+1)'(HALF_ELEMENTS);
      rest = lower_digits[b] ? REST_BITS'(lower_trial - (REST_BITS+1)'(HALF_ELEMENTS)) : REST_BITS'(lower_trial);
    end
    quotient   = {upper_quotient, lower_digits};
    correction = quotient_negative ? -REGISTER_BITS'(quotient) : REGISTER_BITS'(quotient);
    // product - 19 correction, from -9 to 9
    leftover   = REGISTER_BITS'(rest) - REGISTER_BITS'(HALF_ELEMENTS / 2);
    if (quotient_negative)
      leftover = -leftover;
  end

  // Gates, from dout of the same conversion, which holds until the next load.
  // adapt holds through the frame's rotation and zeroes every move when low.
  logic signed [12:0]      movement;
  logic [SEGMENT_BITS-1:0] segment;
  logic [HISTORY-1:0]      match;
  logic                    blocked;
  logic                    adapt;

  assign movement = 13'($signed(dout)) - 13'(last_position);
  assign segment = dout[11 -: SEGMENT_BITS];

  for (genvar i = 0; i < HISTORY; i++) begin : g_match
    assign match[i] = history_valid[i] && history[i] == segment;
  end

  assign blocked = |match;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      adapt <= 1'b0;
    else if (phase[0])
      adapt <= enabled && !saturated && !blocked && (movement > MOVE_QUARTERS || movement < -MOVE_QUARTERS);

  // Moves for the lanes, from cycle 3 to the frame's end. The sum change left
  // over, at most 18 units, goes to step 0 of A.
  always_comb begin
    move_up   = '0;
    move_down = '0;
    remainder = '0;
    if (adapt) begin
      move_up   = REGISTER_BITS'(step) - correction;
      move_down = -REGISTER_BITS'(step) - correction;
      remainder = leftover <<< 1;
    end
  end

  // o, the counters and the segment history, as the lanes start to turn
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      offset        <= '0;
      adaptations   <= '0;
      conversions   <= '0;
      adapted       <= 1'b0;
      last_position <= '0;
      for (int i = 0; i < HISTORY; i++)
        history[i] <= '0;
      history_valid <= '0;
    end else if (phase[2]) begin
      adapted <= adapt;
      if (enabled && conversions != '1)
        conversions <= conversions + 32'd1;
      if (adapt) begin
        offset        <= offset + REGISTER_BITS'(step);
        last_position <= $signed(dout);
        if (adaptations != '1)
          adaptations <= adaptations + 32'd1;
        for (int i = HISTORY - 1; i > 0; i--) begin
          history[i]       <= history[i-1];
          history_valid[i] <= history_valid[i-1];
        end
        history[0]       <= segment;
        history_valid[0] <= SEGMENT_HOLD > 0;
      end
    end

  // Register port, the weights from the code unit
  always_comb
    case (reg_addr)
      6'd38:   reg_data = 32'(offset);
      6'd39:   reg_data = adaptations;
      6'd40:   reg_data = conversions;
      6'd41:   reg_data = {30'd0, fast, adapted};
      default: reg_data = reg_addr < 6'(ELEMENTS) ? weight_data : '0;
    endcase

endmodule
