// Self-checking bench of the BIST through the welkin_regfile top level
//
// One run is one case of tests/cases/bist_faults.txt. The bench resets the IP,
// raises TM and waits for BIST_DONE, while a monitor on the macro's pins counts
// what the BIST issues. After TM drops mid-run the BIST may still reach the
// register file at TM_FALL_IDLE rising edges, the idle cycles that the
// datasheet asks of the host. From the next edge until TM rises again the
// macro's pins must carry the functional pins, and each edge where they do not
// is a protocol error. tb/run_rtl.sh judges the line that begins with result.
//
// | Plusarg | Meaning |
// |---|---|
// | +drop=N | drop TM N cycles after it rises, write and read a row through the functional pins once the idle cycles have passed, and raise TM again 10 cycles after the drop |
// | +functional | after the run, write and read through the functional pins |
//
// The register file is its view, rtl/regfile_model.sv, with a fault from the
// plusargs of tb/regfile_faults.sv. The view returns the new data for a read of
// the row written in the same cycle, which the BIST must never issue, so the
// bench counts such cycles itself as protocol errors, with the edges that carry
// an unknown control and the view's timing violations.

`timescale 1ns / 1ps

module tb_welkin;

  localparam realtime PERIOD = 10.0;  // 100 MHz
  localparam int MARCH_OPS = 160;     // a port's operations over both backgrounds
  localparam int RUN_LIMIT = 400;     // cycles, above the 320 of a whole run
  localparam int TM_FALL_IDLE = 2;    // the synchroniser's two edges, rtl/rf_bist.sv

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        TM = 1'b0;
  logic        WE = 1'b0, RE = 1'b0;
  logic [3:0]  WA = 4'd0, RA = 4'd0;
  logic [15:0] D = 16'h0000;
  logic [2:0]  TRIM = 3'd4;  // default code, unused by the model
  logic        VREF = 1'b1;  // unused by the model
  wire  [15:0] Q;
  wire         BIST_DONE, BIST_FAIL;
  wire  [3:0]  BIST_ADDR;

  welkin_regfile top (.*);

  regfile_faults faults (.CLK, .WE(top.rf_we), .WA(top.rf_wa), .D(top.rf_d));

  always #(PERIOD / 2) CLK = ~CLK;

  // Monitor of the macro's pins from TM's rise
  logic counting = 1'b0;
  logic resumed = 1'b0;
  logic dropped = 1'b0;
  int writes = 0, reads = 0, both = 0, late_ops = 0, unknown_checks = 0;
  int edges_after_fall = 0, ops_after_fall = 0, bist_after_idle = 0;

  function automatic logic functional_through();
    functional_through = top.rf_we === WE && top.rf_re === RE
                      && (WE !== 1'b1 || (top.rf_wa === WA && top.rf_d === D))
                      && (RE !== 1'b1 || top.rf_ra === RA);
  endfunction

  always @(posedge CLK)
    if (counting) begin
      if (dropped)
        edges_after_fall++;
      if (dropped && edges_after_fall > TM_FALL_IDLE) begin
        if (!functional_through()) begin
          bist_after_idle++;
          $display("edge %0d after TM fell: the macro's pins do not carry the functional pins", edges_after_fall);
        end
      end else begin
        if (top.rf_we === 1'b1) writes++;
        if (top.rf_re === 1'b1) reads++;
        if (top.rf_we === 1'b1 && top.rf_re === 1'b1) both++;
        if (dropped && (top.rf_we !== 1'b0 || top.rf_re !== 1'b0)) ops_after_fall++;
        if (resumed && (top.rf_we !== 1'b0 || top.rf_re !== 1'b0)) late_ops++;
      end
      if (top.bist.check && !top.bist.first_edge && $isunknown(Q)) unknown_checks++;
    end

  // Register file pins over the whole run
  int write_through_reads = 0, unknown_controls = 0;

  always @(posedge CLK) begin
    if ($isunknown(top.rf_we) || $isunknown(top.rf_re)
        || top.rf_we === 1'b1 && $isunknown(top.rf_wa) || top.rf_re === 1'b1 && $isunknown(top.rf_ra))
      unknown_controls++;
    if (top.rf_we === 1'b1 && top.rf_re === 1'b1 && top.rf_wa === top.rf_ra)
      write_through_reads++;
  end

  // Functional pins
  int functional_errors = 0;

  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    @(negedge CLK);
    WE = 1'b1;
    WA = address;
    D  = data;
    @(negedge CLK);
    WE = 1'b0;
  endtask

  task automatic read_word(input logic [3:0] address, input logic [15:0] expected);
    @(negedge CLK);
    RE = 1'b1;
    RA = address;
    @(negedge CLK);
    RE = 1'b0;
    if (Q !== expected) begin
      functional_errors++;
      $display("functional read of row %0d gave %h, expected %h", address, Q, expected);
    end
  endtask

  int drop = 0;
  int protocol_errors;

  initial begin
    void'($value$plusargs("drop=%d", drop));

    // Reset, falling from X so that the asynchronous reset sees an edge
    #1 RST_N = 1'b0;
    repeat (4) @(negedge CLK);
    RST_N = 1'b1;
    repeat (3) @(posedge CLK);

    // TM rises between edges, as from a tester
    #2 TM = 1'b1;
    counting = 1'b1;
    if (drop > 0) begin
      repeat (drop) @(posedge CLK);
      #2 TM = 1'b0;
      dropped = 1'b1;
      // A host write and read right after the idle cycles
      repeat (TM_FALL_IDLE) @(posedge CLK);
      write_word(4'd3, 16'h1234);
      read_word(4'd3, 16'h1234);
      wait (edges_after_fall == 10);
      #2 TM = 1'b1;
      dropped = 1'b0;
      resumed = 1'b1;
      repeat (RUN_LIMIT) @(posedge CLK);
    end else begin
      fork
        wait (BIST_DONE === 1'b1);
        repeat (RUN_LIMIT) @(posedge CLK);
      join_any
      disable fork;
      repeat (4) @(posedge CLK);
    end
    #2 TM = 1'b0;
    counting = 1'b0;

    // Pass-through after the run. Row 0 holds 16'h5555 from the last element.
    if ($test$plusargs("functional")) begin
      repeat (4) @(posedge CLK);
      write_word(4'd3, 16'h1234);
      write_word(4'd9, 16'hBEEF);
      read_word(4'd3, 16'h1234);
      read_word(4'd9, 16'hBEEF);
      read_word(4'd0, 16'h5555);
    end

    protocol_errors = both + late_ops + unknown_checks + functional_errors + bist_after_idle
                    + write_through_reads + unknown_controls + top.array.violations;
    if (BIST_DONE === 1'b1 && (writes != MARCH_OPS || reads != MARCH_OPS))
      protocol_errors++;
    $display("ops writes=%0d reads=%0d both=%0d late_ops=%0d unknown_checks=%0d write_through_reads=%0d unknown_controls=%0d timing_violations=%0d functional_errors=%0d",
             writes, reads, both, late_ops, unknown_checks, write_through_reads,
             unknown_controls, top.array.violations, functional_errors);
    if (drop > 0)
      $display("drop ops_after_fall=%0d idle_edges=%0d bist_after_idle=%0d",
               ops_after_fall, TM_FALL_IDLE, bist_after_idle);
    $display("result done=%b fail=%b address=%0d protocol_errors=%0d",
             BIST_DONE, BIST_FAIL, BIST_ADDR, protocol_errors);
    $finish;
  end

endmodule
