// -----------------------------------------------------------------------------
// bidrom_wrapper.sv  Registered wrapper around the hard macro
// -----------------------------------------------------------------------------
module bidrom_wrapper (
  input  logic        clk,
  input  logic        en,
  input  logic [3:0]  a,
  output logic [15:0] q
);

  logic        en_reg;
  logic [3:0]  a_reg;
  logic [15:0] q_rom;

  // Launch
  always_ff @(posedge clk) begin
    en_reg <= en;
    a_reg  <= a;
  end

  // Hard macro
  bidrom u_rom (
    .en  (en_reg),
    .a0  (a_reg[0]),  .a1  (a_reg[1]),  .a2  (a_reg[2]),  .a3  (a_reg[3]),
    .q0  (q_rom[0]),  .q1  (q_rom[1]),  .q2  (q_rom[2]),  .q3  (q_rom[3]),
    .q4  (q_rom[4]),  .q5  (q_rom[5]),  .q6  (q_rom[6]),  .q7  (q_rom[7]),
    .q8  (q_rom[8]),  .q9  (q_rom[9]),  .q10 (q_rom[10]), .q11 (q_rom[11]),
    .q12 (q_rom[12]), .q13 (q_rom[13]), .q14 (q_rom[14]), .q15 (q_rom[15])
  );

  // Capture
  always_ff @(posedge clk) begin
    q <= q_rom;
  end

endmodule
