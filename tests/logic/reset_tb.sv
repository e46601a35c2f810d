`timescale 1ns/1ps

// Sequencer reset test

module reset_tb;

  localparam real PERIOD = 20.0;

  logic tclk = 1'b0;
  logic clock_on = 1'b0;
  // TEST_EN is low from the start with no edge, so the RTL registers stay unknown until TCLK runs
  logic test_en = 1'b0;
  logic agc_act = 1'b0;
  logic test;
  logic [2:0] code;
  logic tdo;

  int unknowns = 0;
  int seed = 7;
  int phase_unknowns = 0;
  int phase_bits = 0;

  gulrx_sequencer dut (
    .tclk(tclk),
    .test_en(test_en),
    .agc_act(agc_act),
    .test(test),
    .code(code),
    .tdo(tdo)
  );

  always #(PERIOD / 2) if (clock_on) tclk = ~tclk;

  // Give AGC_ACT a known pattern that changes after each falling edge
  always @(negedge tclk) agc_act <= #2 $random(seed) & 1;

  // Count the unknown output bits once
  task automatic look();
    logic [4:0] outputs;
    outputs = {test, code, tdo};
    for (int i = 0; i < 5; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) phase_unknowns++;
    phase_bits += 5;
  endtask

  // Add up and print the unknown bits of one phase
  task automatic close(string phase);
    unknowns += phase_unknowns;
    $display("%-26s %0d unknown bits of %0d  (test %b code %b tdo %b)",
             phase, phase_unknowns, phase_bits, test, code, tdo);
    phase_unknowns = 0;
    phase_bits = 0;
  endtask

  // Look at the outputs 1 ns after each TCLK edge, for a number of cycles
  task automatic watch(string phase, int cycles);
    look();
    for (int i = 0; i < 2 * cycles; i++) begin
      @(tclk);
      #1 look();
    end
    close(phase);
  endtask

  initial begin
    // Power up with TEST_EN low and TCLK stopped, then start TCLK
    #1 look();
    repeat (20) #5 look();
    close("power-up, TCLK stopped");
    clock_on = 1'b1;
    watch("power-up, TCLK running", 16);

    // Raise TEST_EN between edges and run into code 3
    @(posedge tclk) #7 test_en = 1'b1;
    watch("sequence to code 3", 110);

    // Drop TEST_EN just after a rising edge that drives a code
    while (code === 3'd0) @(posedge tclk) #0.5;
    test_en = 1'b0;
    #0.2 watch("TEST_EN fallen mid-run", 16);

    // Run a whole sequence after the reset
    @(negedge tclk) #3 test_en = 1'b1;
    watch("whole sequence after reset", 300);

    $display("unknowns = %0d", unknowns);
    $finish;
  end

  // Stop a run that never ends
  initial begin
    #(1000 * PERIOD);
    $display("reset test stopped after 1000 TCLK cycles");
    $fatal(1);
  end

endmodule
