// luzquad control logic reset test
`timescale 1ns / 1ps

module reset_test;

  logic rstn, ref_clk, trim_sck, trim_sdi, trim_ld;
  logic chop, chopo, trim_sdo;
  logic [4:0] index, quad, qgain;
  logic [5:0] phase;

  luzquad_ctrl dut (.*);

  // Outputs from chop down to qgain[0], and their values in reset
  logic [23:0] outputs;
  assign outputs = {chop, chopo, trim_sdo, index, phase, quad, qgain};
  localparam logic [23:0] RESET_VALUES = {1'b0, 1'b0, 1'b1, 5'd16, 6'd32, 5'd16, 5'd16};

  logic [23:0] unknown = '0;
  int wrong = 0;

  function automatic string output_name(int position);
    if (position == 23) return "chop";
    if (position == 22) return "chopo";
    if (position == 21) return "trim_sdo";
    if (position >= 16) return $sformatf("index[%0d]", position - 16);
    if (position >= 10) return $sformatf("phase[%0d]", position - 10);
    if (position >= 5) return $sformatf("quad[%0d]", position - 5);
    return $sformatf("qgain[%0d]", position);
  endfunction

  // Count unknown outputs once each, and known ones off their reset value
  task automatic check(input string moment, input bit reset_values);
    for (int position = 23; position >= 0; position--) begin
      if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1) begin
        if (!unknown[position]) $display("%s: %s is %b", moment, output_name(position), outputs[position]);
        unknown[position] = 1'b1;
      end else if (reset_values && outputs[position] !== RESET_VALUES[position]) begin
        $display("%s: %s is %b, reset value %b", moment, output_name(position), outputs[position],
                 RESET_VALUES[position]);
        wrong++;
      end
    end
    $display("checked %s", moment);
  endtask

  initial begin
    // Power up with every input unknown
    {rstn, ref_clk, trim_sck, trim_sdi, trim_ld} = 'x;
    #20;

    // Assert reset while clocks and data are still unknown
    rstn = 1'b0;
    #50 check("reset asserted, inputs unknown", 1'b1);
    {ref_clk, trim_sck, trim_sdi, trim_ld} = '0;
    #50 check("reset asserted, inputs low", 1'b1);

    // Release reset with the register idle
    rstn = 1'b1;
    #50 check("reset released", 1'b1);

    // Clock both domains: the chop phase toggles and zeros shift in
    repeat (4) begin
      #50 {ref_clk, trim_sck} = 2'b11;
      #50 {ref_clk, trim_sck} = 2'b00;
    end
    #50 check("four clock edges after reset", 1'b0);

    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset_errors = %0d", wrong);
    $finish;
  end

endmodule
