// d_cosim shell: one input and one output vector, most significant bit first
// in the instance's port lists, because vlnggen does not keep the port order.

module dartune_cal_cosim (
  input  logic [2:0] inputs,
  output logic [6:0] outputs
);

  dartune_cal core (
    .clk_ref  (inputs[2]),
    .rst_n    (inputs[1]),
    .clk_div  (inputs[0]),
    .trim     (outputs[6:3]),
    .osc_en   (outputs[2]),
    .pre_en   (outputs[1]),
    .cal_done (outputs[0])
  );

endmodule
