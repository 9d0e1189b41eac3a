// Read capture test of bist_cosim, with one Q bit of one row unresolved
//
// A register file that returns each word as written serves the BIST. Reads of
// the chosen row return the chosen bit as X or Z, as the bridges pass a Q
// between their thresholds, in every element or in the chosen one alone.
// tests/test_bist_result.py runs it and judges the line that begins with
// result.
//
// | Plusarg | Meaning |
// |---|---|
// | +row=N | the row whose reads are unresolved, none when left out |
// | +bit=N | the unresolved bit, 0 to 15 |
// | +level=x or z | the unresolved bit's value |
// | +element=N | the one March element, 0 to 5, whose reads are unresolved, all when left out |

`timescale 1ns / 1ps

module tb_capture;

  localparam realtime PERIOD = 10.0;  // 100 MHz
  localparam realtime ACCESS = 3.0;   // within the 4 ns limit
  localparam int RUN_LIMIT = 400;     // cycles, above the 320 of a whole run

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        TM = 1'b0;
  logic [15:0] Q = 16'h0000;
  wire         RF_WE, RF_RE;
  wire  [3:0]  RF_WA, RF_RA;
  wire  [15:0] RF_D;
  wire         BIST_DONE, BIST_FAIL;
  wire  [3:0]  BIST_ADDR;

  bist_cosim dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  int    row = -1;
  int    bit_index = 0;
  int    element = -1;
  string level = "x";
  int    unresolved_reads = 0;

  // Register file
  logic [15:0] cells [16];

  always @(posedge CLK) begin
    logic [15:0] word;
    if (RF_RE === 1'b1) begin
      word = cells[RF_RA];
      if (RF_RA == row && (element < 0 || dut.bist.element == element)) begin
        word[bit_index] = level == "z" ? 1'bz : 1'bx;
        unresolved_reads++;
      end
      Q <= #(ACCESS) word;
    end
    if (RF_WE === 1'b1)
      cells[RF_WA] = RF_D;
  end

  initial begin
    void'($value$plusargs("row=%d", row));
    void'($value$plusargs("bit=%d", bit_index));
    void'($value$plusargs("level=%s", level));
    void'($value$plusargs("element=%d", element));
    if (bit_index < 0 || bit_index > 15 || row > 15 || element > 5 || (level != "x" && level != "z"))
      $fatal(1, "+row, +bit, +element or +level out of range");

    // Reset, falling from X so that the asynchronous reset sees an edge
    #1 RST_N = 1'b0;
    repeat (4) @(negedge CLK);
    RST_N = 1'b1;
    repeat (3) @(posedge CLK);

    // TM rises between edges, as from a tester
    #2 TM = 1'b1;
    fork
      wait (BIST_DONE === 1'b1);
      repeat (RUN_LIMIT) @(posedge CLK);
    join_any
    disable fork;
    repeat (2) @(posedge CLK);

    $display("result done=%b fail=%b address=%0d unresolved_reads=%0d",
             BIST_DONE, BIST_FAIL, BIST_ADDR, unresolved_reads);
    $finish;
  end

endmodule
