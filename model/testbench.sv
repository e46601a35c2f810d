// Model testbench of the model bench
`timescale 1ps / 1fs
`include "model_parameters.svh"

module model_testbench;
  real iph = 0.0;
  logic tclk = 1'b0;
  logic test = 1'b0;
  logic [2:0] code = 3'b000;
  real outp, outn, vagc;
  logic agc_act;

  gulrx_model #(`GULRX_MODEL_PARAMETERS) dut (
      .iph(iph),
      .tclk(tclk),
      .test(test),
      .code(code),
      .outp(outp),
      .outn(outn),
      .vagc(vagc),
      .agc_act(agc_act)
  );

  real stop_ns = 600.0;
  real first_edge_ns = 22.0;
  integer toggled_code = 0;
  string stimulus = "";
  string record = "model.dat";

  initial begin
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("first_edge_ns=%f", first_edge_ns));
    void'($value$plusargs("stimulus=%s", stimulus));
    void'($value$plusargs("record=%s", record));
    test = $value$plusargs("toggled_code=%d", toggled_code);
  end

  // TCLK at 50 MHz, and the DAC code on for one cycle and off for the next
  initial begin
    integer cycle;
    #(first_edge_ns * 1000.0);
    for (cycle = 0; cycle < 1000000; cycle++) begin
      tclk = 1'b1;
      code = (test && cycle % 2 == 0) ? toggled_code[2:0] : 3'b000;
      #10000 tclk = 1'b0;
      #10000;
    end
  end

  // Photocurrent from the PWL corners, ramps stepped every 10 ps
  initial begin
    integer file, count;
    real time_s, level, last_time, last_level, now;
    #0;
    if (stimulus != "") begin
      file = $fopen(stimulus, "r");
      if (file == 0) $fatal(1, "cannot open %s", stimulus);
      last_time = 0.0;
      last_level = 0.0;
      count = $fscanf(file, "%f %f\n", time_s, level);
      while (count == 2) begin
        if (level == last_level) #((time_s - $realtime * 1.0e-12) * 1.0e12);
        else begin
          now = $realtime * 1.0e-12;
          while (now < time_s) begin
            iph = last_level + (level - last_level) * (now - last_time) / (time_s - last_time);
            #10;
            now = $realtime * 1.0e-12;
          end
        end
        iph = level;
        last_time = time_s;
        last_level = level;
        count = $fscanf(file, "%f %f\n", time_s, level);
      end
      $fclose(file);
    end
  end

  // Record the differential output, VAGC and AGC_ACT every 20 ps
  initial begin
    integer file;
    file = $fopen(record, "w");
    $fdisplay(file, "time diff vagc act");
    while ($realtime <= stop_ns * 1000.0) begin
      $fdisplay(file, "%.6e %.9e %.9e %0d", $realtime * 1.0e-12, outp - outn, vagc, agc_act);
      #20;
    end
    $fclose(file);
    $finish;
  end
endmodule
