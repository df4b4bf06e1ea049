// luzquad control logic
`timescale 1ns / 1ps

module luzquad_ctrl (
    input  logic rstn,
    input  logic ref_clk,
    output logic chop,
    output logic chopo
);

  // Chop phase, toggled at every ramp wrap
  always_ff @(posedge ref_clk or negedge rstn) begin
    if (!rstn) chop <= 1'b0;
    else chop <= ~chop;
  end

  assign chopo = chop;

endmodule
