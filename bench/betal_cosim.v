// betal_cal packed into one input and one output vector for d_cosim

module betal_cosim (
  input  wire [5:0]  inputs,
  output wire [11:0] outputs
);

  betal_cal cal (
    .clk      (inputs[5]),
    .rst_n    (inputs[4]),
    .div_clk  (inputs[3]),
    .q_code   (inputs[2:0]),
    .dac      (outputs[11:7]),
    .q        (outputs[6:4]),
    .cal_en   (outputs[3]),
    .mute     (outputs[2]),
    .done     (outputs[1]),
    .cal_fail (outputs[0])
  );

endmodule
