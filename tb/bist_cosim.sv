// rf_bist inside ngspice's d_cosim, against the transistor register file
`timescale 1ns/1ps

module bist_cosim #(
  parameter bit SECOND_HALF = 1'b0
) (
  input  logic        CLK, RST_N, TM,
  input  logic [15:0] Q,
  output logic        RF_WE, RF_RE,
  output logic [3:0]  RF_WA, RF_RA,
  output logic [15:0] RF_D,
  output logic        BIST_DONE, BIST_FAIL,
  output logic [3:0]  BIST_ADDR
);

  // The bridges pass a crossing through an unknown state, and 0 to x is a
  // rising edge in Verilog. Each input is read as 1 only once it is a clean
  // 1, so that an edge clocks the registers once.
  logic clock, reset_n, test_mode;
  assign clock     = CLK === 1'b1;
  assign reset_n   = RST_N === 1'b1;
  assign test_mode = TM === 1'b1;

  // Read capture
  // A Q bit between the bridge's thresholds arrives as X, and rf_bist's
  // comparison of an unknown bit would never set BIST_FAIL. Such a bit, X or
  // Z, is handed to the BIST as the opposite of the bit that its check
  // expects, so that an unresolved read always counts as a mismatch.
  logic [15:0] expected, unresolved, q_captured;
  assign expected = bist.word(bist.check_background, bist.check_one);
  always_comb
    for (int b = 0; b < 16; b++) begin
      unresolved[b] = Q[b] !== 1'b0 && Q[b] !== 1'b1;
      q_captured[b] = unresolved[b] ? !expected[b] : Q[b];
    end

  // Functional pins idle, as on a tester in test mode
  rf_bist bist (
    .CLK(clock), .RST_N(reset_n), .TM(test_mode),
    .WE(1'b0), .RE(1'b0), .WA(4'd0), .RA(4'd0), .D(16'd0),
    .RF_WE, .RF_RE, .RF_WA, .RF_RA, .RF_D, .RF_Q(q_captured),
    .BIST_DONE, .BIST_FAIL, .BIST_ADDR
  );

  // The second half of a split run holds the background register at the
  // second data background from reset, so March C- runs once with 0x5555
  // and 0xAAAA and then ends.
  if (SECOND_HALF) begin : second_half
    initial force bist.background = 1'b1;
  end

  // Progress log. A check is logged at the gated edge that captures Q, with Q
  // as it arrives from the bridges.
  always @(posedge clock)
    if (bist.reading || bist.writing)
      $display("bist %0t ps element %0d background %s address %0d %s",
               $time, bist.element, bist.background ? "5555/AAAA" : "0000/FFFF",
               bist.address, bist.reading ? "read" : "write");

  always @(posedge bist.gclk)
    if (bist.check === 1'b1 && bist.first_edge === 1'b0)
      $display("bist %0t ps check address %0d q %h expected %h unresolved %h", $time,
               bist.check_address, Q, expected, unresolved);

  always @(posedge BIST_DONE)
    $display("bist %0t ps done fail %b address %0d", $time, BIST_FAIL, BIST_ADDR);

  // ngspice holds Icarus's output in a buffer, so the log is flushed each cycle
  always @(negedge clock)
    $fflush;

endmodule
