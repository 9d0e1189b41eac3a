// Reset test of rf_bist, with TM held at +tm=0 or +tm=1
//
// The inputs are known from the start. RST_N falls from X, stays low for four
// cycles and rises, and the bench then counts the output bits of rf_bist that
// are X or Z at six points after reset, half a cycle from the edges.

`timescale 1ns / 1ps

module tb_reset;

  localparam realtime PERIOD = 10.0;  // 100 MHz

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        TM;
  logic        WE = 1'b0, RE = 1'b0;
  logic [3:0]  WA = 4'd3, RA = 4'd5;
  logic [15:0] D = 16'h1234;
  logic [15:0] RF_Q = 16'h0000;
  wire         RF_WE, RF_RE;
  wire  [3:0]  RF_WA, RF_RA;
  wire  [15:0] RF_D;
  wire         BIST_DONE, BIST_FAIL;
  wire  [3:0]  BIST_ADDR;

  rf_bist dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  function automatic int unknown_bits();
    logic [31:0] outputs;
    outputs = {RF_WE, RF_RE, RF_WA, RF_RA, RF_D, BIST_DONE, BIST_FAIL, BIST_ADDR};
    unknown_bits = 0;
    for (int i = 0; i < 32; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_bits++;
  endfunction

  // Sample points, in cycles after the release
  int points [6] = '{1, 2, 3, 5, 10, 40};

  int tm = 0;
  int unknown = 0;
  int since = 0;

  initial begin
    void'($value$plusargs("tm=%d", tm));
    TM = tm != 0;
    #1 RST_N = 1'b0;
    repeat (4) @(posedge CLK);
    @(negedge CLK) RST_N = 1'b1;
    foreach (points[i]) begin
      while (since < points[i]) begin
        @(negedge CLK);
        since++;
      end
      $display("tm %0d cycle %0d unknown %0d", tm, points[i], unknown_bits());
      unknown += unknown_bits();
    end
    $display("result unknown=%0d", unknown);
    $finish;
  end

endmodule
