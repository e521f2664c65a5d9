// -----------------------------------------------------------------------------
// bidrom_tb.sv  Self-checking bench of the SystemVerilog view
// -----------------------------------------------------------------------------
// The ROM code path comes from +code=PATH and defaults to rom/code.hex, which
// is relative to the folder that vvp is started in.
`timescale 1ns / 1ps

module bidrom_tb;

  localparam int WORDS  = 16;
  localparam int SETTLE = 10;

  logic        en;
  logic [3:0]  a;
  logic [15:0] q;

  logic [15:0] code [0:WORDS-1];
  string       code_path;
  int          checks   = 0;
  int          failures = 0;

  bidrom dut (
      .en (en),
      .a  (a),
      .q  (q)
  );

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  task automatic expect_q(input string step, input logic [15:0] expected);
    checks++;
    if (q !== expected) begin
      failures++;
      $display("FAIL %0d ns %s: en=%b a=%h q=%h expected=%h", $time, step, en, a, q, expected);
    end
  endtask

  // A short or unreadable code file leaves x in the missing words, which
  // would otherwise pass every read check against an x expectation.
  task automatic check_code();
    for (int row = 0; row < WORDS; row++) begin
      checks++;
      if ($isunknown(code[row])) begin
        failures++;
        $display("FAIL %0d ns code word unknown: en=%b a=%h q=%h expected=%h", $time, en, row[3:0], q,
                 code[row]);
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("code=%s", code_path)) code_path = "rom/code.hex";
    $readmemh(code_path, code);
    check_code();

    en = 1'b0;
    a  = 4'h0;
    #SETTLE;

    // Every word, up and down
    en = 1'b1;
    for (int row = 0; row < WORDS; row++) begin
      a = row[3:0];
      #SETTLE expect_q("read", code[row]);
    end
    for (int row = WORDS - 1; row >= 0; row--) begin
      a = row[3:0];
      #SETTLE expect_q("read down", code[row]);
    end

    // Clamp at several words
    // The address walks through the other fifteen words while en is low, so
    // re-enable lands on a word that was not read before en fell.
    for (int start = 0; start < WORDS; start += 5) begin
      a  = start[3:0];
      en = 1'b1;
      #SETTLE expect_q("read before en low", code[a]);

      en = 1'b0;
      #1 expect_q("en low", 16'h0000);
      #(SETTLE - 1) expect_q("en low", 16'h0000);

      for (int step = 1; step < WORDS; step++) begin
        a = a + 4'd1;
        #SETTLE expect_q("address change with en low", 16'h0000);
      end

      en = 1'b1;
      #SETTLE expect_q("re-enable", code[a]);
    end

    $display("RESULT bidrom_tb checks %0d failures %0d", checks, failures);
    $finish(0);
  end

endmodule
