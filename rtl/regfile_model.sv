// Behavioural view of the register file macro for integrators
//
// regfile samples its inputs at the rising edge of CLK and checks the
// datasheet's setup, hold and least CLK high times. A read drives Q to X at the
// hold time and to the word at the access time, a read of the row written in
// the same cycle returns the new data, and with RE low Q holds. An input that
// violates its timing is taken as X, so the operation that it feeds leaves X in
// every row and Q bit that it may have reached. Each violation is reported with
// $error and counted in violations.

`timescale 1ns / 1ps

module regfile (
  input  wire        CLK, WE, RE,
  input  wire [3:0]  WA, RA,
  input  wire [15:0] D,
  output wire [15:0] Q,
  input  wire [2:0]  TRIM,
  input  wire        VREF
);

  // Pin timing, ns
  localparam realtime SETUP    = 1.0;
  localparam realtime HOLD     = 0.3;
  localparam realtime ACCESS   = 4.0;  // the specification's read-access limit, as the SDC's RF_Q delay
  localparam realtime HIGH_MIN = 4.5;

  typedef struct packed {
    logic        we, re;
    logic [3:0]  wa, ra;
    logic [15:0] d;
  } pins_t;

  localparam int PIN_BITS = $bits(pins_t);

  logic [15:0] storage [16];
  logic [15:0] read_data;
  int          violations;

  assign Q = read_data;

  // TRIM and VREF set the macro's sense timing and level, not its logic
  // verilator lint_off UNUSEDSIGNAL
  wire unused = &{1'b0, TRIM, VREF};
  // verilator lint_on UNUSEDSIGNAL

  // Last change of each input bit
  pins_t   pins;
  realtime changed [PIN_BITS];

  assign pins = {WE, RE, WA, RA, D};

  for (genvar i = 0; i < PIN_BITS; i++) begin : watch
    always @(pins[i])
      changed[i] = $realtime;
  end

  function automatic string pin_names(input pins_t mask);
    pin_names = "";
    if (mask.we)  pin_names = {pin_names, " WE"};
    if (mask.re)  pin_names = {pin_names, " RE"};
    if (|mask.wa) pin_names = {pin_names, " WA"};
    if (|mask.ra) pin_names = {pin_names, " RA"};
    if (|mask.d)  pin_names = {pin_names, " D"};
  endfunction

  function automatic logic may_select(input int row, input logic [3:0] address);
    may_select = 1'b1;
    for (int b = 0; b < 4; b++)
      if (address[b] === 1'b0 || address[b] === 1'b1)
        may_select &= address[b] == row[b];
  endfunction

  function automatic logic [15:0] merge(input logic [15:0] first, input logic [15:0] second);
    for (int b = 0; b < 16; b++)
      merge[b] = first[b] === second[b] ? first[b] : 1'bx;
  endfunction

  // Access
  // The process runs from the rising edge to the falling one, so an edge that
  // comes while it still waits for the access time is missed. That takes a
  // CLK high time under the access time, which the high time check reports.
  always @(posedge CLK) begin : access
    realtime     rise;
    pins_t       sampled, early, late;
    logic [15:0] written, word;

    // Sampling and setup
    rise    = $realtime;
    sampled = pins;
    early   = '0;
    for (int i = 0; i < PIN_BITS; i++)
      early[i] = rise - changed[i] < SETUP;

    // Hold
    // A change in the edge's own time step, after the edge has been sampled,
    // is not a violation. Zero-delay RTL flops update their outputs that way,
    // and any delay on the path puts a real violation after the edge.
    #(HOLD);
    late = '0;
    for (int i = 0; i < PIN_BITS; i++)
      late[i] = changed[i] > rise;

    // Violations, on the pins that the edge uses
    for (int i = 0; i < PIN_BITS; i++)
      if (early[i] || late[i])
        sampled[i] = 1'bx;
    if (sampled.we === 1'b0) begin
      early.wa = '0;
      early.d  = '0;
      late.wa  = '0;
      late.d   = '0;
    end
    if (sampled.re === 1'b0) begin
      early.ra = '0;
      late.ra  = '0;
    end
    if (early != '0) begin
      violations++;
      $error("setup of%s violated at the CLK edge of %0.3f ns", pin_names(early), rise);
    end
    if (late != '0) begin
      violations++;
      $error("hold of%s violated at the CLK edge of %0.3f ns", pin_names(late), rise);
    end

    // Write, an unknown address or enable leaving X where the row could change
    written = '0;
    if (sampled.we !== 1'b0)
      for (int row = 0; row < 16; row++)
        if (may_select(row, sampled.wa)) begin
          written[row] = 1'b1;
          storage[row] = sampled.we === 1'b1 && !$isunknown(sampled.wa)
                         ? sampled.d : merge(storage[row], sampled.d);
        end

    // Read after the write, so that the written row returns the new data
    word = 'x;
    if (sampled.re === 1'b1 && !$isunknown(sampled.ra))
      word = storage[sampled.ra];
    if (sampled.re !== 1'b0)
      read_data = 'x;

    #(ACCESS - HOLD);
    if (sampled.re !== 1'b0)
      read_data = word;

    // Least CLK high time, set by the write
    if (CLK === 1'b1)
      @(negedge CLK);
    if ($realtime - rise < HIGH_MIN) begin
      violations++;
      $error("CLK fell less than %0.1f ns after the edge of %0.3f ns", HIGH_MIN, rise);
      for (int row = 0; row < 16; row++)
        if (written[row])
          storage[row] = 'x;
      if (sampled.re !== 1'b0 && !$isunknown(sampled.ra) && written[sampled.ra])
        read_data = 'x;
    end
  end

endmodule
