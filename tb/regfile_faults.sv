// Faults of the BIST bench, laid on the register file view by plusargs
//
// The module sits in tb_welkin beside the IP instance top and reaches the view,
// rtl/regfile_model.sv, as top.array through hierarchical references. Its
// ports watch the register file's pins. A write's cell, coupling and decoder
// faults land on the view's storage at the falling edge of CLK, after the view
// has written the row at the hold time and before the next read samples it. A
// column short lies in the read path, so the view's Q is forced to its own
// output word with the two bits joined.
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

module regfile_faults (
  input wire        CLK, WE,
  input wire [3:0]  WA,
  input wire [15:0] D
);

  string fault = "none";
  string edge_kind = "rise";
  string effect = "0";
  int    fault_row = 0;
  int    fault_bit = 0;
  int    other_row = 0;

  logic [15:0] sensed;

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
    if (fault == "stuck")
      top.array.storage[fault_row][fault_bit] = effect == "1";
    if (fault == "short")
      force top.array.Q = sensed;
  end

  // Read path with the column short
  function automatic logic [15:0] sense(input logic [15:0] word);
    logic joined;
    sense = word;
    if (fault == "short") begin
      joined = effect == "and" ? word[fault_bit] & word[fault_bit + 1]
                               : word[fault_bit] | word[fault_bit + 1];
      sense[fault_bit]     = joined;
      sense[fault_bit + 1] = joined;
    end
  endfunction

  always @(top.array.read_data)
    sensed = sense(top.array.read_data);

  function automatic logic triggered(input logic old_bit, input logic new_bit);
    triggered = edge_kind == "rise" ? old_bit === 1'b0 && new_bit === 1'b1
                                    : old_bit === 1'b1 && new_bit === 1'b0;
  endfunction

  function automatic logic disturbed(input logic victim);
    disturbed = effect == "invert" ? !victim : effect == "1";
  endfunction

  // Write seen at the rising edge, with the row's word before it
  logic        pending = 1'b0;
  logic [3:0]  address;
  logic [15:0] data, old_word;

  always @(posedge CLK)
    if (WE === 1'b1 && !$isunknown(WA)) begin
      pending  = 1'b1;
      address  = WA;
      data     = D;
      old_word = top.array.storage[WA];
    end

  // Cell, coupling and decoder faults on the written word
  always @(negedge CLK)
    if (pending) begin
      logic [15:0] new_word;
      pending  = 1'b0;
      new_word = top.array.storage[address];
      if (address == fault_row) begin
        if (fault == "stuck")
          new_word[fault_bit] = effect == "1";
        if (fault == "no_rise" && old_word[fault_bit] === 1'b0)
          new_word[fault_bit] = 1'b0;
        if (fault == "no_fall" && old_word[fault_bit] === 1'b1)
          new_word[fault_bit] = 1'b1;
      end
      top.array.storage[address] = new_word;
      if (fault == "decoder" && address == fault_row)
        top.array.storage[other_row] = data;
      // A coupling within a row acts after the write has landed, so it
      // overrides the bit written to the victim in the same cycle.
      if (address == fault_row && triggered(old_word[fault_bit], new_word[fault_bit])) begin
        if (fault == "column")
          top.array.storage[fault_row + 1][fault_bit] = disturbed(top.array.storage[fault_row + 1][fault_bit]);
        if (fault == "row")
          top.array.storage[fault_row][fault_bit + 1] = disturbed(top.array.storage[fault_row][fault_bit + 1]);
      end
    end

endmodule
