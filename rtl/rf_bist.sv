// rf_bist runs March C- once over the register file when the synchronised TM
// first rises after reset, first with 16'h0000 and 16'hFFFF as data and then
// with 16'h5555 and 16'hAAAA, one read or one write a cycle, and checks each
// read's Q at the next rising edge. Its registers run on a clock gated by the
// synchronised TM, and while TM is low the RF_* pins pass the functional pins
// straight through.
//
// TM passes a two-stage synchroniser, so tm_sync stays high for the rising
// edge where the first stage samples TM low and for the edge after it. At both
// edges the gated clock ticks and the register file takes a BIST operation,
// first the one on its pins when TM fell and then the next in March C- order,
// each a read or a write at the element's address with its data. A read taken
// at the first of them is still checked at the second, and one taken at the
// second goes unchecked. From the third edge the RF_* pins carry the
// functional pins and the gated clock stays off. A TM that falls early in a
// cycle is sampled at the next rising edge, so the host leaves WE and RE low
// for the first two rising edges after TM falls, and a fall that the first
// stage misses at an edge moves both one cycle later. The run is abandoned,
// and when TM rises again the BIST stays idle with BIST_DONE low, holding any
// failure already found, until RST_N goes low.

module rf_bist (
  input  logic        CLK, RST_N, TM,
  input  logic        WE, RE,
  input  logic [3:0]  WA, RA,
  input  logic [15:0] D,
  output logic        RF_WE, RF_RE,
  output logic [3:0]  RF_WA, RF_RA,
  output logic [15:0] RF_D,
  input  logic [15:0] RF_Q,
  output logic        BIST_DONE, BIST_FAIL,
  output logic [3:0]  BIST_ADDR
);

  typedef enum logic [1:0] {IDLE, RUN, DONE, STOP} state_t;

  // TM synchroniser and its last value, on the ungated clock
  logic tm_meta, tm_sync, tm_last;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      tm_meta <= 1'b0;
      tm_sync <= 1'b0;
      tm_last <= 1'b0;
    end else begin
      tm_meta <= TM;
      tm_sync <= tm_meta;
      tm_last <= tm_sync;
    end

  // Gated clock, ticking only at edges where tm_sync is high
  logic gclk;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(tm_sync), .CLK(CLK), .GCLK(gclk));

  // The first gated edge of each TM high period sees tm_last low. Any
  // operation left from before a TM fall is dropped at that edge, so that a
  // stale read or write never reaches the macro and a stale check never fails.
  logic first_edge;
  assign first_edge = !tm_last;

  // March state
  state_t     state;
  logic [2:0] element;
  logic       background;
  logic [3:0] address;
  logic       second;

  function automatic logic descending(input logic [2:0] index);
    descending = index == 3'd3 || index == 3'd4;
  endfunction

  function automatic logic [15:0] word(input logic alternate, input logic one);
    word = alternate ? (one ? 16'hAAAA : 16'h5555) : {16{one}};
  endfunction

  // Elements 0 to 5: w0, r0 w1 up, r1 w0 up, r0 w1 down, r1 w0 down, r0
  logic active, down, two_ops, reading, writing, write_one, last_op, last_address;
  logic [2:0] next_element;
  logic next_down;

  assign active       = state == RUN && !first_edge;
  assign down         = descending(element);
  assign two_ops      = element != 3'd0 && element != 3'd5;
  assign reading      = active && (two_ops ? !second : element == 3'd5);
  assign writing      = active && (two_ops ? second : element == 3'd0);
  assign write_one    = element[0];
  assign last_op      = !two_ops || second;
  assign last_address = down ? address == 4'd0 : address == 4'd15;
  assign next_element = element + 3'd1;
  assign next_down    = descending(next_element);

  always_ff @(posedge gclk or negedge RST_N)
    if (!RST_N) begin
      state      <= IDLE;
      element    <= 3'd0;
      background <= 1'b0;
      address    <= 4'd0;
      second     <= 1'b0;
    end else begin
      case (state)
        IDLE: state <= RUN;
        RUN:
          if (first_edge)
            state <= STOP;
          else if (!last_op)
            second <= 1'b1;
          else begin
            second <= 1'b0;
            if (!last_address)
              address <= down ? address - 4'd1 : address + 4'd1;
            else if (element != 3'd5) begin
              element <= next_element;
              address <= next_down ? 4'd15 : 4'd0;
            end else if (!background) begin
              background <= 1'b1;
              element    <= 3'd0;
              address    <= 4'd0;
            end else
              state <= DONE;
          end
        default: ;
      endcase
    end

  // Read check, one edge after the read
  logic       check, check_one, check_background;
  logic [3:0] check_address;

  always_ff @(posedge gclk or negedge RST_N)
    if (!RST_N) begin
      check            <= 1'b0;
      check_one        <= 1'b0;
      check_background <= 1'b0;
      check_address    <= 4'd0;
      BIST_FAIL        <= 1'b0;
      BIST_ADDR        <= 4'd0;
    end else begin
      check            <= reading;
      check_one        <= !write_one;
      check_background <= background;
      check_address    <= address;
      if (check && !first_edge && RF_Q != word(check_background, check_one)) begin
        BIST_FAIL <= 1'b1;
        if (!BIST_FAIL)
          BIST_ADDR <= check_address;
      end
    end

  // Done only once the last read's check has been made
  assign BIST_DONE = state == DONE && !check;

  // Functional mux
  always_comb
    if (tm_sync) begin
      RF_WE = writing;
      RF_RE = reading;
      RF_WA = address;
      RF_RA = address;
      RF_D  = word(background, write_one);
    end else begin
      RF_WE = WE;
      RF_RE = RE;
      RF_WA = WA;
      RF_RA = RA;
      RF_D  = D;
    end

endmodule

// Black box of the kit's clock gate for tools that read this file without the
// kit. It stands under the kit model's own guard, so a simulation that compiles
// the kit's model first uses that model.
`ifndef SKY130_FD_SC_HD__DLCLKP_1_V
(* blackbox *)
module sky130_fd_sc_hd__dlclkp_1 (
  output GCLK,
  input  GATE,
  input  CLK
);
endmodule
`endif
