`timescale 1ns / 1ps

// vlnggen orders the ports of the top module its own way, so d_cosim sees one
// input vector and one output vector here, most significant bit first.
module telrix_trim_cosim (
  input  logic [3:0] inputs,
  output logic [6:0] outputs
);

  telrix_trim trim (
    .clk_ref(inputs[0]),
    .rst_n  (inputs[1]),
    .osc    (inputs[2]),
    .en     (inputs[3]),
    .code   (outputs[5:0]),
    .done   (outputs[6])
  );

endmodule
