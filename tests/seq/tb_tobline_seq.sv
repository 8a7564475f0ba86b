// tb_tobline_seq: self-checking bench of the access sequencer tobline_seq driving the timed
// model of the macro, tobline_model (rtl/).
//
//   iverilog -g2012 -I rtl [-D TB_MACRO_SS_COLD] -o build/seq/tb.vvp tests/seq/tb_tobline_seq.sv \
//            rtl/tobline_seq.sv rtl/tobline_model.sv
//   vvp -n build/seq/tb.vvp +cases=tests/cases/seq_basic.txt
// (tools/seq_tb.py runs every case with the macro model at tt and at ss_cold.)
//
// Vectors (tests/cases/seq_*.txt), one clock cycle a line, '#' starts a comment:
//   OP ADDR DATA RST_FALL RST_RISE
//   OP        W write, R read, I idle (CEN high; ADDR, DATA and WEN=ADDR[0] on the pins anyway),
//             X idle with CEN, WEN, A and D all X (only while RST_N is low)
//   ADDR DATA hex; the command on the pins for this cycle's rising edge
//   RST_FALL  ns after this cycle's rising edge at which RST_N falls, or -1
//   RST_RISE  ns after this cycle's rising edge at which RST_N rises, or -1
// RST_N is high from time 0 until a line lowers it, or low from time 0 after a first line
// "START 0"; before the first reset the sequencer's outputs are not judged (with START 0, not
// before the first rising edge). Inputs change 8 ns before the rising edge that samples them.
//
// Checks (each counted; a failure is printed, the first MAX_PRINT of them):
//   edges   every edge of CLE, DRN, WWLS, RWLS, RDE, CLR, RA, CA, DIN and Q, against the timing
//           of the cycle it falls in: strobes rise TS_MIN to TS_MAX after the rising edge, DRN
//           and WWLS in writes only, RDE in reads only, RWLS in both, at most once a cycle;
//           strobes fall and CLE rises at the falling edge (within T_TOL); CLE falls at the
//           rising edge of a write; RA, CA and DIN change only at the rising edge of an access
//           (DIN is checked in writes and idle cycles: the interface leaves it free in reads);
//           Q only at the falling edge of a read; CLR rises with RST_N's fall and falls
//           at the 1st to CLR_EDGES_MAX-th rising edge after RST_N rises. Any edge is allowed
//           at RST_N's fall (within T_TOL) but for a strobe or CLE rising, or CLR falling.
//   levels  at fixed points of each cycle: strobes and CLE (restore half, access half, after
//           the falling edge), RA, CA, DIN after the rising edge, Q after the falling edge
//           against the scoreboard (reads) or its last value; in reset: strobes low, CLE
//           high, CLR high, Q = 0; CLR released on time.
//   unknown every output of the sequencer 0 or 1 from RST_N's first fall on (Q may be X only
//           after a read of a word that the scoreboard does not know).
//   model   tobline_model's count of protocol violations = 0 at the end.
// The scoreboard takes each write's data at the end of its cycle; a write cut by RST_N leaves
// its word as it was if DRN had not risen, takes the data if the model's self-timed write
// (T_WRITE_NS) had ended, and is otherwise unknown, with the word RA and CA moved to at the
// reset. A read of an unknown word is counted, not checked.
// Prints "checks = N", "failures = N" and the counts of cycles and reads; $fatal on a vector
// file that cannot be read.

`timescale 1ns/1ps
`include "tobline_model_corners.svh"

module tb_tobline_seq;

  // ---- timing of the bench and of the checks (ns) ------------------------------------------
  localparam real PERIOD   = 20.0;
  localparam real T_FIRST  = 10.0;  // first rising edge of CLK
  localparam real T_INPUT  = 8.0;   // inputs change this long before the rising edge
  localparam real TS_MIN   = 0.3;   // strobes rise TS_MIN..TS_MAX after the rising edge
  localparam real TS_MAX   = 2.5;   //   (decoder settle: one delay cell, 0.5 ns in the RTL)
  localparam real T_TOL    = 0.2;   // an edge "at" a clock edge or at RST_N's fall
  localparam int  CLR_EDGES_MAX = 2;  // CLR falls at the 1st or 2nd rising edge after RST_N rises
  localparam int  MAX_PRINT = 30;
  localparam int  MAX_CYCLES = 100000;

  typedef enum int {C_IDLE, C_READ, C_WRITE, C_RESET} cmd_t;

  // ---- DUT and macro model ------------------------------------------------------------------
  logic       CLK = 1'b0, CEN = 1'b1, WEN = 1'b1;
  logic       RST_N;               // set at time 0 by the vectors (START) or high
  logic [5:0] A = '0;
  logic [3:0] D = '0;
  wire  [3:0] RA, DIN, DOUT, Q;
  wire  [1:0] CA;
  wire        CLE, DRN, RDE, WWLS, RWLS, CLR;

  tobline_seq u_seq (.CLK, .RST_N, .CEN, .WEN, .A, .D, .DOUT, .RA, .CA, .DIN, .CLE, .DRN, .RDE,
                     .WWLS, .RWLS, .CLR, .Q);
  // the macro at tt (the model's defaults), or with -D TB_MACRO_SS_COLD at the slow corner,
  // whose self-timed write runs into the restore half
`ifdef TB_MACRO_SS_COLD
  tobline_model #(`TOBLINE_MODEL_SS_COLD)
`else
  tobline_model
`endif
    u_mem (.RA, .CA, .DIN, .CLE, .DRN, .RDE, .WWLS, .RWLS, .CLR, .DOUT);

  always begin
    #(T_FIRST) CLK = 1'b1;
    forever begin
      #(PERIOD / 2) CLK = 1'b0;
      #(PERIOD / 2) CLK = 1'b1;
    end
  end

  function automatic real t_rise(input int k);
    return T_FIRST + PERIOD * k;
  endfunction

  // the cycle that time t falls in (an edge at a rising edge belongs to the new cycle)
  function automatic int cycle_of(input real t);
    real x;
    x = (t - T_FIRST + 0.005) / PERIOD;
    return (x < 0.0) ? -1 : int'($floor(x));
  endfunction

  // ---- counts --------------------------------------------------------------------------------
  int checks = 0, failures = 0;
  int n_cycles = 0, n_writes = 0, n_reads = 0, n_reads_checked = 0, n_resets = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MAX_PRINT) $display("FAIL %.3f ns: %s", $realtime, what);
      if (failures == MAX_PRINT) $display("FAIL: further failures counted, not printed");
    end
  endfunction

  function automatic bit unknown(input logic [31:0] v);
    return (^v) === 1'bx;
  endfunction

  // ---- expected state ------------------------------------------------------------------------
  cmd_t       cmd   [0:MAX_CYCLES-1];
  logic [5:0] c_addr[0:MAX_CYCLES-1];
  logic [3:0] c_data[0:MAX_CYCLES-1];
  real        c_rst_fall[0:MAX_CYCLES-1];  // offset of RST_N's fall in the cycle, or -1

  logic [3:0] sb [0:63];        // scoreboard: the memory's expected words
  bit         sb_known [0:63];
  bit         reset_seen = 0;    // RST_N has fallen once: outputs judged from then on
  real        t_rst_fall = -1.0e9, t_rst_rise = -1.0e9;
  bit         q_may_be_x = 0;    // Q last loaded from a word the scoreboard does not know
  bit         clr_late_reported = 0;
  real        t_drn_rise = -1.0e9;
  logic [5:0] rst_addr = '0;      // RA, CA just after the last reset

  initial foreach (sb_known[k]) sb_known[k] = 0;

  function automatic bit near_rst_fall(input real t);
    return (t - t_rst_fall) >= 0.0 && (t - t_rst_fall) <= T_TOL;
  endfunction

  // rising edges of CLK in (t_rst_rise, t]
  function automatic int edges_since_release(input real t);
    if (t_rst_rise < 0.0) return 0;
    return cycle_of(t) - cycle_of(t_rst_rise);
  endfunction

  function automatic string cmd_name(input cmd_t c);
    case (c)
      C_IDLE: return "idle"; C_READ: return "read"; C_WRITE: return "write";
      default: return "reset";
    endcase
  endfunction

  function automatic string cmd_at(input int k);
    if (k < 0) return "before the first edge";
    return cmd_name(cmd[k]);
  endfunction

  function automatic string strobe_when(input int s);
    if (s == 3) return "reads";
    if (s == 2) return "reads and writes";
    return "writes";
  endfunction

  // ---- edge monitors -------------------------------------------------------------------------
  // strobe s (0 DRN, 1 WWLS, 2 RWLS, 3 RDE): may it be high in a cycle of command c?
  function automatic bit strobe_in(input int s, input cmd_t c);
    case (s)
      0, 1: return c == C_WRITE;
      2:    return c == C_WRITE || c == C_READ;
      3:    return c == C_READ;
      default: return 0;
    endcase
  endfunction

  int rises_in_cycle [4];
  int last_rise_cycle [4] = '{-1, -1, -1, -1};

  task automatic strobe_edge(input int s, input string name, input logic v);
    real t, o;
    int  k;
    t = $realtime;
    if (!reset_seen) return;
    k = cycle_of(t);
    o = t - t_rise(k);
    if (unknown(v)) begin
      check(0, $sformatf("%s went %b", name, v));
    end else if (v === 1'b1) begin
      if (last_rise_cycle[s] != k) begin
        last_rise_cycle[s] = k;
        rises_in_cycle[s] = 0;
      end
      rises_in_cycle[s]++;
      check(k >= 0 && RST_N === 1'b1 && strobe_in(s, cmd[k]) && o >= TS_MIN && o <= TS_MAX
            && rises_in_cycle[s] == 1,
            $sformatf("%s rose %.3f ns into cycle %0d (%s; allowed %.1f to %.1f ns, once, in %s)",
                      name, o, k, cmd_at(k), TS_MIN, TS_MAX,
                      strobe_when(s)));
      if (s == 0) t_drn_rise = t;
    end else begin
      check(near_rst_fall(t) || (k >= 0 && o >= PERIOD / 2 && o <= PERIOD / 2 + T_TOL),
            $sformatf("%s fell %.3f ns into cycle %0d, not at the falling edge", name, o, k));
    end
  endtask

  always @(DRN)  strobe_edge(0, "DRN", DRN);
  always @(WWLS) strobe_edge(1, "WWLS", WWLS);
  always @(RWLS) strobe_edge(2, "RWLS", RWLS);
  always @(RDE)  strobe_edge(3, "RDE", RDE);

  always @(CLE) begin
    real o;
    int  k;
    if (reset_seen) begin
      k = cycle_of($realtime);
      o = $realtime - t_rise(k);
      if (unknown(CLE))
        check(0, $sformatf("CLE went %b", CLE));
      else if (CLE === 1'b0)
        check(k >= 0 && RST_N === 1'b1 && cmd[k] == C_WRITE && o >= 0.0 && o <= T_TOL,
              $sformatf("CLE fell %.3f ns into cycle %0d (%s), not at a write's rising edge",
                        o, k, cmd_at(k)));
      else
        check(near_rst_fall($realtime) || (k >= 0 && o >= PERIOD / 2 && o <= PERIOD / 2 + T_TOL),
              $sformatf("CLE rose %.3f ns into cycle %0d, not at the falling edge", o, k));
    end
  end

  always @(CLR) begin
    real o;
    int  k, n;
    if (reset_seen) begin
      k = cycle_of($realtime);
      o = $realtime - t_rise(k);
      if (unknown(CLR)) begin
        check(0, $sformatf("CLR went %b", CLR));
      end else if (CLR === 1'b1) begin
        check(near_rst_fall($realtime), "CLR rose other than at RST_N's fall");
      end else begin
        n = edges_since_release($realtime);
        check(RST_N === 1'b1 && o >= 0.0 && o <= T_TOL && n >= 1 && n <= CLR_EDGES_MAX,
              $sformatf("CLR fell %.3f ns into cycle %0d, at rising edge %0d after RST_N rose (allowed: at edge 1 to %0d)",
                        o, k, n, CLR_EDGES_MAX));
      end
    end
  end

  // RA, CA at the rising edge of an access; DIN at the rising edge of a write (or a read: the
  // interface leaves DIN free in reads)
  always @(RA or CA) begin
    real o;
    int  k;
    if (reset_seen) begin
      k = cycle_of($realtime);
      o = $realtime - t_rise(k);
      if (unknown({RA, CA}))
        check(0, $sformatf("RA/CA went %b/%b", RA, CA));
      else
        check(near_rst_fall($realtime) ||
              (k >= 0 && (cmd[k] == C_READ || cmd[k] == C_WRITE) && o >= 0.0 && o <= T_TOL),
              $sformatf("RA/CA changed %.3f ns into cycle %0d (%s)", o, k,
                        cmd_at(k)));
    end
  end

  always @(DIN) begin
    real o;
    int  k;
    if (reset_seen) begin
      k = cycle_of($realtime);
      o = $realtime - t_rise(k);
      if (unknown(DIN))
        check(0, $sformatf("DIN went %b", DIN));
      else
        check(near_rst_fall($realtime) ||
              (k >= 0 && (cmd[k] == C_READ || cmd[k] == C_WRITE) && o >= 0.0 && o <= T_TOL),
              $sformatf("DIN changed %.3f ns into cycle %0d (%s)", o, k,
                        cmd_at(k)));
    end
  end

  always @(Q) begin
    real o;
    int  k;
    if (reset_seen) begin
      k = cycle_of($realtime);
      o = $realtime - t_rise(k);
      check(near_rst_fall($realtime) ||
            (k >= 0 && cmd[k] == C_READ && o >= PERIOD / 2 && o <= PERIOD / 2 + T_TOL),
            $sformatf("Q changed %.3f ns into cycle %0d (%s), not at a read's falling edge",
                      o, k, cmd_at(k)));
    end
  end

  // ---- level checks of one cycle -------------------------------------------------------------
  // strobes {RDE, RWLS, WWLS, DRN} expected high in the access half of command c
  function automatic logic [3:0] strobes_of(input cmd_t c);
    case (c)
      C_WRITE: return 4'b0111;
      C_READ:  return 4'b1100;
      default: return 4'b0000;
    endcase
  endfunction

  function automatic bit outputs_known();
    return !unknown({RA, CA, DIN, CLE, DRN, RDE, WWLS, RWLS, CLR}) && (q_may_be_x || !unknown(Q));
  endfunction

  task automatic check_reset_state(input string when);
    check({RDE, RWLS, WWLS, DRN} === 4'b0000 && CLE === 1'b1 && CLR === 1'b1 && Q === 4'b0000,
          $sformatf("%s: in reset strobes %b (want 0000), CLE %b, CLR %b (want 1 1), Q %h (want 0)",
                    when, {RDE, RWLS, WWLS, DRN}, CLE, CLR, Q));
    check(outputs_known(), $sformatf("%s: an output unknown in reset", when));
  endtask

  // the cycle k, from 0.5 ns before its rising edge to 0.5 ns before the next one
  task automatic check_cycle(input int k);
    real        tr, cut;
    cmd_t       c;
    logic [5:0] ra_ca_before;
    logic [3:0] din_before, q_before, want;
    int         a;
    if (!reset_seen) return;    // outputs are judged from RST_N's first fall on
    tr  = t_rise(k);
    c   = cmd[k];
    cut = (c_rst_fall[k] >= 0.0) ? c_rst_fall[k] : 1.0e9;  // checks stop at RST_N's fall
    a   = c_addr[k];
    // restore half of the cycle before
    ra_ca_before = {RA, CA};
    din_before = DIN;
    q_before = Q;
    if (c == C_RESET) begin
      check_reset_state($sformatf("cycle %0d", k));
    end else if (reset_seen) begin
      check({RDE, RWLS, WWLS, DRN} === 4'b0000 && CLE === 1'b1,
            $sformatf("before cycle %0d: strobes %b (want 0000), CLE %b (want 1)",
                      k, {RDE, RWLS, WWLS, DRN}, CLE));
      check(outputs_known(), $sformatf("before cycle %0d: an output unknown", k));
    end
    if (c == C_RESET) begin
      if (c_rst_fall[k] < 0.0) begin  // still in reset through this cycle (or released)
        #(PERIOD - 1.0);
        if (RST_N === 1'b0) check_reset_state($sformatf("cycle %0d, late", k));
      end
      return;
    end
    // just after the rising edge: CLE, strobes still low, address and data
    #(0.75);
    if (cut > 0.25) begin
      check(CLE === (c == C_WRITE ? 1'b0 : 1'b1) && {RDE, RWLS, WWLS, DRN} === 4'b0000,
            $sformatf("cycle %0d (%s) +0.25 ns: CLE %b, strobes %b (want 0000)", k,
                      cmd_name(c), CLE, {RDE, RWLS, WWLS, DRN}));
      if (c == C_READ || c == C_WRITE)
        check({RA, CA} === a, $sformatf("cycle %0d (%s): RA/CA %h, want %h", k, cmd_name(c),
                                        {RA, CA}, a));
      else
        check({RA, CA} === ra_ca_before, $sformatf("cycle %0d idle: RA/CA moved to %h from %h",
                                                   k, {RA, CA}, ra_ca_before));
      if (c == C_WRITE)
        check(DIN === c_data[k], $sformatf("cycle %0d write: DIN %h, want %h", k, DIN,
                                           c_data[k]));
      else if (c == C_IDLE)
        check(DIN === din_before, $sformatf("cycle %0d idle: DIN moved to %h from %h", k, DIN,
                                            din_before));
      // CLR released in time
      if (RST_N === 1'b1 && CLR === 1'b1 && edges_since_release($realtime) >= CLR_EDGES_MAX &&
          !clr_late_reported) begin
        clr_late_reported = 1;
        check(0, $sformatf("cycle %0d: CLR still high %0d rising edges after RST_N rose", k,
                           edges_since_release($realtime)));
      end else if (RST_N === 1'b1 && edges_since_release($realtime) >= CLR_EDGES_MAX) begin
        check(CLR === 1'b0 || clr_late_reported, $sformatf("cycle %0d: CLR high", k));
      end
    end
    // access half: strobes up
    #(TS_MAX - 0.25);
    if (cut > TS_MAX)
      check({RDE, RWLS, WWLS, DRN} === strobes_of(c) && CLE === (c == C_WRITE ? 1'b0 : 1'b1),
            $sformatf("cycle %0d (%s) +%.1f ns: strobes %b (want %b), CLE %b", k, cmd_name(c),
                      TS_MAX, {RDE, RWLS, WWLS, DRN}, strobes_of(c), CLE));
    #(PERIOD / 2 - 0.1 - TS_MAX);
    if (cut > PERIOD / 2 - 0.1)
      check({RDE, RWLS, WWLS, DRN} === strobes_of(c) && CLE === (c == C_WRITE ? 1'b0 : 1'b1),
            $sformatf("cycle %0d (%s) +9.9 ns: strobes %b (want %b), CLE %b", k, cmd_name(c),
                      {RDE, RWLS, WWLS, DRN}, strobes_of(c), CLE));
    // restore half: strobes down, Q
    #(0.6);
    if (cut > PERIOD / 2 + 0.5) begin
      check({RDE, RWLS, WWLS, DRN} === 4'b0000 && CLE === 1'b1,
            $sformatf("cycle %0d (%s) +10.5 ns: strobes %b (want 0000), CLE %b (want 1)", k,
                      cmd_name(c), {RDE, RWLS, WWLS, DRN}, CLE));
      if (c == C_READ) begin
        n_reads++;
        if (sb_known[a]) begin
          n_reads_checked++;
          q_may_be_x = 0;
          check(Q === sb[a], $sformatf("cycle %0d read of word %0d: Q %h, want %h", k, a, Q,
                                       sb[a]));
        end else begin
          q_may_be_x = 1;   // a word the scoreboard does not know: any Q, X allowed
          if (n_reads - n_reads_checked <= MAX_PRINT)
            $display("note %.3f ns: cycle %0d read of word %0d, unknown to the scoreboard, not checked",
                     $realtime, k, a);
        end
      end else begin
        check(Q === q_before, $sformatf("cycle %0d (%s): Q moved to %h from %h", k,
                                        cmd_name(c), Q, q_before));
      end
    end
  endtask

  // the scoreboard at the end of write cycle k: the word takes the data unless RST_N fell in
  // the cycle; then it keeps its value if the write had not begun (no DRN), takes the data if
  // the macro's self-timed write had ended (tobline_model's T_WRITE_NS after DRN), else unknown
  task automatic score_write(input int k);
    int  a;
    real tr;
    a  = c_addr[k];
    tr = t_rise(k);
    #(PERIOD - 1.0);
    n_writes++;
    if (c_rst_fall[k] < 0.0) begin
      sb[a] = c_data[k];
      sb_known[a] = 1;
    end else if (t_drn_rise < tr) begin
      ;   // the write never began
    end else if (tr + c_rst_fall[k] > t_drn_rise + u_mem.T_WRITE_NS + 0.05) begin
      sb[a] = c_data[k];
      sb_known[a] = 1;
    end else begin
      // cut: the word, and the word that RA and CA moved to at the reset, are unknown
      sb_known[a] = 0;
      sb_known[rst_addr] = 0;
    end
  endtask

  // cycle k's checks, its write's scoring and its reset events, each a thread of its own
  task automatic launch(input int kk, input real fall_at, input real rise_at);
    fork
      check_cycle(kk);
    join_none
    if (cmd[kk] == C_WRITE) fork score_write(kk); join_none
    if (fall_at >= 0.0) begin
      fork
        begin
          #(0.5 + fall_at);
          t_rst_fall = $realtime;
          n_resets++;
          reset_seen = 1;
          RST_N = 1'b0;
          #(T_TOL + 0.05);
          rst_addr = {RA, CA};
          check_reset_state($sformatf("%.3f ns after RST_N fell", T_TOL + 0.05));
        end
      join_none
    end
    if (rise_at >= 0.0) begin
      fork
        begin
          #(0.5 + rise_at);
          t_rst_rise = $realtime;
          clr_late_reported = 0;
          RST_N = 1'b1;
        end
      join_none
    end
  endtask

  // ---- vectors -------------------------------------------------------------------------------
  string cases;
  int    fd, k, line_no;
  string line, op;
  byte   opc;
  int    addr, data;
  real   rf, rr;

  initial begin
    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "tb_tobline_seq: no +cases=FILE");
    fd = $fopen(cases, "r");
    if (fd == 0) $fatal(1, "tb_tobline_seq: cannot open %s", cases);
    k = 0;
    line_no = 0;
    RST_N = 1'b1;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_no++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if (line[0] == "S") begin       // START 0: RST_N low from time 0
        if ($sscanf(line, "START %d", addr) != 1 || k != 0 || $realtime > 0.0)
          $fatal(1, "tb_tobline_seq: %s:%0d: START stands first, as START 0 or START 1", cases,
                 line_no);
        RST_N = addr[0];
        if (!RST_N) fork
          begin
            // An RTL simulation may see no edge of RST_N at time 0: the sequencer's flops
            // reset at the first rising edge at the latest; judged from then on.
            #(T_FIRST);
            t_rst_fall = $realtime;
            n_resets++;
            reset_seen = 1;
            #(T_TOL + 0.05);
            check_reset_state("RST_N low from time 0, after the first rising edge");
          end
        join_none
        continue;
      end
      if ($sscanf(line, "%s %h %h %f %f", op, addr, data, rf, rr) != 5)
        $fatal(1, "tb_tobline_seq: %s:%0d: unreadable line: %s", cases, line_no, line);
      if (k >= MAX_CYCLES) $fatal(1, "tb_tobline_seq: more than %0d cycles", MAX_CYCLES);
      // inputs for this cycle's rising edge
      #(t_rise(k) - T_INPUT - $realtime);
      opc = op[0];
      case (opc)
        "W": begin CEN = 0; WEN = 0; A = addr; D = data; end
        "R": begin CEN = 0; WEN = 1; A = addr; D = data; end
        "I": begin CEN = 1; WEN = addr[0]; A = addr; D = data; end
        "X": begin CEN = 'x; WEN = 'x; A = 'x; D = 'x; end
        default: $fatal(1, "tb_tobline_seq: %s:%0d: unknown op %s", cases, line_no, op);
      endcase
      c_addr[k] = addr;
      c_data[k] = data;
      c_rst_fall[k] = rf;
      // the command the sequencer must take at this edge, from what stands 0.5 ns before it
      #(T_INPUT - 0.5);
      if (opc == "X" && reset_seen && RST_N !== 1'b0)
        $fatal(1, "tb_tobline_seq: %s:%0d: X inputs while RST_N is high", cases, line_no);
      if (RST_N === 1'b0)     cmd[k] = C_RESET;
      else if (CLR !== 1'b0)  cmd[k] = C_IDLE;   // the cycle in which CLR falls is idle
      else if (CEN === 1'b1)  cmd[k] = C_IDLE;
      else if (WEN === 1'b0)  cmd[k] = C_WRITE;
      else                    cmd[k] = C_READ;
      n_cycles++;
      launch(k, rf, rr);
      k++;
    end
    $fclose(fd);
    if (k == 0) $fatal(1, "tb_tobline_seq: %s holds no cycle", cases);
    // let the last cycle and its checks finish, before the next rising edge
    #(t_rise(k) - 0.25 - $realtime);
    check(reset_seen, "the vectors never reset the sequencer");
    check(u_mem.violations == 0,
          $sformatf("the macro model counted %0d protocol violations", u_mem.violations));
    u_mem.report();
    $display("cases = %s", cases);
    $display("cycles = %0d", n_cycles);
    $display("writes = %0d", n_writes);
    $display("reads = %0d", n_reads);
    $display("reads_checked = %0d", n_reads_checked);
    $display("resets = %0d", n_resets);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
