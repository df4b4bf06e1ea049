// luzquad control logic
`timescale 1ns / 1ps

module luzquad_ctrl (
    input  logic       rstn,
    input  logic       ref_clk,
    input  logic       trim_sck,
    input  logic       trim_sdi,
    input  logic       trim_ld,
    output logic       chop,
    output logic       chopo,
    output logic       trim_sdo,
    output logic [4:0] index,
    output logic [5:0] phase,
    output logic [4:0] quad,
    output logic [4:0] qgain
);

  // INDEX, PHASE, QUAD, QGAIN from the most significant end
  localparam logic [20:0] MID_CODES = {5'd16, 6'd32, 5'd16, 5'd16};

  logic [20:0] shifter;
  logic [20:0] codes;

  // Toggle the chop phase at every ramp wrap
  always_ff @(posedge ref_clk or negedge rstn) begin
    if (!rstn) chop <= 1'b0;
    else chop <= ~chop;
  end

  assign chopo = chop;

  // Shift in at the low end, out at the high end
  // With trim_ld high, trim_sdi selects what the edge does: 1 loads the held codes from the shift
  // register, 0 captures the held codes into it, so that a readback shows what the channel gets.
  always_ff @(posedge trim_sck or negedge rstn) begin
    if (!rstn) shifter <= MID_CODES;
    else if (!trim_ld) shifter <= {shifter[19:0], trim_sdi};
    else if (!trim_sdi) shifter <= codes;
  end

  // Hold the codes
  always_ff @(posedge trim_sck or negedge rstn) begin
    if (!rstn) codes <= MID_CODES;
    else if (trim_ld && trim_sdi) codes <= shifter;
  end

  assign trim_sdo = shifter[20];
  assign {index, phase, quad, qgain} = codes;

endmodule
