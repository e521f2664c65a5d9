// -----------------------------------------------------------------------------
// reset_tb.sv  Power-up test of the SystemVerilog view
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  logic        en = 1'b0;
  logic [3:0]  a  = 'x;
  logic [15:0] q;

  int checks   = 0;
  int failures = 0;

  bidrom dut (
      .en (en),
      .a  (a),
      .q  (q)
  );

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  task automatic expect_zero(input string step);
    checks++;
    if (q !== 16'h0000) begin
      failures++;
      $display("FAIL %0d ns %s: en=%b a=%h q=%h expected=0000", $time, step, en, a, q);
    end
  endtask

  // Every change of q while en is low is a failure unless q is 0, so a glitch
  // between the sampled checks is caught as well.
  always @(q) begin
    if (en !== 1'b1 && q !== 16'h0000) begin
      failures++;
      $display("FAIL %0d ns q changed with en low: en=%b a=%h q=%h expected=0000", $time, en, a, q);
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  initial begin
    #0 expect_zero("time 0, address unknown");
    #1 expect_zero("address unknown");
    #9 expect_zero("address unknown");

    a = 4'b10xz;
    #10 expect_zero("address partly unknown");

    a = 4'h3;
    #1 expect_zero("address known, en low");
    #9 expect_zero("address known, en low");

    a = 4'hC;
    #10 expect_zero("address changed, en low");

    // Leaving reset must give a known word
    en = 1'b1;
    #10;
    checks++;
    if ($isunknown(q)) begin
      failures++;
      $display("FAIL %0d ns en raised: en=%b a=%h q=%h expected=known", $time, en, a, q);
    end

    $display("RESULT reset_tb checks %0d failures %0d", checks, failures);
    $finish(0);
  end

endmodule
