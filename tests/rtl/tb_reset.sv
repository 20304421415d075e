// chusplit_logic reset test, for Icarus: counts output bits that are ever X or Z
// once the reset has been released and synchronised

`timescale 1ns / 1ps

module tb_reset;
  import chusplit_weights_pkg::*;

  localparam real HALF_PERIOD = 31.25;
  localparam int OUTPUT_BITS = 124;
  localparam int ADDRESSES = 64;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b0;
  logic       dp_a = 1'b0;
  logic       dn_a = 1'b0;
  logic       dp_b = 1'b0;
  logic       dn_b = 1'b0;
  logic [5:0] reg_addr = '0;

  logic        track;
  logic        cmp_en;
  logic [18:0] hi_a;
  logic [18:0] lo_a;
  logic [18:0] hi_b;
  logic [18:0] lo_b;
  logic [11:0] dout;
  logic        dout_ovr;
  logic        dout_valid;
  logic [15:0] code_a;
  logic [15:0] code_b;
  logic [31:0] reg_data;

  chusplit_logic dut (
    .clk, .rst_n, .cal_en, .dp_a, .dn_a, .dp_b, .dn_b,
    .track, .cmp_en, .hi_a, .lo_a, .hi_b, .lo_b,
    .dout, .dout_ovr, .dout_valid, .code_a, .code_b,
    .reg_addr, .reg_data
  );

  always #(HALF_PERIOD) clk = ~clk;

  // Repeatable random numbers
  int unsigned random_state = 32'h2468_ace1;

  function automatic int unsigned random_word();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  // Comparators on ideal DACs with the nominal weights. Each decides 3 ns after
  // a falling edge in the decision phase, now and then not at all in the last
  // three slots, whose default moves the code by 3 LSB at most, and both
  // outputs fall just after the rising edge.
  real vin = 0.0;
  int  slot = 0;

  function automatic real residue(input real level, input logic [18:0] hi, input logic [18:0] lo);
    real value;
    value = level;
    for (int e = 0; e < STEPS + SHIFTS; e++)
      value -= (real'(hi[e]) - real'(lo[e]))
               * (e < STEPS ? NOMINAL_STEP[32*e +: 32] : NOMINAL_SHIFT[32*(e - STEPS) +: 32]) / 65536.0;
    return value;
  endfunction

  always @(negedge clk)
    if (cmp_en !== 1'b1)
      slot = 0;
    else begin : decide
      int unsigned word;
      bit positive_a;
      bit positive_b;
      word = random_word();
      positive_a = residue(vin, hi_a, lo_a) > 0.0;
      positive_b = residue(vin + 1.5, hi_b, lo_b) > 0.0;
      slot++;
      #3.0;
      if (slot < STEPS - 2 || word % 4 != 0) begin
        dp_a = positive_a;
        dn_a = !positive_a;
      end
      if (slot < STEPS - 2 || word % 3 != 0) begin
        dp_b = positive_b;
        dn_b = !positive_b;
      end
    end

  always @(posedge clk) begin
    #0.3;
    dp_a = 1'b0;
    dn_a = 1'b0;
    dp_b = 1'b0;
    dn_b = 1'b0;
  end

  // Checks every 5 ns once the reset is synchronised, of the outputs, and every
  // 20 ns of reg_data at every address
  bit checking = 1'b0;
  int checks = 0;
  bit unknown_output [0:OUTPUT_BITS-1];
  bit unknown_register [0:ADDRESSES*32-1];

  task automatic check();
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {track, cmp_en, hi_a, lo_a, hi_b, lo_b, dout, dout_ovr, dout_valid, code_a, code_b};
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_output[i] = 1'b1;
    if (checks % 4 == 0)
      for (int address = 0; address < ADDRESSES; address++) begin
        reg_addr = 6'(address);
        #0.001;
        for (int b = 0; b < 32; b++)
          if (reg_data[b] !== 1'b0 && reg_data[b] !== 1'b1)
            unknown_register[address*32 + b] = 1'b1;
      end
    checks++;
  endtask

  initial begin
    #2.1;
    forever begin
      if (checking)
        fork
          check();
        join_none
      #5.0;
    end
  end

  task automatic release_reset();
    rst_n = 1'b1;
    // Synchronised at the second rising edge
    repeat (2)
      @(posedge clk);
    #1.0;
    checking = 1'b1;
  endtask

  // One conversion of level, set in track of the frame that is running, and
  // back one cycle after its codes
  task automatic convert_at(input real level);
    vin = level;
    @(posedge dout_valid);
    #1.0;
  endtask

  initial begin
    int unknown;
    for (int i = 0; i < OUTPUT_BITS; i++)
      unknown_output[i] = 1'b0;
    for (int i = 0; i < ADDRESSES * 32; i++)
      unknown_register[i] = 1'b0;

    // Asserted between edges, so that it is an edge for the flops too
    #1.0;
    rst_n = 1'b0;
    #300.0;
    release_reset();
    convert_at(-100.0);
    convert_at(200.0);

    // The first conversion with cal_en high lies in the segment of code 0,
    // where a history entry without its reset would match
    cal_en = 1'b1;
    convert_at(30.0);
    convert_at(-250.0);
    convert_at(420.0);
    convert_at(-35.0);
    convert_at(610.0);
    convert_at(150.0);
    convert_at(-470.0);
    convert_at(-610.0);
    cal_en = 1'b0;
    convert_at(320.0);
    convert_at(-140.0);
    cal_en = 1'b1;
    convert_at(75.0);

    // Again in the middle of a conversion, with calibration on
    vin = -380.0;
    #400.0;
    rst_n = 1'b0;
    #100.0;
    release_reset();
    convert_at(-380.0);
    convert_at(260.0);
    convert_at(-20.0);
    convert_at(500.0);

    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown_output[i]) begin
        unknown++;
        $display("unknown output bit %0d", i);
      end
    for (int i = 0; i < ADDRESSES * 32; i++)
      if (unknown_register[i]) begin
        unknown++;
        if (unknown <= 40)
          $display("unknown reg_data bit %0d at address %0d", i % 32, i / 32);
      end
    $display("checks = %0d", checks);
    if (checks < 3000)
      $fatal(1, "reset test: too few checks");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  // A stalled frame never raises dout_valid
  initial begin
    #40000.0;
    $fatal(1, "reset test: time-out");
  end

endmodule
