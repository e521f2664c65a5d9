// -----------------------------------------------------------------------------
// bidrom_code.sv  ROM code of the SystemVerilog view
// -----------------------------------------------------------------------------
// Generated from rom/code.hex by `python3 -m bidrom.rtl_code`. Do not edit.
module bidrom_code (
    input  logic [3:0]  a,
    output logic [15:0] word
);

  always_comb begin
    case (a)
      4'd0 : word = 16'hEABB;
      4'd1 : word = 16'hA328;
      4'd2 : word = 16'hE07E;
      4'd3 : word = 16'hEA85;
      4'd4 : word = 16'hC460;
      4'd5 : word = 16'hE39A;
      4'd6 : word = 16'hEED1;
      4'd7 : word = 16'hF273;
      4'd8 : word = 16'hC69B;
      4'd9 : word = 16'hC67D;
      4'd10: word = 16'hC787;
      4'd11: word = 16'hCAB4;
      4'd12: word = 16'hFE50;
      4'd13: word = 16'hE364;
      4'd14: word = 16'hE9A5;
      4'd15: word = 16'hD187;
      default: word = 'x;
    endcase
  end

endmodule
