// Bench model of the regfile macro, with faults chosen by plusargs
//
// The model latches its inputs at the rising CLK edge, drives Q to X after the
// hold time and to the word after the access time, and holds Q until the next
// read. A read of the row written in the same cycle returns X, and every write
// lands, with its faults, after that cycle's read. Setup and hold are not
// checked, since the bench has no gate delays.
//
// | Plusarg | Values | Meaning |
// |---|---|---|
// | +fault= | none, stuck, no_rise, no_fall, column, row, decoder, short | fault kind |
// | +row= | 0 to 15 | the faulty cell's row, the aggressor's row, or the decoded address |
// | +bit= | 0 to 15 | the faulty cell's bit, the aggressor's bit, or the short's lower bit |
// | +other= | 0 to 15 | the row that a decoder fault also writes |
// | +edge= | rise, fall | the aggressor transition of a coupling fault |
// | +effect= | 0, 1, invert, and, or | the stuck value, the coupling's effect on the victim, or the short's logic |
//
// A column coupling fault's victim is the same bit of row + 1, and a row
// coupling fault's victim is bit + 1 of the same row.

`timescale 1ns / 1ps

module regfile (
  input  wire        CLK, WE, RE,
  input  wire [3:0]  WA, RA,
  input  wire [15:0] D,
  output reg  [15:0] Q,
  input  wire [2:0]  TRIM,
  input  wire        VREF
);

  // Pin timing
  localparam realtime HOLD   = 0.3;
  localparam realtime ACCESS = 3.0;  // within the 4 ns limit

  logic [15:0] cells [16];

  string fault = "none";
  string edge_kind = "rise";
  string effect = "0";
  int    fault_row = 0;
  int    fault_bit = 0;
  int    other_row = 0;

  // Bench counters
  int collisions = 0;
  int unknown_controls = 0;

  initial begin
    void'($value$plusargs("fault=%s", fault));
    void'($value$plusargs("edge=%s", edge_kind));
    void'($value$plusargs("effect=%s", effect));
    void'($value$plusargs("row=%d", fault_row));
    void'($value$plusargs("bit=%d", fault_bit));
    void'($value$plusargs("other=%d", other_row));
    if (fault != "none" && fault != "stuck" && fault != "no_rise" && fault != "no_fall"
        && fault != "column" && fault != "row" && fault != "decoder" && fault != "short")
      $fatal(1, "unknown fault %s", fault);
    if (fault_row < 0 || fault_row > 15 || fault_bit < 0 || fault_bit > 15 || other_row < 0 || other_row > 15)
      $fatal(1, "fault row, bit or other row out of range");
    if ((fault == "column" && fault_row == 15) || ((fault == "row" || fault == "short") && fault_bit == 15))
      $fatal(1, "the victim of a %s fault lies outside the array", fault);
    if ((fault == "column" || fault == "row")
        && (edge_kind != "rise" && edge_kind != "fall" || effect != "0" && effect != "1" && effect != "invert"))
      $fatal(1, "a coupling fault needs +edge=rise or fall and +effect=0, 1 or invert");
    if ((fault == "stuck" && effect != "0" && effect != "1") || (fault == "short" && effect != "and" && effect != "or"))
      $fatal(1, "+effect=%s does not suit a %s fault", effect, fault);
    for (int r = 0; r < 16; r++)
      cells[r] = 16'hxxxx;
    if (fault == "stuck")
      cells[fault_row][fault_bit] = effect == "1";
    Q = 16'hxxxx;
  end

  // Read path with the column short
  function automatic logic [15:0] sense(input logic [15:0] stored);
    logic joined;
    sense = stored;
    if (fault == "short") begin
      joined = effect == "and" ? stored[fault_bit] & stored[fault_bit + 1]
                               : stored[fault_bit] | stored[fault_bit + 1];
      sense[fault_bit]     = joined;
      sense[fault_bit + 1] = joined;
    end
  endfunction

  function automatic logic triggered(input logic old_bit, input logic new_bit);
    triggered = edge_kind == "rise" ? old_bit === 1'b0 && new_bit === 1'b1
                                    : old_bit === 1'b1 && new_bit === 1'b0;
  endfunction

  function automatic logic disturbed(input logic victim);
    disturbed = effect == "invert" ? !victim : effect == "1";
  endfunction

  // Write with the cell, coupling and decoder faults
  task automatic write_row(input logic [3:0] address, input logic [15:0] data);
    logic [15:0] old_word, new_word;
    old_word = cells[address];
    new_word = data;
    if (address == fault_row) begin
      if (fault == "stuck")
        new_word[fault_bit] = effect == "1";
      if (fault == "no_rise" && old_word[fault_bit] === 1'b0)
        new_word[fault_bit] = 1'b0;
      if (fault == "no_fall" && old_word[fault_bit] === 1'b1)
        new_word[fault_bit] = 1'b1;
    end
    cells[address] = new_word;
    if (fault == "decoder" && address == fault_row)
      cells[other_row] = data;
    // A coupling within a row acts after the write has landed, so it
    // overrides the bit written to the victim in the same cycle.
    if (address == fault_row && triggered(old_word[fault_bit], new_word[fault_bit])) begin
      if (fault == "column")
        cells[fault_row + 1][fault_bit] = disturbed(cells[fault_row + 1][fault_bit]);
      if (fault == "row")
        cells[fault_row][fault_bit + 1] = disturbed(cells[fault_row][fault_bit + 1]);
    end
  endtask

  always @(posedge CLK) begin
    logic [15:0] word;
    if ($isunknown(WE) || $isunknown(RE))
      unknown_controls++;
    if (RE === 1'b1) begin
      if (WE === 1'b1 && WA == RA) begin
        word = 16'hxxxx;
        collisions++;
      end else if ($isunknown(RA))
        word = 16'hxxxx;
      else
        word = sense(cells[RA]);
      Q <= #(HOLD) 16'hxxxx;
      Q <= #(ACCESS) word;
    end
    if (WE === 1'b1) begin
      if ($isunknown(WA)) begin
        unknown_controls++;
        for (int r = 0; r < 16; r++)
          cells[r] = 16'hxxxx;
      end else
        write_row(WA, D);
    end else if (WE !== 1'b0)
      for (int r = 0; r < 16; r++)
        cells[r] = 16'hxxxx;
  end

endmodule
