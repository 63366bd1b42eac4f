// ----------------------------------------------------------------------------------------------
// reset_tb.sv           unknown tap selects from power-up
// ----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;
  localparam real SETTLE_NS = 10.0;

  // The TRIM pins' pull-downs in fbdiv: a pin left undriven (z) reads 0
  tri0 [4:0] trim;
  logic [4:0] drive;
  wire [31:0] sel_n;

  assign trim = drive;

  trim_decoder decoder (
      .trim(trim),
      .sel_n(sel_n)
  );

  int unknown_outputs = 0;

  // The RTL drops a write to sel_n[x], so an unknown TRIM shows as no tap at all there and
  // as X only on the gates.
  task automatic check(input string label);
    int count;
    #(SETTLE_NS);
    count = 0;
    for (int i = 0; i < 32; i++)
      if ($isunknown(sel_n[i])) count++;
    if (count > 0) $display("%s: trim %b, sel_n %b", label, trim, sel_n);
    unknown_outputs += count;
  endtask

  initial begin
    // undriven from time 0
    drive = 'z;
    check("undriven from time 0");

    // driven codes
    drive = 5'b00000;
    check("code 0");
    drive = 5'b01111;
    check("code +15");
    drive = 5'b10000;
    check("code -16");
    drive = 5'b11111;
    check("code -1");
    drive = 5'b00101;
    check("code +5");

    // released again, whole and in part
    drive = 'z;
    check("released");
    drive = 5'bz1z1z;
    check("bits 4, 2, 0 undriven");
    drive = 5'b1z1z1;
    check("bits 3, 1 undriven");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_tb: done");
    $finish;
  end
endmodule
