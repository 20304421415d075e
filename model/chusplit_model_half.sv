// One half of chusplit in real numbers, driven by the logic's hi and lo

`timescale 1ns / 1ps

module chusplit_model_half
  import chusplit_model_pkg::*;
#(
  parameter real DECISION_DELAY = 1.0
) (
  input  logic                clk,
  input  logic                track,
  input  logic                cmp_en,
  input  logic [ELEMENTS-1:0] hi,
  input  logic [ELEMENTS-1:0] lo,
  input  real                 vin,
  output logic                dp = 1'b0,
  output logic                dn = 1'b0
);

  // True weights and comparator, in LSB referred to the input
  real weight [ELEMENTS];
  real offset = 0.0;
  real comparator_noise = 0.0;
  real sampling_noise = 0.0;
  noise_source noise = new(64'd1);

  // Last conversion, for the testbench
  real              sampled = 0.0;
  int               strobes = 0;
  logic [ELEMENTS-1:0] final_hi = '0;
  logic [ELEMENTS-1:0] final_lo = '0;

  initial
    for (int e = 0; e < ELEMENTS; e++)
      weight[e] = 0.0;

  task automatic configure(input model_parameters parameters, input int half, input bit noiseless);
    for (int e = 0; e < ELEMENTS; e++)
      weight[e] = parameters.weight[half][e];
    offset = parameters.offset[half];
    comparator_noise = noiseless ? 0.0 : parameters.comparator_noise[half];
    sampling_noise = noiseless ? 0.0 : parameters.sampling_noise[half];
  endtask

  task automatic reseed(input longint unsigned seed);
    noise.reseed(seed);
  endtask

  function automatic real residue();
    real value;
    value = sampled;
    for (int e = 0; e < ELEMENTS; e++)
      if (hi[e])
        value -= weight[e];
      else if (lo[e])
        value += weight[e];
    return value;
  endfunction

  // Sampling instant at the end of track
  always @(negedge track) begin
    sampled = vin;
    if (sampling_noise > 0.0)
      sampled += sampling_noise * noise.gaussian();
    strobes = 0;
  end

  // Strobe on every falling edge while cmp_en is high, decision a little later
  always @(negedge clk)
    if (cmp_en) begin : strobe
      real threshold;
      bit  positive;
      threshold = offset;
      if (comparator_noise > 0.0)
        threshold += comparator_noise * noise.gaussian();
      positive = residue() > threshold;
      strobes++;
      #(DECISION_DELAY);
      if (!clk) begin
        dp = positive;
        dn = !positive;
      end
      if (strobes == STEPS) begin
        #(DECISION_DELAY);
        final_hi = hi;
        final_lo = lo;
      end
    end

  // Comparator reset while clk is high
  always @(posedge clk) begin
    dp = 1'b0;
    dn = 1'b0;
  end

endmodule
