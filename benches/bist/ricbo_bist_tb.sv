`timescale 1ns/1ps
module ricbo_bist_tb;

  localparam real PERIOD_NS = 20.0;
  localparam int  PASS_CYCLES = 48;
  localparam int  UNITS = 5;
  localparam int  SEED = 1729;

  // WEAK CELLS OF EACH UNIT
  // Bit 16*row+column. Unit 0 is clean, unit 1 is weak at 0 and unit 2 at 1 in the same cell,
  // unit 3 has cells in two rows caught by opposite patterns, and unit 4 uses rows 0 and 15.
  localparam logic [255:0] ONE = 256'd1;
  localparam logic [UNITS*256-1:0] WEAK = {
      ONE << (16*0 + 0) | ONE << (16*15 + 15),
      ONE << (16*2 + 9) | ONE << (16*11 + 4),
      ONE << (16*5 + 6),
      ONE << (16*5 + 6),
      256'd0
  };
  localparam logic [UNITS*256-1:0] WEAK_STATE = {
      ONE << (16*0 + 0),
      ONE << (16*2 + 9),
      ONE << (16*5 + 6),
      256'd0,
      256'd0
  };

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start;
  logic        pattern;
  logic        q_override;  // drive q from the tester instead of the macro
  logic [15:0] q_forced;

  integer failures = 0;
  integer unknown_outputs = 0;
  bit     watch_unknowns = 1'b0;
  integer random_state = SEED;

  always #(PERIOD_NS / 2) clk = ~clk;

  // EXPECTED WORDS AND MAPS
  function automatic logic [15:0] word(input int row, input bit inverse);
    logic [15:0] value;
    value = (row % 2 == 0) ? 16'h5555 : 16'hAAAA;
    return inverse ? ~value : value;
  endfunction

  function automatic logic [15:0] caught(input logic [255:0] cells, input logic [255:0] states,
                                         input bit inverse);
    logic [15:0] map;
    logic [15:0] stored;
    map = '0;
    for (int row = 0; row < 16; row++) begin
      stored = word(row, inverse);
      for (int column = 0; column < 16; column++)
        if (cells[16*row+column] && stored[column] == states[16*row+column]) map[row] = 1'b1;
    end
    return map;
  endfunction

  function automatic logic [15:0] expected_map(input logic [255:0] cells, input logic [255:0] states,
                                               input logic [1:0] patterns);
    return (patterns[0] ? caught(cells, states, 1'b0) : 16'd0) | (patterns[1] ? caught(cells, states, 1'b1) : 16'd0);
  endfunction

  // REFERENCE SEQUENCE
  // step is the pass cycle launched on the last falling edge, -1 when idle. ran holds the
  // patterns of the passes completed since reset.
  integer     step;
  logic       reference_done;
  logic       reference_pattern;
  logic [1:0] ran;
  realtime    accepted_at;

  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step = -1;
      reference_done = 1'b0;
      reference_pattern = 1'b0;
      ran = 2'b00;
    end else if (step < 0) begin
      if (start === 1'b1) begin
        step = 0;
        reference_pattern = pattern;
        reference_done = 1'b0;
        accepted_at = $realtime;
      end
    end else if (step == PASS_CYCLES - 1) begin
      step = -1;
      reference_done = 1'b1;
      ran[reference_pattern] = 1'b1;
    end else begin
      step = step + 1;
    end
  end

  function automatic bit expected_write(input int index);
    return index >= 0 && index < 16;
  endfunction

  function automatic bit expected_test(input int index);
    return index >= 16 && (index - 16) % 2 == 0;
  endfunction

  function automatic int expected_row(input int index);
    return index < 16 ? index : (index - 16) / 2;
  endfunction

  // Only the first few failures are printed, because one slip repeats on every cycle.
  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // UNITS
  genvar unit;
  generate
    for (unit = 0; unit < UNITS; unit++) begin : units
      logic [15:0] q;
      logic [15:0] q_model;
      logic [3:0]  a;
      logic        we;
      logic        test;
      logic [15:0] d;
      logic [15:0] fail_map;
      logic        done;
      logic [38:0] outputs;
      integer      writes;
      integer      test_reads;
      integer      reads;

      assign q = q_override ? q_forced : q_model;
      assign outputs = {a, we, test, d, fail_map, done};

      ricbo_bist controller (
          .clk, .rst_n, .start, .pattern, .q, .a, .we, .test, .d, .fail_map, .done
      );

      ricbo_macro_model #(.WEAK(WEAK[256*unit +: 256]), .WEAK_STATE(WEAK_STATE[256*unit +: 256])) macro (
          .CLK(clk), .A(a), .WE(we), .TEST(test), .D(d), .Q(q_model)
      );

      // Unknown outputs after release
      always @(clk) begin
        if (watch_unknowns)
          for (int bit_index = 0; bit_index < 39; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_outputs++;
      end

      // Outputs in reset
      always @(clk) begin
        if (rst_n === 1'b0 && $realtime > 1.0 && outputs !== 39'd0)
          fail($sformatf("unit %0d outputs %h in reset", unit, outputs));
      end

      // Pins at the capture edge
      always @(posedge clk) begin
        if (rst_n === 1'b1) begin
          if (step < 0) begin
            if (we !== 1'b0 || test !== 1'b0)
              fail($sformatf("unit %0d we %b test %b outside a pass", unit, we, test));
          end else begin
            if (we !== expected_write(step) || test !== expected_test(step) || a !== expected_row(step))
              fail($sformatf("unit %0d pass cycle %0d: a %0d we %b test %b, expected a %0d we %b test %b",
                             unit, step, a, we, test, expected_row(step), expected_write(step),
                             expected_test(step)));
            if (expected_write(step) && d !== word(step, reference_pattern))
              fail($sformatf("unit %0d writes %h to row %0d, expected %h", unit, d, step,
                             word(step, reference_pattern)));
          end
          if (test === 1'b1 && we !== 1'b0) fail($sformatf("unit %0d test on a write", unit));
          if (done !== reference_done)
            fail($sformatf("unit %0d done %b, expected %b", unit, done, reference_done));
        end
      end

      // Fail map, exact while idle
      always @(posedge clk) begin
        if (rst_n === 1'b1) begin
          if (step < 0) begin
            if (fail_map !== expected_map(WEAK[256*unit +: 256], WEAK_STATE[256*unit +: 256], ran))
              fail($sformatf("unit %0d fail map %h, expected %h", unit, fail_map,
                             expected_map(WEAK[256*unit +: 256], WEAK_STATE[256*unit +: 256], ran)));
          end else if ((fail_map & ~expected_map(WEAK[256*unit +: 256], WEAK_STATE[256*unit +: 256], ran | 2'b01 << reference_pattern)) !== 16'd0
                       || (expected_map(WEAK[256*unit +: 256], WEAK_STATE[256*unit +: 256], ran) & ~fail_map) !== 16'd0) begin
            fail($sformatf("unit %0d fail map %h during a pass", unit, fail_map));
          end
        end
      end

      // Cycles of each pass
      always @(posedge clk) begin
        if (rst_n !== 1'b1 || step == 0) begin
          writes = 0;
          test_reads = 0;
          reads = 0;
        end
        if (rst_n === 1'b1 && step >= 0) begin
          if (we === 1'b1) writes++;
          else if (test === 1'b1) test_reads++;
          else reads++;
        end
      end

      always @(posedge done) begin
        if ($realtime - accepted_at != PASS_CYCLES * PERIOD_NS)
          fail($sformatf("unit %0d pass took %0.1f cycles", unit, ($realtime - accepted_at) / PERIOD_NS));
        if (writes != 16 || test_reads != 16 || reads != 16)
          fail($sformatf("unit %0d pass had %0d writes, %0d test reads, %0d reads", unit, writes, test_reads,
                         reads));
      end
    end
  endgenerate

  // TESTER
  // Inputs change 2 ns after a rising edge, well away from the falling edge that samples them.
  task automatic next_cycle();
    @(posedge clk);
    #2;
  endtask

  task automatic idle(input int count);
    repeat (count) next_cycle();
  endtask

  // pattern is inverted once start has been taken, so only the value at start counts.
  task automatic pulse_start(input bit value);
    start = 1'b1;
    pattern = value;
    next_cycle();
    start = 1'b0;
    pattern = ~value;
  endtask

  task automatic run_pass(input bit value);
    pulse_start(value);
    wait (step < 0);
    next_cycle();
  endtask

  task automatic randomise_inputs();
    start = $random(random_state);
    pattern = $random(random_state);
    q_forced = $random(random_state);
  endtask

  task automatic unknown_inputs();
    start = 1'bx;
    pattern = 1'bx;
    q_override = 1'b1;
    q_forced = 'x;
  endtask

  task automatic release_reset();
    @(posedge clk);
    #5;
    start = 1'b0;
    pattern = 1'b0;
    q_override = 1'b0;
    rst_n = 1'b1;
    next_cycle();
  endtask

  initial begin
    // Reset with unknown, then random, inputs
    rst_n = 1'bx;
    unknown_inputs();
    #1 rst_n = 1'b0;
    idle(3);
    repeat (6) begin
      randomise_inputs();
      #5 randomise_inputs();
      next_cycle();
    end
    release_reset();
    watch_unknowns = 1'b1;
    idle(3);

    // Both patterns, start ignored while busy
    pulse_start(1'b0);
    idle(5);
    pulse_start(1'b1);
    idle(20);
    start = 1'b1;
    idle(3);
    start = 1'b0;
    wait (step < 0);
    idle(4);
    run_pass(1'b1);
    idle(4);

    // Bits kept over a third pass
    run_pass(1'b0);
    idle(2);

    // Reset in the middle of a pass
    pulse_start(1'b1);
    idle(20);
    @(negedge clk);
    #3;
    rst_n = 1'b0;
    unknown_inputs();
    idle(2);
    release_reset();
    idle(3);
    run_pass(1'b1);
    idle(3);

    // Inverse alone after reset, then both
    run_pass(1'b0);
    idle(3);

    if (units[0].macro.timing_violations + units[1].macro.timing_violations + units[2].macro.timing_violations
        + units[3].macro.timing_violations + units[4].macro.timing_violations != 0)
      fail("pin timing violations at the macro");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("bist testbench finished");
    $finish;
  end

  // A stuck sequence ends the run without the end line.
  initial begin
    #(1000 * PERIOD_NS);
    $display("bist testbench timed out");
    $finish;
  end

endmodule
