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
// tS is the decoder-settle delay: a chain of the kit's delay cells (about 1 ns at tt, 1.2 V)
// between CLK and CLKD, the clock of the strobe flip-flops. The macro orders the write itself
// (LD valid, LSBD drive, WWL open, DONE), so no longer chain is needed.
//
// DIN is loaded on writes only: a read leaves it as the last write set it, so that reads do not
// swing the LSBD slices' data inputs.
//
// Strobes. DRN, WWLS, RWLS and RDE are each the Q output of a flip-flop of their own, with no gate
// after it (design review P7: a glitch on DRN and WWLS in a read writes the word). Each strobe
// flop is clocked by CLKD, so it rises tS after the rising edge when its command bit is set, and
// is cleared asynchronously by a pulse that starts at the falling edge of CLK and lasts tS
// (CLK low while CLKD is still high), so it falls at the falling edge. The clear pulse ends 8.5 ns
// before the next CLKD edge, so the flops' recovery and removal are ordinary checks. CLE is the
// same kind of flop, set by the same pulse and clocked by CLK itself, loaded with the complement of
// the write command: it falls at the rising edge and rises at the falling edge. The command
// flops (loaded at CLK) feed the strobe flops (clocked at CLKD, tS later) within the same cycle:
// the flow's constraint gives that path a setup multicycle of 0 (flow/constraint.sdc).
//
// Power-up rule. RST_N low (asynchronous): strobes low, CLE high, CLR high, Q = 0, RA = CA = DIN
// = 0; RST_N is to stay low over at least one rising edge of a running CLK. CLR holds the
// macro's self-timed write latches low, every wordline closed and the equalize off. RST_N's release is synchronised by two flip-flops: CLR falls at the second rising
// edge of CLK after RST_N rises, the cycle that begins at that edge is idle whatever the command,
// and commands are accepted from the next rising edge on.
//
// Synthesis defines TOBLINE_SEQ_CELLS: the delay chain is then made of the kit's cells,
// instantiated by name and kept (yosys keep, dont_touch), so that neither synthesis nor the
// resizer removes or resizes it. Without the define (RTL simulation) a behavioural delay of
// TS_NS stands in for it.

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

  // Behavioural stand-in for the delay chain (RTL simulation only).
  parameter real TS_NS = 1.05;

  // ---------------------------------------------------------------------------------------
  // Decoder-settle delay: CLKD is CLK delayed by tS.
  logic clkd;

`ifdef TOBLINE_SEQ_CELLS
  // Two dlymetal6s6s_1 cells, 1.05 ns at tt (1.2 V, 27 C), 2.9 ns at ss_cold (1.14 V, 0 C) and
  // 0.55 ns at ff_hot (1.32 V, 70 C) on the kit's cell SPICE. The address flops and the strobe
  // flops are alike, so RA leads the strobes at the pins by tS: the macro's strobe-gated
  // predecoder is as deep as its address path, so any lead settles the decode, and 0.55 ns at
  // ff_hot is several gate delays. The longer 1.5 ns (three cells) would put DOUT after the
  // falling edge at ss_cold (strobe 5.3 ns plus the 5.2 ns read access of run G). Cells with
  // only 0.15 um channels: the kit's dlygate4sd* and clkdlybuf4s50 use 0.5 um hvt pMOS, whose
  // ss model misbehaves in ngspice. (dont_touch = 1: OpenROAD reads the attribute as a number.)
  (* keep *) logic dly1;
  (* keep, dont_touch = 1 *) sky130_fd_sc_hd__dlymetal6s6s_1 u_dly0 (.A(CLK),  .X(dly1));
  (* keep, dont_touch = 1 *) sky130_fd_sc_hd__dlymetal6s6s_1 u_dly1 (.A(dly1), .X(clkd));
`else
  assign #(TS_NS) clkd = CLK;
`endif

  // Clear pulse, active low: low from the falling edge of CLK for tS (CLK low, CLKD high), or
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
  // Command flops, loaded at the rising edge: one for each strobe's D, so that no gate slows
  // the path to the strobe flops, which load it tS later in the same cycle. They have no reset
  // (a flop without one is faster to its output, and this path is the sequencer's tightest):
  // CLR is high through reset, so the first rising edge of CLK under reset loads them with 0,
  // and until then the strobe flops are held cleared by RST_N and the Q flops' clock follows
  // CLK alone.
  logic wr_q, rd_q, acc_q;
  always_ff @(posedge CLK) begin
    wr_q  <= wr_n;
    rd_q  <= rd_n;
    acc_q <= acc;
  end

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
  // CLKD) rise tS after the rising edge and fall at the falling edge. With the kit's cells the
  // flops are instantiated by name and kept: synthesis would otherwise merge DRN's and WWLS's
  // equal flops into one driving both pins, and the resizer could put a buffer after them.
  logic       cle_d;
  logic [3:0] stb_d, stb_q;   // DRN, WWLS, RWLS, RDE
  assign cle_d = ~wr_n;
  assign stb_d = {rd_q, acc_q, wr_q, wr_q};

`ifdef TOBLINE_SEQ_CELLS
  // dfstp_2 / dfrtp_2: the pins' load is the macro's input (at most 10 fF) and a short wire.
  (* keep, dont_touch = 1 *)
  sky130_fd_sc_hd__dfstp_2 u_cle  (.CLK(CLK),  .D(cle_d),    .SET_B(fall_n),   .Q(CLE));
  (* keep, dont_touch = 1 *)
  sky130_fd_sc_hd__dfrtp_2 u_drn  (.CLK(clkd), .D(stb_d[0]), .RESET_B(fall_n), .Q(stb_q[0]));
  (* keep, dont_touch = 1 *)
  sky130_fd_sc_hd__dfrtp_2 u_wwls (.CLK(clkd), .D(stb_d[1]), .RESET_B(fall_n), .Q(stb_q[1]));
  (* keep, dont_touch = 1 *)
  sky130_fd_sc_hd__dfrtp_2 u_rwls (.CLK(clkd), .D(stb_d[2]), .RESET_B(fall_n), .Q(stb_q[2]));
  (* keep, dont_touch = 1 *)
  sky130_fd_sc_hd__dfrtp_2 u_rde  (.CLK(clkd), .D(stb_d[3]), .RESET_B(fall_n), .Q(stb_q[3]));
`else
  always_ff @(posedge CLK or negedge fall_n)
    if (!fall_n) CLE <= 1'b1;
    else         CLE <= cle_d;

  always_ff @(posedge clkd or negedge fall_n)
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
