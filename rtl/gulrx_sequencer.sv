// AGC test sequencer

module gulrx_sequencer (
  input  logic       tclk,
  input  logic       test_en,
  input  logic       agc_act,
  output logic       test,
  output logic [2:0] code,
  output logic       tdo
);

  // Cycle index of the start bit and of idle, after eight codes of 32 cycles
  localparam logic [8:0] FRAME_START = 9'd256;
  localparam logic [8:0] IDLE = 9'd265;

  logic [1:0] sync;
  logic       armed;
  logic       started;
  logic [8:0] count;
  logic [7:0] signature;
  logic       test_q;
  logic [2:0] code_q;
  logic       tdo_q;

  logic       started_next;
  logic [8:0] count_next;
  logic       stepping_next;
  logic       sample;
  logic       shift;
  logic       frame_bit;

  // Synchronise TEST_EN
  always_ff @(posedge tclk or negedge test_en)
    if (!test_en) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign armed = sync[1];

  // Step the cycle index and stop at idle
  always_comb begin
    started_next = started | armed;
    count_next = count;
    if (started && count != IDLE) count_next = count + 9'd1;
  end

  always_ff @(posedge tclk or negedge test_en)
    if (!test_en) begin
      started <= 1'b0;
      count <= '0;
    end else begin
      started <= started_next;
      count <= count_next;
    end

  // Drive the DAC code on even cycles and nothing on odd ones
  assign stepping_next = started_next && !count_next[8];

  always_ff @(posedge tclk or negedge test_en)
    if (!test_en) begin
      test_q <= 1'b0;
      code_q <= 3'd0;
    end else begin
      test_q <= stepping_next;
      code_q <= (stepping_next && !count_next[0]) ? count_next[7:5] : 3'd0;
    end

  // Sample AGC_ACT at the end of each code, then shift the signature out
  assign sample = started && !count[8] && count[4:0] == 5'd31;
  assign shift = count > FRAME_START && count < IDLE;

  always_ff @(posedge tclk or negedge test_en)
    if (!test_en) signature <= '0;
    else if (sample) signature <= {agc_act, signature[7:1]};
    else if (shift) signature <= {1'b0, signature[7:1]};

  // Change TDO on the falling edge, half a cycle ahead of the tester's rising-edge strobe
  assign frame_bit = count == FRAME_START || (shift && signature[0]);

  always_ff @(negedge tclk or negedge test_en)
    if (!test_en) tdo_q <= 1'b0;
    else tdo_q <= frame_bit;

  gulrx_test_gate gate (
    .test_en(test_en),
    .test_q(test_q),
    .code_q(code_q),
    .tdo_q(tdo_q),
    .test(test),
    .code(code),
    .tdo(tdo)
  );

endmodule
