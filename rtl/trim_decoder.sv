// ----------------------------------------------------------------------------------------------
// trim_decoder.sv       trim code to one-hot tap selects
// ----------------------------------------------------------------------------------------------
// trim_decoder: the trim code of the feedback divider (cell fbdiv) to its tap selects.
// trim is the two's complement trim step k = -16..+15 (5'b00000 = k = 0, nominal).
// sel_n is active low and one-hot: sel_n[k + 16] = 0 selects the tap of step k, so
// sel_n[0] is k = -16 (lowest VOUT) and sel_n[31] is k = +15 (highest VOUT).
// k + 16 in 5 bits is trim with its sign bit inverted. Pure combinational logic on VOUT:
// a code change moves VFB as soon as the gates settle, and no state needs a reset.
module trim_decoder (
    input  logic [4:0]  trim,
    output logic [31:0] sel_n
);
  logic [4:0] tap;  // k + 16

  assign tap = {~trim[4], trim[3:0]};

  always_comb begin
    sel_n = '1;
    sel_n[tap] = 1'b0;
  end
endmodule
