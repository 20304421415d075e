// Routed netlist in conversion, for the switching activity of the power figure

`timescale 1ns / 1ps

module activity_tb;
  import chusplit_weights_pkg::*;

  localparam real HALF_PERIOD = 31.25;
  localparam int ELEMENTS = STEPS + SHIFTS;
  localparam real FULL_SCALE = 512.0;

  // Conversions after the settling ones; +conversions=N overrides
  int conversions = 160;
  int settling = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_en = 1'b1;
  logic [5:0] reg_addr = '0;
  logic [1:0] dp = '0;
  logic [1:0] dn = '0;

  wire        track;
  wire        cmp_en;
  wire [18:0] hi_a;
  wire [18:0] lo_a;
  wire [18:0] hi_b;
  wire [18:0] lo_b;
  wire [11:0] dout;
  wire        dout_valid;

  // Instance with every port of the netlist, written by flow/run.sh
  `include "instance.svh"

  always #(HALF_PERIOD) clk = ~clk;

  // Repeatable random numbers
  int unsigned random_state = 32'h2545_f491;

  function automatic real random_unit();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state / 4294967296.0;
  endfunction

  // Input in LSB, held from the sampling instant (track falling): a sine of
  // 0.9 FS with a small random walk on top, so that the code moves far enough
  // between conversions for the LMS to adapt
  real vin = 0.0;
  real walk = 0.0;
  real frequency = 0.1553e6;

  always @(negedge track) begin
    walk = walk + 6.0 * (random_unit() - 0.5);
    if (walk > 20.0 || walk < -20.0)
      walk = 0.0;
    vin = 0.9 * FULL_SCALE * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1.0e-9) + walk;
  end

  // Each half is an ideal DAC on the netlist's own drive outputs, and its
  // comparator decides later the smaller the residue
  function automatic real element_weight(input int e);
    return (e < STEPS ? NOMINAL_STEP[32*e +: 32] : NOMINAL_SHIFT[32*(e - STEPS) +: 32]) / 65536.0;
  endfunction

  function automatic real residue(input int half);
    logic [18:0] hi;
    logic [18:0] lo;
    real value;
    hi = half ? hi_b : hi_a;
    lo = half ? lo_b : lo_a;
    value = vin;
    for (int e = 0; e < ELEMENTS; e++)
      value -= (int'(hi[e] === 1'b1) - int'(lo[e] === 1'b1)) * element_weight(e);
    return value;
  endfunction

  for (genvar h = 0; h < 2; h++) begin : g_comparator
    always begin
      real overdrive;
      real delay;
      @(negedge clk);
      if (cmp_en === 1'b1) begin
        overdrive = residue(h);
        if (overdrive == 0.0)
          delay = HALF_PERIOD;
        else
          delay = 1.5 + 3.0 * $ln(20.0 / (overdrive > 0.0 ? overdrive : -overdrive));
        if (delay < 1.5)
          delay = 1.5;
        if (delay < HALF_PERIOD - 2.0) begin
          #(delay);
          if (overdrive > 0.0)
            dp[h] = 1'b1;
          else
            dn[h] = 1'b1;
        end
      end
    end

    always @(posedge clk) begin
      dp[h] <= 1'b0;
      dn[h] <= 1'b0;
    end
  end

  // Step drive that is hi and lo at once, and codes far from their input.
  // A code comes out in the cycle after track rises, before the next sample.
  int conflicts = 0;
  int misses = 0;
  int valid = 0;
  real code;

  always @(negedge clk)
    for (int h = 0; h < 2; h++)
      if (((h ? hi_b : hi_a) & (h ? lo_b : lo_a)) !== '0)
        conflicts++;

  always @(posedge clk)
    if (dout_valid === 1'b1) begin
      valid++;
      code = $signed(dout) / 4.0;
      if (valid > settling && (code - vin > 4.0 || code - vin < -4.0))
        misses++;
    end

  initial begin
    if ($value$plusargs("conversions=%d", conversions))
      $display("conversions = %0d", conversions);
    // A netlist that never gives its codes stops the run after a set count
    fork
      begin
        repeat (16 * (settling + conversions + 8)) @(posedge clk);
        $display("activity_tb: %0d of %0d codes after %0d cycles", valid, settling + conversions,
                 16 * (settling + conversions + 8));
        $fatal(1, "activity_tb stopped");
      end
    join_none
    $dumpfile("activity.vcd");
    $dumpvars(0, activity_tb.dut);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait (valid == settling + conversions);
    @(negedge clk);
    $display("valid_codes = %0d", valid);
    $display("drive_conflicts = %0d", conflicts);
    $display("code_misses = %0d", misses);
    $finish;
  end

endmodule
