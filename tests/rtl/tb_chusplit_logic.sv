// chusplit_logic testbench, for Icarus and Verilator --timing

`timescale 1ns / 1ps

module tb_chusplit_logic;
  import chusplit_weights_pkg::*;

  localparam real HALF_PERIOD = 31.25;
  localparam real LOGIC_CLOCK_DELAY = 5.0;
  localparam logic [15:0] LFSR_SEED = 16'hACE1;
  localparam int ELEMENTS = STEPS + SHIFTS;

  // Record of each step in the running conversion
  localparam int NONE = 0;
  localparam int PLUS = 1;
  localparam int MINUS = 2;
  localparam int FALLBACK = 3;

  // Comparator modes of one slot
  localparam int NATURAL = 0;
  localparam int FORCED = 1;
  localparam int NEVER = 2;
  localparam int BOTH = 3;

  // Tables
  function automatic int step_weight(input int k);
    return NOMINAL_STEP[32*k +: 32];
  endfunction

  function automatic int shift_weight(input int i);
    return NOMINAL_SHIFT[32*i +: 32];
  endfunction

  function automatic int order(input int half, input int i);
    return half ? ORDER_B[32*i +: 32] : ORDER_A[32*i +: 32];
  endfunction

  function automatic real element_weight(input int e);
    return (e < STEPS ? step_weight(e) : shift_weight(e - STEPS)) / 65536.0;
  endfunction

  // Repeatable random numbers, the same in every simulator
  int unsigned random_state = 32'h1234_5678;

  function automatic int unsigned random_word();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic real random_real(input real low, input real high);
    return low + (high - low) * (random_word() / 4294967296.0);
  endfunction

  // Event times fall on distinct picosecond classes, so that no sample, edge,
  // decision or comparator reset ever shares a time step: logic edges end in
  // 0 ps (mod 10), decisions in 5, resets in 3 and samples in 7.
  function automatic real decision_time(input real delay);
    return ($floor(delay * 100.0) + 0.5) / 100.0;
  endfunction

  // DUT
  logic clk = 1'b0;
  logic clk_master = 1'b0;
  logic clk_compare = 1'b0;
  logic rst_n;
  logic cal_en = 1'b0;
  logic [1:0] dp = '0;
  logic [1:0] dn = '0;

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

  chusplit_logic dut (
    .clk, .rst_n, .cal_en,
    .dp_a (dp[0]), .dn_a (dn[0]), .dp_b (dp[1]), .dn_b (dn[1]),
    .track, .cmp_en, .hi_a, .lo_a, .hi_b, .lo_b,
    .dout, .dout_ovr, .dout_valid, .code_a, .code_b
  );

  function automatic logic [18:0] hi_of(input int half);
    return half ? hi_b : hi_a;
  endfunction

  function automatic logic [18:0] lo_of(input int half);
    return half ? lo_b : lo_a;
  endfunction

  // Clocks. The comparator's clock is the logic clock moved by compare_skew, so
  // either its reset or the logic's pointer advance can come first.
  real compare_skew = 0.0;
  real reset_delay = 0.203;

  always #(HALF_PERIOD) clk_master = ~clk_master;
  always @(clk_master) clk <= #(LOGIC_CLOCK_DELAY) clk_master;
  always @(clk_master) clk_compare <= #(LOGIC_CLOCK_DELAY + compare_skew) clk_master;

  // Failures, +stop_after=N ends the run at the Nth
  int failures = 0;
  int stop_after = 0;

  initial
    if (!$value$plusargs("stop_after=%d", stop_after))
      stop_after = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 30)
      $display("FAIL at %0.3f ns: %s", $realtime, message);
    if (stop_after > 0 && failures >= stop_after) begin
      $display("failures = %0d", failures);
      $fatal(1, "chusplit_logic testbench stopped");
    end
  endtask

  // Test setup of the running conversion
  real vin [0:1];
  int  mode [0:2*STEPS-1];
  int  forced_value [0:2*STEPS-1];
  real forced_delay [0:2*STEPS-1];
  real second_delay [0:2*STEPS-1];
  real late_extra = 0.0;
  bit  natural_run = 1'b1;

  task automatic set_natural(input real vin_a, input real vin_b);
    vin[0] = vin_a;
    vin[1] = vin_b;
    for (int j = 0; j < 2 * STEPS; j++)
      mode[j] = NATURAL;
    natural_run = 1'b1;
  endtask

  // Frame model
  int  cycle = 0;
  int  release_edges = 0;
  bit  running = 1'b0;
  logic [15:0] lfsr = LFSR_SEED;
  int  record [0:2*STEPS-1];
  real record_delay [0:2*STEPS-1];
  event frame_ended;
  event clear_records;

  function automatic bit shift_bit(input int i);
    return lfsr[3*i];
  endfunction

  // Conversion waiting for its codes
  bit  pending = 1'b0;
  int  pending_decision [0:2*STEPS-1];
  bit  pending_shift [0:SHIFTS-1];
  real pending_vin [0:1];
  bit  pending_natural;

  // Expected code outputs
  logic [15:0] expected_code_a = '0;
  logic [15:0] expected_code_b = '0;
  logic [11:0] expected_dout = '0;
  logic        expected_ovr = 1'b0;
  logic        expected_valid = 1'b0;

  // Coverage
  int covered_late_flip [0:4*STEPS-1];
  int covered_fallback [0:2*STEPS-1];
  int covered_both [0:1];
  int covered_reset_first = 0;
  int covered_pointer_first = 0;
  int covered_ovr_high = 0;
  int covered_ovr_low = 0;
  int covered_near_limit = 0;
  int covered_shift [0:63];
  int shift_changes = 0;
  int shift_repeats = 0;
  int last_shift = -1;
  int conversions = 0;
  int natural_checked = 0;

  // Reference code of one half, in LSB times 2**16
  function automatic longint half_sum(input int half);
    longint sum = 0;
    for (int k = 0; k < STEPS; k++)
      sum += pending_decision[half*STEPS + k] == MINUS ? -step_weight(k) : step_weight(k);
    for (int i = 0; i < SHIFTS; i++)
      sum += (pending_shift[i] ^ half[0]) ? shift_weight(i) : -shift_weight(i);
    return sum;
  endfunction

  task automatic form_codes();
    longint x_a;
    longint x_b;
    real    average;
    x_a = half_sum(0);
    x_b = half_sum(1);
    expected_code_a = 16'($rtoi($floor(x_a / 4096.0 + 0.5)));
    expected_code_b = 16'($rtoi($floor(x_b / 4096.0 + 0.5)));
    average = $floor((x_a + x_b) / 32768.0 + 0.5);
    expected_ovr = average > 2047.0 || average < -2048.0;
    if (average > 2047.0)
      expected_dout = 12'h7ff;
    else if (average < -2048.0)
      expected_dout = 12'h800;
    else
      expected_dout = 12'($rtoi(average));
    if (average > 2047.0)
      covered_ovr_high++;
    if (average < -2048.0)
      covered_ovr_low++;
    if (!expected_ovr && (average > 2020.0 || average < -2020.0))
      covered_near_limit++;

    // Closed loop: a natural conversion lands on its input
    if (pending_natural && pending_vin[0] < 540.0 && pending_vin[0] > -540.0) begin
      natural_checked++;
      if ((x_a / 65536.0 - pending_vin[0]) > 1.0 || (x_a / 65536.0 - pending_vin[0]) < -1.0)
        fail($sformatf("half A converts %0.2f LSB to %0.2f", pending_vin[0], x_a / 65536.0));
      if ((x_b / 65536.0 - pending_vin[1]) > 1.0 || (x_b / 65536.0 - pending_vin[1]) < -1.0)
        fail($sformatf("half B converts %0.2f LSB to %0.2f", pending_vin[1], x_b / 65536.0));
    end
  endtask

  task automatic end_conversion();
    int shift_code;
    for (int j = 0; j < 2 * STEPS; j++)
      pending_decision[j] = record[j];
    shift_code = 0;
    for (int i = 0; i < SHIFTS; i++) begin
      pending_shift[i] = shift_bit(i);
      shift_code |= int'(shift_bit(i)) << i;
    end
    pending_vin[0] = vin[0];
    pending_vin[1] = vin[1];
    pending_natural = natural_run;
    pending = 1'b1;
    conversions++;

    covered_shift[shift_code]++;
    if (last_shift >= 0) begin
      if (shift_code != last_shift)
        shift_changes++;
      else
        shift_repeats++;
    end
    last_shift = shift_code;

    // Adjacent slots deciding opposite ways, the later one late
    for (int half = 0; half < 2; half++)
      for (int i = 1; i < STEPS; i++) begin
        int current;
        int previous;
        current = record[half*STEPS + order(half, i)];
        previous = record[half*STEPS + order(half, i - 1)];
        if ((current == PLUS || current == MINUS) && (previous == PLUS || previous == MINUS) && current != previous
            && record_delay[half*STEPS + order(half, i)] > 20.0)
          covered_late_flip[(half*STEPS + i)*2 + (current == PLUS)]++;
      end
  endtask

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      release_edges = 0;
      running = 1'b0;
      cycle = 0;
      lfsr = LFSR_SEED;
      pending = 1'b0;
      expected_code_a = '0;
      expected_code_b = '0;
      expected_dout = '0;
      expected_ovr = 1'b0;
      expected_valid = 1'b0;
      last_shift = -1;
      -> clear_records;
      form_expected();
    end else if (!running) begin
      // Release is synchronous, two edges after rst_n rises
      release_edges++;
      if (release_edges == 2)
        running = 1'b1;
      form_expected();
    end else begin
      // Unresolved steps take their default at the end of the slot
      if (cycle >= 3 && cycle <= 14)
        for (int half = 0; half < 2; half++) begin
          int j;
          j = half*STEPS + order(half, cycle - 3);
          if (record[j] == NONE) begin
            record[j] = FALLBACK;
            covered_fallback[half*STEPS + cycle - 3]++;
          end
        end

      expected_valid = 1'b0;
      if (cycle == 0 && pending) begin
        form_codes();
        expected_valid = 1'b1;
        pending = 1'b0;
      end

      if (cycle == 0)
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

      if (cycle == 15) begin
        for (int half = 0; half < 2; half++)
          if (record[half*STEPS + order(half, STEPS - 1)] == NONE)
            covered_fallback[half*STEPS + STEPS - 1]++;
        end_conversion();
        -> clear_records;
        -> frame_ended;
      end

      cycle = (cycle + 1) % 16;
      form_expected();
    end

  // Records stay 1 ns past the edge that clears the latches, so the change
  // check never sees a latch that has not yet cleared in the same time step
  always @(clear_records) begin
    #1.0;
    for (int j = 0; j < 2 * STEPS; j++) begin
      record[j] = NONE;
      record_delay[j] = 0.0;
    end
    form_expected();
  end

  // Comparators. Each half is an ideal DAC driven by the DUT's own hi and lo, and
  // its comparator decides later the smaller the residue, unless a test phase
  // forces the decision, its delay, or no decision at all.
  function automatic real residue(input int half);
    real value;
    logic [18:0] hi;
    logic [18:0] lo;
    hi = hi_of(half);
    lo = lo_of(half);
    value = vin[half];
    for (int e = 0; e < ELEMENTS; e++)
      value -= (real'(hi[e]) - real'(lo[e])) * element_weight(e);
    return value;
  endfunction

  function automatic bit logic_open(input int slot);
    return running && rst_n && !clk && cycle - 3 == slot;
  endfunction

  task automatic raise(input int half, input int slot, input bit positive, input real delay);
    int j;
    j = half*STEPS + order(half, slot);
    if (logic_open(slot) && record[j] == NONE) begin
      record[j] = positive ? PLUS : MINUS;
      record_delay[j] = delay;
      form_expected();
    end
    if (positive)
      dp[half] = 1'b1;
    else
      dn[half] = 1'b1;
  endtask

  for (genvar h = 0; h < 2; h++) begin : g_comparator
    always begin
      @(negedge clk_compare);
      if (cmp_en && running) begin : evaluate
        int  slot;
        int  j;
        real overdrive;
        real delay;
        bit  positive;
        slot = cycle - 3;
        j = h*STEPS + slot;
        if (slot < 0 || slot >= STEPS)
          fail($sformatf("comparator enabled in cycle %0d", cycle));
        else begin
          overdrive = residue(h);
          positive = overdrive > 0.0;
          if (mode[j] == NATURAL) begin
            if (overdrive == 0.0)
              delay = 1.0e9;
            else if (overdrive > 20.0 || overdrive < -20.0)
              delay = 1.5;
            else
              delay = 1.5 + 3.0 * $ln(20.0 / (positive ? overdrive : -overdrive)) + late_extra;
          end else if (mode[j] == NEVER) begin
            delay = 1.0e9;
          end else begin
            delay = forced_delay[j];
            positive = forced_value[j] > 0;
          end

          if (delay < HALF_PERIOD - 0.1) begin
            delay = decision_time(delay);
            #(delay);
            // A skew change can cut one comparator phase short
            if (!clk_compare)
              raise(h, slot, positive, delay);
            if (mode[j] == BOTH) begin
              #(decision_time(second_delay[j]) - delay);
              raise(h, slot, !positive, second_delay[j]);
              covered_both[positive]++;
            end
          end
        end
      end
    end

    // Reset on the rising edge, with a decision still held when the logic edge comes
    always @(posedge clk_compare) begin
      if (dp[h] || dn[h]) begin
        if (compare_skew + reset_delay < 0.0)
          covered_reset_first++;
        else
          covered_pointer_first++;
      end
      #(reset_delay);
      dp[h] = 1'b0;
      dn[h] = 1'b0;
    end

    // The latch must never open on an output that is already high
    always @(negedge clk)
      if (dp[h] || dn[h])
        fail("comparator output high at the falling logic edge, testbench timing broken");
  end

  // Change check: no step shows a decision it has not made
  task automatic check_allowed();
    for (int half = 0; half < 2; half++) begin
      logic [18:0] hi;
      logic [18:0] lo;
      hi = hi_of(half);
      lo = lo_of(half);
      for (int k = 0; k < STEPS; k++) begin
        int r;
        r = record[half*STEPS + k];
        if (hi[k] === 1'b1 && !(r == PLUS || r == FALLBACK))
          fail($sformatf("half %s step %0d goes high without its own decision", half ? "B" : "A", k));
        if (lo[k] === 1'b1 && r != MINUS)
          fail($sformatf("half %s step %0d goes low without its own decision", half ? "B" : "A", k));
      end
    end
  endtask

  always @(hi_a or lo_a or hi_b or lo_b)
    check_allowed();

  // Element states the model expects, formed whenever the model changes
  logic        expected_track = 1'b1;
  logic [37:0] expected_a = '0;
  logic [37:0] expected_b = '0;

  task automatic form_expected();
    logic [37:0] state [0:1];
    expected_track = !(running && cycle >= 3);
    for (int half = 0; half < 2; half++) begin
      state[half] = '0;
      if (!expected_track) begin
        for (int k = 0; k < STEPS; k++) begin
          state[half][k] = record[half*STEPS + k] == PLUS || record[half*STEPS + k] == FALLBACK;
          state[half][ELEMENTS + k] = record[half*STEPS + k] == MINUS;
        end
        for (int i = 0; i < SHIFTS; i++) begin
          state[half][STEPS + i] = shift_bit(i) ^ half[0];
          state[half][ELEMENTS + STEPS + i] = !(shift_bit(i) ^ half[0]);
        end
      end
    end
    expected_a = state[0];
    expected_b = state[1];
  endtask

  // Sampled check of every output
  task automatic check_outputs();
    // Reduction rather than $isunknown, which gave false hits under Icarus 13 here
    if ((^{track, cmp_en, hi_a, lo_a, hi_b, lo_b, dout, dout_ovr, dout_valid, code_a, code_b}) === 1'bx)
      fail("unknown output");
    if (track !== expected_track)
      fail($sformatf("track %b, expected %b in cycle %0d", track, expected_track, cycle));
    if (cmp_en !== !expected_track)
      fail($sformatf("cmp_en %b, expected %b in cycle %0d", cmp_en, !expected_track, cycle));
    if ({lo_a, hi_a} !== expected_a)
      fail($sformatf("half A in cycle %0d: hi %b lo %b, expected hi %b lo %b",
                     cycle, hi_a, lo_a, expected_a[18:0], expected_a[37:19]));
    if ({lo_b, hi_b} !== expected_b)
      fail($sformatf("half B in cycle %0d: hi %b lo %b, expected hi %b lo %b",
                     cycle, hi_b, lo_b, expected_b[18:0], expected_b[37:19]));

    if (dout_valid !== expected_valid)
      fail($sformatf("dout_valid %b, expected %b in cycle %0d", dout_valid, expected_valid, cycle));
    if (code_a !== expected_code_a || code_b !== expected_code_b)
      fail($sformatf("codes %0d %0d, expected %0d %0d (sixteenths of LSB)",
                     $signed(code_a), $signed(code_b), $signed(expected_code_a), $signed(expected_code_b)));
    if (dout !== expected_dout || dout_ovr !== expected_ovr)
      fail($sformatf("dout %0d ovr %b, expected %0d ovr %b (quarters of LSB)",
                     $signed(dout), dout_ovr, $signed(expected_dout), expected_ovr));
  endtask

  initial begin
    #0.137;
    forever begin
      check_outputs();
      #0.5;
    end
  end

  // Test phases
  task automatic convert();
    @(frame_ended);
  endtask

  task automatic wait_running();
    while (!running)
      @(posedge clk);
  endtask

  task automatic natural_phase(input int count, input real low, input real high);
    for (int n = 0; n < count; n++) begin
      real level;
      level = random_real(low, high);
      set_natural(level, level + random_real(-3.0, 3.0));
      convert();
    end
  endtask

  // Random decisions at random times, both orders of reset and pointer
  task automatic race_phase(input real skew, input real reset, input int count);
    compare_skew = skew;
    reset_delay = reset;
    // Let the new skew reach both clocks before the next conversion
    natural_run = 1'b0;
    convert();
    for (int n = 0; n < count; n++) begin
      set_natural(0.0, 0.0);
      natural_run = 1'b0;
      for (int j = 0; j < 2 * STEPS; j++) begin
        mode[j] = FORCED;
        forced_value[j] = random_word() % 2;
        forced_delay[j] = random_real(1.5, HALF_PERIOD - 0.2);
      end
      convert();
    end
    compare_skew = 0.0;
    reset_delay = 0.203;
    convert();
  endtask

  initial begin
    int holes;

    for (int j = 0; j < 4 * STEPS; j++) covered_late_flip[j] = 0;
    for (int j = 0; j < 2 * STEPS; j++) covered_fallback[j] = 0;
    for (int j = 0; j < 64; j++) covered_shift[j] = 0;
    covered_both[0] = 0;
    covered_both[1] = 0;
    set_natural(0.0, 0.0);

    // The LFSR model must be maximal, or the shift check proves little
    begin
      logic [15:0] state;
      int period;
      state = LFSR_SEED;
      period = 0;
      do begin
        state = {state[14:0], state[15] ^ state[13] ^ state[12] ^ state[10]};
        period++;
      end while (state != LFSR_SEED && period < 70000);
      if (period != 65535)
        fail($sformatf("LFSR period %0d", period));
    end

    // Reset, asserted before the first sample and released between edges.
    // It starts high so that assertion is an edge in a two-state simulator too.
    rst_n = 1'b1;
    #0.05;
    rst_n = 1'b0;
    #200.25;
    rst_n = 1'b1;
    wait_running();

    // Ordinary conversions over the range
    natural_phase(120, -560.0, 560.0);

    // Late comparator, adjacent slots deciding opposite ways
    for (int n = 0; n < 8; n++) begin
      set_natural(0.0, 0.0);
      natural_run = 1'b0;
      for (int half = 0; half < 2; half++)
        for (int i = 0; i < STEPS; i++) begin
          mode[half*STEPS + i] = FORCED;
          forced_value[half*STEPS + i] = (i + n + half) % 2;
          forced_delay[half*STEPS + i] = 22.0 + 1.0 * (n % 8);
        end
      convert();
    end
    late_extra = 18.0;
    natural_phase(20, -540.0, 540.0);
    late_extra = 0.0;

    // Comparator reset first, pointer first, and both in one time step
    race_phase(-1.0, 0.203, 20);
    race_phase(3.0, 0.503, 20);
    race_phase(0.0, 0.003, 20);

    // Unresolved steps
    for (int n = 0; n < 30; n++) begin
      set_natural(random_real(-500.0, 500.0), random_real(-500.0, 500.0));
      for (int j = 0; j < 2 * STEPS; j++)
        if (random_word() % 4 == 0 || (n % 5 == 0 && j % STEPS == STEPS - 1))
          mode[j] = NEVER;
      natural_run = 1'b0;
      convert();
    end
    set_natural(0.0, 0.0);
    for (int j = 0; j < 2 * STEPS; j++)
      mode[j] = NEVER;
    natural_run = 1'b0;
    convert();

    // Both comparator outputs rising, the first must win
    for (int n = 0; n < 6; n++) begin
      set_natural(0.0, 0.0);
      natural_run = 1'b0;
      for (int j = 0; j < 2 * STEPS; j++) begin
        mode[j] = BOTH;
        forced_value[j] = (j + n) % 2;
        forced_delay[j] = random_real(1.5, 15.0);
        second_delay[j] = forced_delay[j] + random_real(0.5, 10.0);
      end
      convert();
    end

    // Both ends of dout
    set_natural(650.0, 650.0);
    convert();
    set_natural(-650.0, -650.0);
    convert();
    natural_phase(25, 500.0, 530.0);
    natural_phase(25, -530.0, -500.0);

    // Reset in the middle of a conversion
    set_natural(123.4, 120.0);
    while (cycle != 8)
      @(posedge clk);
    #10.0;
    rst_n = 1'b0;
    #100.0;
    rst_n = 1'b1;
    wait_running();
    natural_phase(30, -560.0, 560.0);

    // Coverage
    holes = 0;
    for (int half = 0; half < 2; half++)
      for (int i = 1; i < STEPS; i++)
        for (int sign = 0; sign < 2; sign++)
          if (covered_late_flip[(half*STEPS + i)*2 + sign] == 0) begin
            holes++;
            $display("HOLE late opposite decision, half %0d slot %0d sign %0d", half, i, sign);
          end
    for (int j = 0; j < 2 * STEPS; j++)
      if (covered_fallback[j] == 0) begin
        holes++;
        $display("HOLE default, half %0d slot %0d", j / STEPS, j % STEPS);
      end
    if (covered_reset_first < 50 || covered_pointer_first < 50) begin
      holes++;
      $display("HOLE race, reset first %0d, pointer first %0d", covered_reset_first, covered_pointer_first);
    end
    if (covered_both[0] == 0 || covered_both[1] == 0) begin
      holes++;
      $display("HOLE both outputs");
    end
    if (covered_ovr_high == 0 || covered_ovr_low == 0 || covered_near_limit == 0) begin
      holes++;
      $display("HOLE dout limits, high %0d, low %0d, near %0d", covered_ovr_high, covered_ovr_low, covered_near_limit);
    end
    begin
      int levels;
      levels = 0;
      for (int j = 0; j < 64; j++)
        levels += covered_shift[j] > 0;
      if (levels < 48 || shift_repeats * 20 > shift_changes) begin
        holes++;
        $display("HOLE shift, %0d levels, %0d changes, %0d repeats", levels, shift_changes, shift_repeats);
      end
    end
    if (natural_checked < 150) begin
      holes++;
      $display("HOLE closed loop, %0d conversions", natural_checked);
    end
    if (holes > 0)
      fail($sformatf("%0d coverage holes", holes));

    begin
      int late_flips;
      int fallbacks;
      late_flips = 0;
      fallbacks = 0;
      for (int j = 0; j < 4 * STEPS; j++)
        late_flips += covered_late_flip[j];
      for (int j = 0; j < 2 * STEPS; j++)
        fallbacks += covered_fallback[j];
      $display("late_opposite_decisions = %0d", late_flips);
      $display("defaults = %0d", fallbacks);
      $display("reset_first = %0d", covered_reset_first);
      $display("pointer_first = %0d", covered_pointer_first);
      $display("both_outputs = %0d", covered_both[0] + covered_both[1]);
      $display("ovr_high = %0d", covered_ovr_high);
      $display("ovr_low = %0d", covered_ovr_low);
      $display("near_limit_in_range = %0d", covered_near_limit);
      $display("closed_loop_checked = %0d", natural_checked);
      $display("shift_changes = %0d", shift_changes);
      $display("shift_repeats = %0d", shift_repeats);
    end
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "chusplit_logic testbench failed");
    $finish;
  end

  initial begin
    #2.0e6;
    $fatal(1, "testbench timeout");
  end

endmodule
