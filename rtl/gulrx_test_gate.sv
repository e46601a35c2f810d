// Test output gate

module gulrx_test_gate (
  input  logic       test_en,
  input  logic       test_q,
  input  logic [2:0] code_q,
  input  logic       tdo_q,
  output logic       test,
  output logic [2:0] code,
  output logic       tdo
);

  // TEST_EN low forces every test output low, with no clock needed
  assign test = test_en & test_q;
  assign code = code_q & {3{test_en}};
  assign tdo = test_en & tdo_q;

endmodule
