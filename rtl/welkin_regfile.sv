// welkin-regfile top level, logic view

module welkin_regfile (
  input  wire        CLK, WE, RE,
  input  wire [3:0]  WA, RA,
  input  wire [15:0] D,
  output wire [15:0] Q,
  input  wire [2:0]  TRIM,
  input  wire        VREF,
  input  wire        TM, RST_N,
  output wire        BIST_DONE, BIST_FAIL,
  output wire [3:0]  BIST_ADDR
);

  wire        rf_we, rf_re;
  wire [3:0]  rf_wa, rf_ra;
  wire [15:0] rf_d;

  rf_bist bist (
    .CLK(CLK), .RST_N(RST_N), .TM(TM),
    .WE(WE), .RE(RE), .WA(WA), .RA(RA), .D(D),
    .RF_WE(rf_we), .RF_RE(rf_re), .RF_WA(rf_wa), .RF_RA(rf_ra), .RF_D(rf_d),
    .RF_Q(Q),
    .BIST_DONE(BIST_DONE), .BIST_FAIL(BIST_FAIL), .BIST_ADDR(BIST_ADDR)
  );

  regfile array (
    .CLK(CLK), .WE(rf_we), .RE(rf_re), .WA(rf_wa), .RA(rf_ra),
    .D(rf_d), .Q(Q), .TRIM(TRIM), .VREF(VREF)
  );

endmodule

// Transistor macro (circuits/regfile.spice). A simulation defines
// WELKIN_REGFILE_MODEL to put its behavioural view, rtl/regfile_model.sv, in
// its place.
`ifndef WELKIN_REGFILE_MODEL
(* blackbox *)
module regfile (
  input  wire        CLK, WE, RE,
  input  wire [3:0]  WA, RA,
  input  wire [15:0] D,
  output wire [15:0] Q,
  input  wire [2:0]  TRIM,
  input  wire        VREF
);
endmodule
`endif
