// tobline_seq: access sequencer of the Tobline macro (tobline_macro).
//
// One access a 20 ns cycle of CLK (50 MHz, 50 % duty). The command (CEN, WEN, A, D) is sampled
// at the rising edge of CLK; times below are from that edge.
//
//   pin             write cycle              read cycle               idle (CEN high)
//   RA, CA          A[5:2], A[1:0] from 0    A[5:2], A[1:0] from 0    unchanged
//   DIN             D from 0                 unchanged                unchanged
//   CLE             low from 0 to 10         high                     high
//   RWLS            high from tS to 10       high from tS to 10       low
//   DRN, WWLS       high from tS to 10       low                      low
//   RDE             low                      high from tS to 10       low
//   Q               held                     DOUT latched at 10       held
//
// tS is the decoder-settle delay: one of the kit's delay cells (about 0.5 ns at tt, 1.2 V)
// between CLK and CLKS, the clock of the strobe flip-flops. The macro orders the write itself
// (LD valid, LSBD drive, WWL open, DONE) and opens a read wordline three gate delays after
// its row address settles, so no longer lead is needed (doc/plan-changes.md, C8).
//
// DIN is loaded on writes only: a read leaves it as the last write set it, so that reads do not
// swing the LSBD slices' data inputs.
//
// Strobes. DRN, WWLS, RWLS and RDE are each the Q output of a flip-flop of their own, with no gate
// after it (design review P7: a glitch on DRN and WWLS in a read writes the word). Each strobe
// flop is clocked by CLKS, so it rises tS after the rising edge when its command bit is set, and
// is cleared asynchronously by a pulse that starts at the falling edge of CLK and lasts tP, the
// chain of two delay cells (CLK low while CLKD is still high), so it falls at the falling edge.
// The clear pulse ends some 8 ns before the next CLKS edge, so the flops' recovery and removal
// are ordinary checks. CLE is the same kind of flop, set by the same pulse and clocked by CLK
// itself, loaded with the complement of the write command: it falls at the rising edge and
// rises at the falling edge. The strobe flops load the command from three latches that are
// transparent while CLK is low and close at its rising edge: their outputs hold through the
// high half, so the strobe flops' setup is an ordinary check from the latches' opening at the
// falling edge before, and tS need not outlast any clock-to-Q (doc/plan-changes.md, C8).
//
// Power-up rule. RST_N low (asynchronous): strobes low, CLE high, CLR high, Q = 0, RA = CA = DIN
// = 0; RST_N is to stay low over at least one rising edge of a running CLK. CLR holds the
// macro's self-timed write latches low, every wordline closed and the equalize off. RST_N's
// release is synchronised by two flip-flops: CLR falls at the second rising edge of CLK after
// RST_N rises, the cycle that begins at that edge is idle whatever the command,
// and commands are accepted from the next rising edge on.
//
// Synthesis defines TOBLINE_SEQ_CELLS: the delay chain, the command latches with their hold
// cells and the CLE and strobe flops are then the kit's cells, instantiated by name and kept
// (yosys keep, dont_touch), so that neither synthesis nor the resizer removes, merges or
// resizes them. Without the define (RTL simulation) the behavioural delays TS_NS and TP_NS
// stand in for the first cell and for both.

`timescale 1ns/1ps

module tobline_seq (
  input  logic       CLK,    // 50 MHz, 50 % duty
  input  logic       RST_N,  // asynchronous reset, active low
  input  logic       CEN,    // active low: an access this cycle
  input  logic       WEN,    // active low: write; high: read
  input  logic [5:0] A,      // RA = A[5:2], CA = A[1:0]
  input  logic [3:0] D,      // write data
  input  logic [3:0] DOUT,   // read data from the macro
  output logic [3:0] RA,
  output logic [1:0] CA,
  output logic [3:0] DIN,
  output logic       CLE,    // equalize enable, low in a write's access half
  output logic       DRN,    // LSBD drive strobe (write)
  output logic       RDE,    // read enable (read)
  output logic       WWLS,   // write wordline strobe (write)
  output logic       RWLS,   // read wordline strobe (read and write)
  output logic       CLR,    // macro clear, high from reset until released
  output logic [3:0] Q       // read data, latched at the falling edge of a read cycle
);

  // Behavioural stand-ins for the delay cells (RTL simulation only): the strobes' clock after
  // one, the clear pulse's end after two.
  parameter real TS_NS = 0.5;
  parameter real TP_NS = 1.05;

  // ---------------------------------------------------------------------------------------
  // Decoder-settle delay: CLKS is CLK delayed by tS (one cell), CLKD by tP (two cells).
  logic clks, clkd;

`ifdef TOBLINE_SEQ_CELLS
  // Two dlymetal6s6s_1 cells: both together about 1.05 ns at tt (1.2 V, 27 C) and 0.55 ns at
  // ff_hot (1.32 V, 70 C) on the kit's cell SPICE, and 3.1 ns at ss_cold (1.14 V, 0 C) as loaded
  // in the pattern benches, 1.6 ns of it the first's. CLKS, after the first, clocks the strobe
  // flops: the address flops and the strobe flops are alike, so RA leads the strobes at the
  // pins by one cell, and the macro's read wordline strobe follows RWLS by three gate delays
  // more than the row address takes to its predecoder, so any lead settles the decode. With
  // both cells before the strobe flops (and their 2.2 ns clock-to-Q there) RWLS rose 5.3 ns
  // after the edge at ss_cold and DOUT as Q's clock fell (doc/failures.md, F23). CLKD, after
  // the second, ends the clear pulse, which so lasts both cells' fall delays. Cells with
  // only 0.15 um channels: the kit's dlygate4sd* and clkdlybuf4s50 use 0.5 um hvt pMOS, whose
  // ss model misbehaves in ngspice. (dont_touch = 1: OpenROAD reads the attribute as a number.)
  (* keep, dont_touch = 1 *) sky130_fd_sc_hd__dlymetal6s6s_1 u_dly0 (.A(CLK),  .X(clks));
  (* keep, dont_touch = 1 *) sky130_fd_sc_hd__dlymetal6s6s_1 u_dly1 (.A(clks), .X(clkd));
`else
  assign #(TS_NS) clks = CLK;
  assign #(TP_NS) clkd = CLK;
`endif

  // Clear pulse, active low: low from the falling edge of CLK for tP (CLK low, CLKD high), or
  // while RST_N is low. CLK and CLKD never switch together, so it has no hazard at the rising
  // edge.
  logic fall_n;
  assign fall_n = RST_N & (CLK | ~clkd);

  // ---------------------------------------------------------------------------------------
  // Reset synchroniser: CLR falls at the second rising edge after RST_N rises.
  logic sync1;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) sync1 <= 1'b0;
    else        sync1 <= 1'b1;

  logic clr_q;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) clr_q <= 1'b1;
    else        clr_q <= ~sync1;

  assign CLR = clr_q;

  // A command is accepted only after CLR was low at the edge: the cycle in which CLR falls is
  // idle.
  logic acc, wr_n, rd_n;
  assign acc  = ~clr_q & ~CEN;
  assign wr_n = acc & ~WEN;
  assign rd_n = acc &  WEN;

  // ---------------------------------------------------------------------------------------
  // Command latches, transparent while CLK is low, closed at the rising edge: they hold the
  // command sampled at that edge through the high half, for the strobe flops (CLKS, tS
  // later). No reset: CLR is high through reset, so the command decodes to none while RST_N is
  // low and the latches follow it in every low half; until then the strobe flops are held
  // cleared by RST_N.
  logic wr_l, rd_l, acc_l;
`ifdef TOBLINE_SEQ_CELLS
  // Latches by name (dlxtn: transparent while GATE_N is low), each behind two buffers that
  // hold its D past the latch's closing: the latches close at CLK's rise through the clock
  // tree, later than a command input, held 0.5 ns after the edge (flow/constraint.sdc), may
  // change, and the flow's hold repair leaves latch D pins alone. Kept, so that synthesis
  // neither merges the latches nor drops the buffers. The path from CEN and WEN through the
  // decode, the buffers and the open latch takes some 6.6 ns at ss_cold (1.14 V, 0 C): the
  // command must stand from the falling edge before, as the constraint has it.
  logic wr_m, rd_m, acc_m, wr_h, rd_h, acc_h;
  (* keep, dont_touch = 1 *) sky130_fd_sc_hd__buf_1 u_hld_wr0  (.A(wr_n),  .X(wr_m));
  (* keep, dont_touch = 1 *) sky130_fd_sc_hd__buf_1 u_hld_wr1  (.A(wr_m),  .X(wr_h));
  (* keep, dont_touch = 1 *) sky130_fd_sc_hd__buf_1 u_hld_rd0  (.A(rd_n),  .X(rd_m));
  (* keep, dont_touch = 1 *) sky130_fd_sc_hd__buf_1 u_hld_rd1  (.A(rd_m),  .X(rd_h));
  (* keep, dont_touch = 1 *) sky130_fd_sc_hd__buf_1 u_hld_acc0 (.A(acc),   .X(acc_m));
  (* keep, dont_touch = 1 *) sky130_fd_sc_hd__buf_1 u_hld_acc1 (.A(acc_m), .X(acc_h));
  (* keep, dont_touch = 1 *) sky130_fd_sc_hd__dlxtn_1 u_lat_wr  (.D(wr_h),  .GATE_N(CLK), .Q(wr_l));
  (* keep, dont_touch = 1 *) sky130_fd_sc_hd__dlxtn_1 u_lat_rd  (.D(rd_h),  .GATE_N(CLK), .Q(rd_l));
  (* keep, dont_touch = 1 *) sky130_fd_sc_hd__dlxtn_1 u_lat_acc (.D(acc_h), .GATE_N(CLK), .Q(acc_l));
`else
  always_latch
    if (!CLK) begin
      wr_l  = wr_n;
      rd_l  = rd_n;
      acc_l = acc;
    end
`endif

  // The read command again in a flip-flop loaded at the rising edge, for the Q flops' clock
  // alone: it changes only while CLK is high, so the clock has no glitch (the latch's output
  // follows the next command through the low half, when that clock must stay still). No
  // reset, as for the latches: the first rising edge under reset loads 0.
  logic rd_q;
  always_ff @(posedge CLK) rd_q <= rd_n;

  // Address and data: held while idle (no toggling into the macro); DIN on writes only.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      RA <= '0;
      CA <= '0;
    end else if (acc) begin
      RA <= A[5:2];
      CA <= A[1:0];
    end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)    DIN <= '0;
    else if (wr_n) DIN <= D;

  // ---------------------------------------------------------------------------------------
  // CLE and the strobes: one flop each, whose Q is the pin. CLE (set by the pulse, clocked by
  // CLK, loaded with the complement of the write command) falls at the rising edge of a write
  // and rises at the falling edge. DRN, WWLS, RWLS and RDE (cleared by the pulse, clocked by
  // CLKS) rise tS after the rising edge and fall at the falling edge. With the kit's cells the
  // flops are instantiated by name and kept: synthesis would otherwise merge DRN's and WWLS's
  // equal flops into one driving both pins, and the resizer could put a buffer after them.
  logic       cle_d;
  logic [3:0] stb_d, stb_q;   // DRN, WWLS, RWLS, RDE
  assign cle_d = ~wr_n;
  assign stb_d = {rd_l, acc_l, wr_l, wr_l};

`ifdef TOBLINE_SEQ_CELLS
  // dfstp_2 / dfrtp_2: the pins' load is the macro's input (at most 10 fF) and a short wire.
  (* keep, dont_touch = 1 *)
  sky130_fd_sc_hd__dfstp_2 u_cle  (.CLK(CLK),  .D(cle_d),    .SET_B(fall_n),   .Q(CLE));
  (* keep, dont_touch = 1 *)
  sky130_fd_sc_hd__dfrtp_2 u_drn  (.CLK(clks), .D(stb_d[0]), .RESET_B(fall_n), .Q(stb_q[0]));
  (* keep, dont_touch = 1 *)
  sky130_fd_sc_hd__dfrtp_2 u_wwls (.CLK(clks), .D(stb_d[1]), .RESET_B(fall_n), .Q(stb_q[1]));
  (* keep, dont_touch = 1 *)
  sky130_fd_sc_hd__dfrtp_2 u_rwls (.CLK(clks), .D(stb_d[2]), .RESET_B(fall_n), .Q(stb_q[2]));
  (* keep, dont_touch = 1 *)
  sky130_fd_sc_hd__dfrtp_2 u_rde  (.CLK(clks), .D(stb_d[3]), .RESET_B(fall_n), .Q(stb_q[3]));
`else
  always_ff @(posedge CLK or negedge fall_n)
    if (!fall_n) CLE <= 1'b1;
    else         CLE <= cle_d;

  always_ff @(posedge clks or negedge fall_n)
    if (!fall_n) stb_q <= '0;
    else         stb_q <= stb_d;
`endif

  assign {RDE, RWLS, WWLS, DRN} = stb_q;

  // ---------------------------------------------------------------------------------------
  // Read data: loaded from DOUT at the falling edge of a read cycle, held otherwise. The Q
  // flops' clock QCLK = CLK or (RST_N and not rd_q) falls only with CLK, in a read cycle or
  // while RST_N is low (so that a reset held from time 0 clears Q in an RTL simulation too).
  // rd_q changes just after the rising edge, while CLK is high, so QCLK has no glitch. DOUT
  // goes straight to the flops' D, with no hold multiplexer on the macro's read path.
  logic qclk;
  assign qclk = CLK | (RST_N & ~rd_q);

  always_ff @(negedge qclk or negedge RST_N)
    if (!RST_N) Q <= '0;
    else        Q <= DOUT;

endmodule
