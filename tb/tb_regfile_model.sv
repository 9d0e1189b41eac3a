// Self-checking test of the register file view, rtl/regfile_model.sv
//
// The bench drives CLK itself in 10 ns cycles and sets the inputs at each
// falling edge, 5 ns before the rising one. It prints one line a check and then
// failures = N, which tb/run_model.sh reports. The view's own messages for the
// violations that the bench provokes on purpose appear in the log too.

`timescale 1ns / 1ps

module tb_regfile_model;

  localparam realtime PERIOD = 10.0;  // 100 MHz

  logic        CLK = 1'b0;
  logic        WE = 1'b0, RE = 1'b0;
  logic [3:0]  WA = 4'd0, RA = 4'd0;
  logic [15:0] D = 16'h0000;
  logic [2:0]  TRIM = 3'd4;
  logic        VREF = 1'b1;
  wire  [15:0] Q;

  regfile dut (.*);

  int failures = 0;
  int violations;

  task automatic check(input string name, input logic passed);
    $display("check %-52s %s", name, passed === 1'b1 ? "pass" : "FAIL");
    if (passed !== 1'b1) begin
      failures++;
      $display("      Q = %h, violations = %0d", Q, dut.violations);
    end
  endtask

  // One cycle from a falling edge, CLK high for the given time
  task automatic cycle(input logic we, input logic re, input logic [3:0] wa, input logic [3:0] ra,
                       input logic [15:0] d, input realtime high = PERIOD / 2);
    WE = we;
    RE = re;
    WA = wa;
    RA = ra;
    D  = d;
    #(PERIOD - high) CLK = 1'b1;
    #(high) CLK = 1'b0;
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    cycle(1'b1, 1'b0, address, 4'd0, data);
  endtask

  task automatic read_word(input logic [3:0] address);
    cycle(1'b0, 1'b1, 4'd0, address, 16'h0000);
  endtask

  task automatic idle();
    cycle(1'b0, 1'b0, 4'd0, 4'd0, 16'h0000);
  endtask

  initial begin
    #(PERIOD / 2);

    // Write, then read
    write_word(4'd3, 16'h1234);
    read_word(4'd3);
    check("write then read returns the word", Q === 16'h1234);

    // RE low holds Q
    cycle(1'b1, 1'b0, 4'd3, 4'd9, 16'hBEEF);
    idle();
    check("RE low holds Q through a write of the row", Q === 16'h1234);
    read_word(4'd3);
    check("the write under RE low landed", Q === 16'hBEEF);

    // Write-through in both directions of Q
    write_word(4'd5, 16'h5555);
    read_word(4'd5);
    check("row 5 reads 5555", Q === 16'h5555);
    cycle(1'b1, 1'b1, 4'd5, 4'd5, 16'hAAAA);
    check("write-through read turns Q from 5555 to AAAA", Q === 16'hAAAA);
    read_word(4'd5);
    check("row 5 holds AAAA after the write-through", Q === 16'hAAAA);
    cycle(1'b1, 1'b1, 4'd5, 4'd5, 16'h5555);
    check("write-through read turns Q from AAAA to 5555", Q === 16'h5555);
    cycle(1'b1, 1'b1, 4'd5, 4'd3, 16'h0F0F);
    check("a read beside a write returns the read row", Q === 16'hBEEF);

    // Q within the access window, reading BEEF over 0F0F
    read_word(4'd5);
    WE = 1'b0;
    RE = 1'b1;
    RA = 4'd3;
    #(PERIOD / 2) CLK = 1'b1;
    #0.2 check("Q holds the old word before the hold time", Q === 16'h0F0F);
    #0.3 check("Q is X after the hold time", Q === 16'hxxxx);
    #3.4 check("Q is still X just before the access time", Q === 16'hxxxx);
    #0.2 check("Q is the word just after the access time", Q === 16'hBEEF);
    #0.9 CLK = 1'b0;

    // A zero-delay change in the edge's own time step is no violation
    violations = dut.violations;
    WE = 1'b1;
    RE = 1'b0;
    WA = 4'd6;
    D  = 16'h6666;
    #(PERIOD / 2) CLK = 1'b1;
    WE <= 1'b0;
    WA <= 4'd0;
    D  <= 16'h0000;
    #(PERIOD / 2) CLK = 1'b0;
    read_word(4'd6);
    check("inputs that change after the edge as from flops", dut.violations == violations && Q === 16'h6666);

    // Setup
    violations = dut.violations;
    WE = 1'b0;
    D  = 16'h1111;
    #(PERIOD / 2 - 0.5) D = 16'h2222;
    #0.5 CLK = 1'b1;
    #(PERIOD / 2) CLK = 1'b0;
    check("D late under WE low is no violation", dut.violations == violations);

    WE = 1'b1;
    WA = 4'd7;
    D  = 16'h00FF;
    #(PERIOD / 2 - 0.5) D = 16'h0FFF;
    #0.5 CLK = 1'b1;
    #(PERIOD / 2) CLK = 1'b0;
    check("a setup violation on D is detected", dut.violations == violations + 1);
    read_word(4'd7);
    check("the late D bits are X in the written row", Q === 16'b0000_xxxx_1111_1111);

    // Hold
    violations = dut.violations;
    WE = 1'b0;
    RE = 1'b1;
    RA = 4'd3;
    #(PERIOD / 2) CLK = 1'b1;
    #0.1 RA = 4'd5;
    #(PERIOD / 2 - 0.1) CLK = 1'b0;
    check("a hold violation on RA is detected", dut.violations == violations + 1);
    check("the read under the hold violation gives X", Q === 16'hxxxx);

    // Least CLK high time
    violations = dut.violations;
    cycle(1'b1, 1'b0, 4'd9, 4'd0, 16'h9999, 3.0);
    read_word(4'd9);
    check("a CLK high time of 3 ns is detected", dut.violations == violations + 1);
    check("the write under the short high time leaves X", Q === 16'hxxxx);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
