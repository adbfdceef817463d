// Reset test: every output must be known while rst_n is low and after its release.

`timescale 1ns / 1ps

module betal_cal_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       div_clk = 1'b0;
  logic [2:0] q_code = 3'd4;
  logic [4:0] dac;
  logic [2:0] q;
  logic       cal_en, mute, done, cal_fail;
  int         unknown_outputs = 0;

  betal_cal dut (.*);

  always #10 clk = ~clk;

  task automatic check_outputs(input string when_checked);
    logic [12:0] outputs;
    outputs = {dac, q, cal_en, mute, done, cal_fail};
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("unknown output bit %0d %s", bit_index, when_checked);
      end
  endtask

  initial begin
    // The pin is undriven at power-up and pulled low at 1 ns, before any clock edge. A
    // register initialised to 0 at time zero would give the reset flops no edge at all.
    #1 rst_n = 1'b0;
    #1 check_outputs("before the first clock edge");
    repeat (3) @(negedge clk);
    check_outputs("in reset");

    // release away from a clock edge, then run past done
    #5 rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check_outputs("after release");
    repeat (125) @(negedge clk);
    check_outputs("after done");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
