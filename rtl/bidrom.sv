// -----------------------------------------------------------------------------
// bidrom.sv  Logic view of the Bidrom macro
// -----------------------------------------------------------------------------
module bidrom (
    input  logic        en,
    input  logic [3:0]  a,
    output logic [15:0] q
);

  logic [15:0] word;

  bidrom_code code (
      .a    (a),
      .word (word)
  );

  assign q = en ? word : 16'h0000;

endmodule
