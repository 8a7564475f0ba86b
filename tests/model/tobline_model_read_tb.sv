// tobline_model_read_tb: the timed model's own read access, RWLS rise to DOUT rise.
//
// tools/model_read_access.py compiles this bench with rtl/tobline_model.sv in Icarus
// (iverilog -g2012) and sets the model's read-path parameters from the corner's block
// simulations with -P (tobline_model_read_tb.T_DEC_NS=...). Without them the bench stops: a
// model timed by its defaults is not the corner's.
//
// The pins follow the plan's timing table (tools/stim.py): after the clear, a write of 0xF to
// the farthest word (RA = 0, CA = 3; bit 3 sits in column 15, row 0, as in the read_access
// bench), then its read. The read's strobes RWLS and RDE rise 1.5 ns into the cycle and are held
// high for HOLD_NS, not dropped at 10 ns, so that a slow corner's model still shows its whole
// access (the transistor bench reads the window's end there).
//
// Prints, for the command bench:
//   model_access_ns  RWLS rise to the last DOUT bit's rise
//   model_read_ok    1 when DOUT was 0 before the read and 0xF after it
//   model_violations the protocol violations that the model counted (none in this sequence)
`timescale 1ns/1ps

module tobline_model_read_tb;
  // the model's read-path parameters (ns), from the block simulations; NOT_GIVEN until set
  localparam real NOT_GIVEN = -1.0e9;
  parameter real T_DEC_NS   = NOT_GIVEN;
  parameter real T_WL_NS    = NOT_GIVEN;
  parameter real T_LRBL_NS  = NOT_GIVEN;
  parameter real T_GRBL_NS  = NOT_GIVEN;
  parameter real T_SENSE_NS = NOT_GIVEN;

  localparam real PERIOD   = 20.0;   // ns, 50 MHz
  localparam real T_STROBE = 1.5;    // strobes rise after the cycle's start
  localparam real T_FALL   = 10.0;   // and fall at the falling clock edge
  localparam real HOLD_NS  = 200.0;  // the read's strobes held high this long
  localparam logic [3:0] WORD_RA = 4'd0;
  localparam logic [1:0] WORD_CA = 2'd3;

  logic [3:0] RA = '0;
  logic [1:0] CA = '0;
  logic [3:0] DIN = '0;
  logic CLE = 1'b1, DRN = 1'b0, RDE = 1'b0, WWLS = 1'b0, RWLS = 1'b0, CLR = 1'b1;
  wire  [3:0] DOUT;

  tobline_model #(
    .T_DEC_NS(T_DEC_NS), .T_WL_NS(T_WL_NS), .T_LRBL_NS(T_LRBL_NS),
    .T_GRBL_NS(T_GRBL_NS), .T_SENSE_NS(T_SENSE_NS)
  ) dut (
    .RA(RA), .CA(CA), .DIN(DIN), .CLE(CLE), .DRN(DRN), .RDE(RDE), .WWLS(WWLS), .RWLS(RWLS),
    .CLR(CLR), .DOUT(DOUT)
  );

  real t_rwls, t_bit[4], access;
  logic [3:0] risen = '0;
  logic ok;

  for (genvar b = 0; b < 4; b++) begin : g_rise
    always @(posedge DOUT[b]) if (RWLS && !risen[b]) begin
      t_bit[b] = $realtime;
      risen[b] = 1'b1;
    end
  end

  initial begin
    if (T_DEC_NS == NOT_GIVEN || T_WL_NS == NOT_GIVEN || T_LRBL_NS == NOT_GIVEN ||
        T_GRBL_NS == NOT_GIVEN || T_SENSE_NS == NOT_GIVEN)
      $fatal(1, "tobline_model_read_tb: a read-path parameter was not given (-P)");
    // the clear for one cycle, then one idle cycle (the sequencer's reset)
    #(PERIOD) CLR = 1'b0;
    #(PERIOD);
    // write 0xF to the farthest word
    RA = WORD_RA; CA = WORD_CA; DIN = 4'hF; CLE = 1'b0;
    #(T_STROBE) {RWLS, DRN, WWLS} = 3'b111;
    #(T_FALL - T_STROBE) {RWLS, DRN, WWLS} = 3'b000;
    CLE = 1'b1;
    #(PERIOD - T_FALL);
    // read it
    #(T_STROBE);
    ok = (DOUT === 4'h0);
    {RWLS, RDE} = 2'b11;
    t_rwls = $realtime;
    #(HOLD_NS);
    ok = ok && (risen === 4'hF) && (DOUT === 4'hF);
    {RWLS, RDE} = 2'b00;
    if (risen != 4'hF)
      $fatal(1, "tobline_model_read_tb: DOUT = %b, not 1111, %0.1f ns after RWLS", DOUT,
             HOLD_NS);
    access = 0.0;
    for (int b = 0; b < 4; b++) if (t_bit[b] - t_rwls > access) access = t_bit[b] - t_rwls;
    $display("model_access_ns = %0.4f", access);
    $display("model_read_ok = %0d", ok);
    $display("model_violations = %0d", dut.violations);
    $finish;
  end
endmodule
