`timescale 1ns/1ps

// Sequencer testbench around the receiver model

module sequencer_tb #(
  parameter int DIES = 7,
  parameter int RUNS = 6
);

  localparam real PERIOD = 20.0;
  localparam logic [7:0] GOOD = 8'b11111000;
  localparam int STEP_CYCLES = 8 * 32;
  localparam int RUN_CYCLES = 280;
  localparam int REST_CYCLES = 30;
  localparam int PRINT_LIMIT = 30;

  logic tclk = 1'b0;
  logic clock_on = 1'b0;
  logic test_en;

  logic [DIES-1:0] test;
  logic [DIES-1:0][2:0] code;
  logic [DIES-1:0] tdo;
  logic [DIES-1:0] agc_act;

  // Frame decoder of each die, received is -1 until the start bit
  logic listening = 1'b0;
  int received [DIES];
  logic [7:0] word [DIES];
  realtime frame_end [DIES];

  // Cycle checker of the good die
  logic checking = 1'b0;
  int edges;
  int first;

  int failures = 0;

  function automatic string die_name(int d);
    case (d)
      0: return "good";
      1: return "unit 1 stuck on";
      2: return "unit 2 stuck on";
      3: return "unit 4 stuck on";
      4: return "unit 1 stuck off";
      5: return "unit 2 stuck off";
      default: return "unit 4 stuck off";
    endcase
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= PRINT_LIMIT) $display("  FAIL at %0.2f ns: %s", $realtime, message);
    if (failures == PRINT_LIMIT) $display("  (further failures are counted only)");
  endtask

  always #(PERIOD / 2) if (clock_on) tclk = ~tclk;

  // One sequencer and one model for each die
  for (genvar d = 0; d < DIES; d++) begin : die
    localparam bit [2:0] STUCK_ON = (d >= 1 && d <= 3) ? 3'(1 << (d - 1)) : 3'b000;
    localparam bit [2:0] STUCK_OFF = (d >= 4) ? 3'(1 << (d - 4)) : 3'b000;
    real outp, outn, vagc;

    gulrx_sequencer sequencer (
      .tclk(tclk),
      .test_en(test_en),
      .agc_act(agc_act[d]),
      .test(test[d]),
      .code(code[d]),
      .tdo(tdo[d])
    );

    gulrx_model #(.STUCK_ON(STUCK_ON), .STUCK_OFF(STUCK_OFF)) model (
      .iph(0.0),
      .tclk(tclk),
      .test(test[d]),
      .code(code[d]),
      .outp(outp),
      .outn(outn),
      .vagc(vagc),
      .agc_act(agc_act[d])
    );

    // Read TDO at the tester strobe on the rising edge
    always @(posedge tclk)
      if (listening) begin
        if (tdo[d] !== 1'b0 && tdo[d] !== 1'b1)
          fail($sformatf("%s: TDO unknown", die_name(d)));
        if (received[d] < 0) begin
          if (tdo[d] === 1'b1) begin
            received[d] = 0;
            if (test[d] !== 1'b0) fail($sformatf("%s: start bit while the codes still step", die_name(d)));
          end
        end else if (received[d] < 8) begin
          word[d][received[d]] = tdo[d];
          received[d]++;
          frame_end[d] = $realtime;
        end else if (tdo[d] !== 1'b0) begin
          fail($sformatf("%s: TDO high after the frame", die_name(d)));
        end
      end

    // TDO must change on the falling edge only
    always @(tdo[d])
      if (test_en && tclk !== 1'b0) fail($sformatf("%s: TDO changed while TCLK is high", die_name(d)));
  end

  // Count rising edges from TEST_EN
  always @(posedge tclk) if (checking) edges++;

  // Check the good die's test line and code in the middle of each cycle
  always @(negedge tclk)
    if (checking) begin
      int k;
      logic [2:0] expected;
      if (^{test[0], code[0], tdo[0]} === 1'bx) fail("unknown output");
      if (first < 0) begin
        if (test[0] === 1'b1) begin
          first = edges;
          if (edges < 3 || edges > 4)
            fail($sformatf("test line rose %0d rising edges after TEST_EN, 3 or 4 expected", edges));
        end else if (code[0] !== 3'd0) begin
          fail("code driven before the test line");
        end
      end
      if (first >= 0) begin
        k = edges - first;
        expected = (k < STEP_CYCLES && k % 2 == 0) ? 3'(k / 32) : 3'd0;
        if (test[0] !== (k < STEP_CYCLES))
          fail($sformatf("test line %b in cycle %0d", test[0], k));
        if (code[0] !== expected)
          fail($sformatf("code %0d in cycle %0d, %0d expected", code[0], k, expected));
      end
    end

  // Check that every output of every die is low
  task automatic expect_low(string when);
    for (int d = 0; d < DIES; d++)
      if (test[d] !== 1'b0 || code[d] !== 3'd0 || tdo[d] !== 1'b0)
        fail($sformatf("%s: %s, test %b code %b tdo %b", die_name(d), when, test[d], code[d], tdo[d]));
  endtask

  // Raise TEST_EN at an offset from a rising edge
  task automatic raise(real offset);
    @(posedge tclk);
    #(offset);
    for (int d = 0; d < DIES; d++) received[d] = -1;
    edges = 0;
    first = -1;
    listening = 1'b1;
    checking = 1'b1;
    test_en = 1'b1;
  endtask

  // Drop TEST_EN and let the models settle in mission mode
  task automatic rest();
    test_en = 1'b0;
    #0.01 expect_low("outputs after TEST_EN fell");
    listening = 1'b0;
    checking = 1'b0;
    repeat (REST_CYCLES) @(posedge tclk);
  endtask

  // Run a whole sequence and judge each die's signature
  task automatic run(real offset, string phase);
    realtime start;
    $display("TEST_EN rises %s", phase);
    raise(offset);
    start = $realtime;
    repeat (RUN_CYCLES) @(posedge tclk);
    if (first < 0) fail("test line never rose");
    if (received[0] == 8) $display("  last signature bit read %0.2f us after TEST_EN rose", (frame_end[0] - start) / 1000.0);
    for (int d = 0; d < DIES; d++) begin
      if (received[d] < 8) begin
        fail($sformatf("%s: no whole frame on TDO in %0d cycles", die_name(d), RUN_CYCLES));
      end else begin
        $display("  %-17s signature 0b%08b", die_name(d), word[d]);
        if (d == 0 && word[d] !== GOOD) fail($sformatf("good die reads 0b%08b", word[d]));
        if (d != 0 && word[d] === GOOD) fail($sformatf("%s reads as a good die", die_name(d)));
      end
    end
    rest();
  endtask

  initial begin
    // Take TEST_EN from unknown to low, the edge that resets the RTL registers
    $display("Power-up with TCLK stopped");
    #1 test_en = 1'b0;
    #50 expect_low("power-up, TEST_EN low");
    test_en = 1'b1;
    #100 expect_low("TCLK stopped, TEST_EN high");
    test_en = 1'b0;
    #50 clock_on = 1'b1;
    repeat (REST_CYCLES) @(posedge tclk);

    // Raise TEST_EN close to each edge
    for (int i = 0; i < RUNS && i < 4; i++)
      case (i)
        0: run(PERIOD - 0.05, "0.05 ns before a rising edge");
        1: run(0.05, "0.05 ns after a rising edge");
        2: run(PERIOD / 2 - 0.05, "0.05 ns before a falling edge");
        default: run(PERIOD / 2 + 0.05, "0.05 ns after a falling edge");
      endcase

    // Drop TEST_EN while a code is driven, then run again from the reset between edges
    if (RUNS > 4) begin
      $display("TEST_EN falls in code 4");
      raise(3.0);
      while (first < 0 || code[0] !== 3'd4) @(posedge tclk) #0.5;
      rest();
    end
    if (RUNS > 5) run(7.0, "7 ns after a rising edge, after a mid-run reset");

    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(400 * (RUNS + 1) * PERIOD);
    $display("testbench stopped after %0d TCLK cycles", 400 * (RUNS + 1));
    $fatal(1);
  end

endmodule
