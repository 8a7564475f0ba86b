// tobline_model: timed behavioural model of the Tobline macro (tobline_macro) for chip
// simulation. Not synthesisable; the transistor netlist is spice/top/tobline_macro.spice.
//
// 64 words of 4 bits: word {RA, CA}; bit i sits in column 4i + CA. The model follows the
// macro's own order of events (spice/tobline_colsel.spice, spice/tobline_sense.spice):
//
//   write  W (the write latch) sets while DRN and WWLS are high, A is low and CLR is low.
//          A ("this cycle's write is done") is set by the write's end and reset while DRN and
//          RWLS are both low, so one pair of strobes writes once. The word {RA, CA} takes DIN
//          at the self-timed end, T_WRITE_NS after W sets; W then falls. RA, CA or DIN moving
//          while W is high leaves X in every word addressed during the write; so does CLR
//          rising before the end.
//   read   the read path is precharged while RDE is low, so DOUT = 0 outside reads.
//          With RDE high, RWLS rising drives DOUT to the word {RA, CA} after
//            t_access = T_DEC_NS + T_WL_NS + T_LRBL_NS + T_GRBL_NS + T_SENSE_NS
//          (DOUT = 1 for a stored 1). DOUT returns to 0 T_PRE_NS after RDE falls. RWLS with
//          RDE low (the read before a write) reads nothing out.
//   clear  CLR high holds W and A low: no write starts, a write in progress is lost (its word
//          X), DOUT is 0. The array starts X; it is defined by writes only.
//
// Protocol violations are counted (not fatal), by kind, in viol[], and printed (the first
// N_MESSAGES of them). Energy: n_writes * E_WRITE_PJ + n_reads * E_READ_PJ + the array's
// leakage LEAK_NA_PER_BIT * 256 * VDD_V over the time since the start (or since
// energy_restart()). report() prints the access time, energy, power and counts; the real
// variables access_ns, energy_pj, leak_energy_pj, avg_power_uw and leak_na_per_bit, and the
// integers n_writes, n_reads and violations, are kept current for a bench to read.
//
// Defaults are the typical corner (tt, 1.2 V, 27 C), the tt values of
// tobline_model_corners.svh, which tools/gen_model_params.py writes from a sign-off's figures
// with every corner's parameter list (it checks these defaults against its tt values):
//   `include "tobline_model_corners.svh"
//   tobline_model #(`TOBLINE_MODEL_SS_COLD) u_mem (...);

`timescale 1ns/1ps

module tobline_model #(
  // Read path, stage by stage, RWLS pin to DOUT 50 % into 10 fF (tt)
  parameter real T_DEC_NS   = 1.59637,  // strobe buffers, decoder, row driver: the read wordline
  parameter real T_WL_NS    = 0.0,      // the read wordline along the row to the far cell
  parameter real T_LRBL_NS  = 0.56704,  // far cell's read stack: local bitline to the LD NAND's trip
  parameter real T_GRBL_NS  = 0.19362,  // global bitline pull-down to the sense trip
  parameter real T_SENSE_NS = 0.1974,   // sense stage to DOUT
  // Write and precharge (tt)
  parameter real T_WRITE_NS = 7.44647,  // DRN and WWLS high to the write's self-timed end
  parameter real T_PRE_NS   = 0.3,      // RDE fall to DOUT back low (estimate)
  // Energy and leakage (tt)
  parameter real E_WRITE_PJ      = 1.37002,      // a write cycle
  parameter real E_READ_PJ       = 0.708117,     // a read cycle
  parameter real LEAK_NA_PER_BIT = 0.000153142,  // idle, a bit
  parameter real VDD_V           = 1.2,
  // Messages printed for violations (all are counted)
  parameter int  N_MESSAGES = 20
) (
  input  [3:0] RA,
  input  [1:0] CA,
  input  [3:0] DIN,
  input        CLE,
  input        DRN,
  input        RDE,
  input        WWLS,
  input        RWLS,
  input        CLR,
  output [3:0] DOUT
);

  // ---- the equations -----------------------------------------------------------------------
  localparam real T_ACCESS_NS = T_DEC_NS + T_WL_NS + T_LRBL_NS + T_GRBL_NS + T_SENSE_NS;
  localparam real T_DOUT_FROM_RDE_NS = T_GRBL_NS + T_SENSE_NS;  // a late RDE: its own path to DOUT
  localparam int  N_BITS = 256;
  // Pins that switch within this time of each other count as switching together (the
  // sequencer's flops change in the same instant but in no fixed order in a simulator).
  localparam real T_TOGETHER_NS = 0.001;

  // leakage energy in pJ over t_ns: nA * V * ns = 1e-18 J = 1e-6 pJ
  function automatic real leak_pj(input real t_ns);
    return LEAK_NA_PER_BIT * N_BITS * VDD_V * t_ns * 1.0e-6;
  endfunction

  // ---- state ---------------------------------------------------------------------------------
  logic [3:0] mem [0:63];
  logic [3:0] dout_r;
  assign DOUT = dout_r;

  bit         cleared = 0;       // CLR has been high once (the macro is defined from then on)
  bit         w_latch = 0;       // W: a write in progress
  bit         a_latch = 0;       // A: this cycle's write is done
  logic [5:0] w_addr;
  logic [3:0] w_data;
  bit  [63:0] w_touched;         // words addressed while W is high
  bit         w_spoilt;          // RA, CA or DIN moved during the write
  int         w_id = 0;          // each write's number: a lost write's end does nothing
  real        t_w_start;

  int         r_id = 0;          // each read's number, bumped also when a read is cut off
  bit         r_spoilt;
  logic [5:0] r_addr;
  real        t_rwls_rise = 0.0;
  bit         r_live = 0;        // a read is driving or about to drive DOUT

  // ---- readable figures ----------------------------------------------------------------------
  int  n_writes = 0, n_reads = 0;
  real access_ns = T_ACCESS_NS;
  real leak_na_per_bit = LEAK_NA_PER_BIT;
  real t_energy0 = 0.0;          // start of the energy count
  real leak_energy_pj = 0.0, energy_pj = 0.0, avg_power_uw = 0.0;

  function automatic void energy_update();
    real t_ns;
    t_ns = $realtime - t_energy0;
    leak_energy_pj = leak_pj(t_ns);
    energy_pj = n_writes * E_WRITE_PJ + n_reads * E_READ_PJ + leak_energy_pj;
    avg_power_uw = (t_ns > 0.0) ? energy_pj / t_ns * 1.0e3 : 0.0;  // pJ/ns = mW
  endfunction

  // restart the energy count (e.g. after reset)
  task automatic energy_restart();
    n_writes = 0;
    n_reads = 0;
    t_energy0 = $realtime;
    energy_update();
  endtask

  // ---- protocol violations -------------------------------------------------------------------
  typedef enum int {
    V_BEFORE_CLEAR,   // an access before the first clear
    V_STROBE_IN_CLR,  // a strobe high while CLR is high
    V_DRN_WWLS,       // a DRN pulse without WWLS, or a WWLS pulse without DRN
    V_RDE_DRN,        // RDE and DRN high together
    V_PIN_MOVED,      // RA, CA or DIN moved while a strobe (or the write) was high
    V_CLE_IN_WRITE,   // CLE high when a write began
    V_WRITE_OVERRUN,  // DRN and WWLS rose again before the previous write ended
    V_READ_SHORT,     // RWLS or RDE fell before DOUT was valid
    V_UNKNOWN_PIN,    // a control pin X or Z after the first clear, or an address X in an access
    V_N
  } viol_e;
  int viol [V_N];
  int violations = 0;

  function automatic string viol_name(input viol_e k);
    case (k)
      V_BEFORE_CLEAR:  return "access before the first clear";
      V_STROBE_IN_CLR: return "strobe high while CLR is high";
      V_DRN_WWLS:      return "DRN without WWLS, or WWLS without DRN";
      V_RDE_DRN:       return "RDE and DRN high together";
      V_PIN_MOVED:     return "RA, CA or DIN moved while a strobe or the write was high";
      V_CLE_IN_WRITE:  return "CLE high when a write began";
      V_WRITE_OVERRUN: return "a write began before the previous write ended";
      V_READ_SHORT:    return "read strobe fell before DOUT was valid";
      V_UNKNOWN_PIN:   return "control or address pin X or Z";
      default:         return "?";
    endcase
  endfunction

  string inst;                   // this instance's name, for the messages
  initial inst = $sformatf("%m");

  function automatic void violation(input viol_e k, input string what);
    viol[k]++;
    violations++;
    if (violations <= N_MESSAGES)
      $display("%.3f ns %s: protocol: %s (%s)", $realtime, inst, viol_name(k), what);
    if (violations == N_MESSAGES)
      $display("%.3f ns %s: protocol: further violations counted, not printed", $realtime, inst);
  endfunction

  // any bit X or Z (Icarus 13's $isunknown misreads a concatenation inside an if)
  function automatic bit unknown(input logic [31:0] v);
    return (^v) === 1'bx;
  endfunction

  function automatic bit strobe_high();
    return (DRN !== 1'b0) || (WWLS !== 1'b0) || (RWLS !== 1'b0) || (RDE !== 1'b0);
  endfunction

  // ---- power-up and clear --------------------------------------------------------------------
  initial begin
    foreach (mem[k]) mem[k] = 'x;
    dout_r = 'x;                 // until the read path is precharged (RDE low) or cleared
  end

  always @(CLR) clear_pin();
  initial #0 if (CLR === 1'b1 && !cleared) clear_pin();   // CLR high from time 0

  task automatic clear_pin();
    if (CLR === 1'b1) begin
      cleared = 1;
      if (w_latch) begin         // the write in progress is lost
        for (int k = 0; k < 64; k++) if (w_touched[k]) mem[k] = 'x;
        w_latch = 0;
        w_id++;
      end
      a_latch = 0;
      r_id++;                    // any read in flight is cut off
      r_live = 0;
      dout_r = '0;
      fork
        begin
          #(T_TOGETHER_NS);
          if (CLR === 1'b1 && strobe_high())
            violation(V_STROBE_IN_CLR, "a strobe high as CLR rose");
        end
      join_none
    end else if (cleared && CLR !== 1'b0) begin
      violation(V_UNKNOWN_PIN, "CLR");
    end
  endtask

  // any strobe rising while CLR is high, or before the first clear
  always @(posedge DRN or posedge WWLS or posedge RWLS or posedge RDE) begin
    if (!cleared) begin
      violation(V_BEFORE_CLEAR, "a strobe rose");
    end else begin
      #(T_TOGETHER_NS);
      if (CLR !== 1'b0 && strobe_high())
        violation(V_STROBE_IN_CLR, "a strobe rose");
    end
  end

  always @(DRN or WWLS or RWLS or RDE or CLE) begin
    if (cleared && CLR === 1'b0 &&
        unknown({DRN, WWLS, RWLS, RDE, CLE}))
      violation(V_UNKNOWN_PIN, "a strobe or CLE");
  end

  // ---- protocol: pairs of strobes ------------------------------------------------------------
  // each DRN pulse must see WWLS high at some time, and each WWLS pulse DRN (in either order)
  bit drn_open = 0, wwls_open = 0;     // a pulse since the pin rose
  bit wwls_in_drn, drn_in_wwls;
  always @(DRN) begin
    if (DRN === 1'b1) begin
      if (!drn_open) wwls_in_drn = (WWLS === 1'b1);
      drn_open = 1;
      drn_in_wwls = 1;
    end else begin
      if (drn_open && cleared && !wwls_in_drn) violation(V_DRN_WWLS, "a DRN pulse without WWLS");
      drn_open = 0;
    end
  end
  always @(WWLS) begin
    if (WWLS === 1'b1) begin
      if (!wwls_open) drn_in_wwls = (DRN === 1'b1);
      wwls_open = 1;
      wwls_in_drn = 1;
    end else begin
      if (wwls_open && cleared && !drn_in_wwls) violation(V_DRN_WWLS, "a WWLS pulse without DRN");
      wwls_open = 0;
    end
  end

  wire rde_and_drn = (RDE === 1'b1) && (DRN === 1'b1);
  always @(posedge rde_and_drn) begin
    #(T_TOGETHER_NS);
    if (rde_and_drn) violation(V_RDE_DRN, "RDE and DRN high");
  end

  // RA, CA, DIN moving under a strobe or during the write
  always @(RA or CA or DIN) begin
    if (w_latch) begin
      w_spoilt = 1;
      if (!unknown({RA, CA})) w_touched[{RA, CA}] = 1;
      else w_touched = '1;
    end
    if (r_live) r_spoilt = 1;
    #(T_TOGETHER_NS);
    if (cleared && (strobe_high() || w_latch))
      violation(V_PIN_MOVED, $sformatf("RA=%h CA=%h DIN=%h", RA, CA, DIN));
  end

  // ---- write ---------------------------------------------------------------------------------
  wire write_req = (DRN === 1'b1) && (WWLS === 1'b1);

  // A: reset (dominant) while DRN and RWLS are both low
  always @(DRN or RWLS) if (DRN === 1'b0 && RWLS === 1'b0) a_latch = 0;

  // a write before the first clear: latches undefined, the word undefined
  always @(posedge write_req) begin
    if (!cleared) begin
      if (unknown({RA, CA})) foreach (mem[k]) mem[k] = 'x;
      else mem[{RA, CA}] = 'x;
    end else if (w_latch) begin
      violation(V_WRITE_OVERRUN, $sformatf("write to %0d while the write to %0d runs",
                                           {RA, CA}, w_addr));
    end
  end

  // W: set while DRN and WWLS are high, A low and CLR low
  always @(write_req or a_latch or w_latch or CLR) begin
    if (cleared && write_req && !a_latch && !w_latch && CLR === 1'b0)
      write_begin();
  end

  task automatic write_begin();
    int id;
    w_latch = 1;
    w_id++;
    id = w_id;
    w_addr = {RA, CA};
    w_data = DIN;
    w_spoilt = 0;
    w_touched = '0;
    if (unknown({RA, CA})) begin
      w_touched = '1;
      violation(V_UNKNOWN_PIN, "address X in a write");
    end else begin
      w_touched[{RA, CA}] = 1;
    end
    t_w_start = $realtime;
    n_writes++;
    energy_update();
    if (CLE !== 1'b0)
      violation(V_CLE_IN_WRITE, $sformatf("write to %0d", w_addr));
    fork
      begin
        #(T_WRITE_NS);
        if (w_id == id && w_latch) write_end();
      end
    join_none
  endtask

  task automatic write_end();
    if (w_spoilt || unknown(w_addr)) begin
      for (int k = 0; k < 64; k++) if (w_touched[k]) mem[k] = 'x;
    end else begin
      mem[w_addr] = w_data;    // DIN X writes X
    end
    // A sets at the end, unless the strobes have already fallen (reset dominant); W falls
    a_latch = !(DRN === 1'b0 && RWLS === 1'b0);
    w_latch = 0;
  endtask

  // ---- read ----------------------------------------------------------------------------------
  always @(posedge RWLS) t_rwls_rise = $realtime;

  wire read_req = (RWLS === 1'b1) && (RDE === 1'b1) && (CLR === 1'b0);

  always @(posedge read_req) read_begin();

  task automatic read_begin();
    int  id;
    real t_dout;
    r_id++;
    id = r_id;
    r_addr = {RA, CA};
    r_spoilt = 0;
    r_live = 1;
    n_reads++;
    energy_update();
    // DOUT valid t_access after RWLS rose, or the GRBL and sense delays after a late RDE
    t_dout = t_rwls_rise + T_ACCESS_NS;
    if ($realtime + T_DOUT_FROM_RDE_NS > t_dout) t_dout = $realtime + T_DOUT_FROM_RDE_NS;
    if (t_dout < $realtime) t_dout = $realtime;
    fork
      begin
        #(t_dout - $realtime);
        if (r_id == id) read_out();
      end
    join_none
  endtask

  task automatic read_out();
    if (RWLS !== 1'b1) begin
      violation(V_READ_SHORT, $sformatf("RWLS fell in the read of %0d", r_addr));
      dout_r = 'x;
    end else if (!cleared || r_spoilt || unknown(r_addr)) begin
      dout_r = 'x;
    end else begin
      dout_r = mem[r_addr];      // X where the word is not defined
    end
  endtask

  // a read's RWLS before the first clear: DOUT undefined
  always @(posedge read_req) if (!cleared) dout_r = 'x;

  // precharge: DOUT back to 0 T_PRE_NS after RDE falls (a read not yet out is cut off)
  always @(negedge RDE) precharge();

  task automatic precharge();
    int id;
    if (r_live && ($realtime < t_rwls_rise + T_ACCESS_NS) && CLR === 1'b0)
      violation(V_READ_SHORT, "RDE fell before DOUT was valid");
    r_id++;
    id = r_id;
    r_live = 0;
    fork
      begin
        #(T_PRE_NS);
        if (r_id == id) dout_r = '0;
      end
    join_none
  endtask

  // ---- report --------------------------------------------------------------------------------
  task automatic report();
    energy_update();
    $display("%s: access_ns = %.4f (t_dec + t_wl + t_lrbl + t_grbl + t_sense)", inst, T_ACCESS_NS);
    $display("%s:   t_dec = %.4f, t_wl = %.4f, t_lrbl = %.4f, t_grbl = %.4f, t_sense = %.4f ns",
             inst, T_DEC_NS, T_WL_NS, T_LRBL_NS, T_GRBL_NS, T_SENSE_NS);
    $display("%s: write, DRN and WWLS to the self-timed end = %.4f ns; precharge = %.4f ns",
             inst, T_WRITE_NS, T_PRE_NS);
    $display("%s: writes = %0d, reads = %0d over %.1f ns", inst, n_writes, n_reads,
             $realtime - t_energy0);
    $display("%s: energy_pj = %.4f (writes %.4f, reads %.4f, leakage %.6f); avg_power_uw = %.4f",
             inst, energy_pj, n_writes * E_WRITE_PJ, n_reads * E_READ_PJ, leak_energy_pj,
             avg_power_uw);
    $display("%s: leak_na_per_bit = %.6f at %.3f V", inst, LEAK_NA_PER_BIT, VDD_V);
    $display("%s: protocol violations = %0d", inst, violations);
    for (int k = 0; k < V_N; k++)
      if (viol[k] > 0) $display("%s:   %0d x %s", inst, viol[k], viol_name(viol_e'(k)));
  endtask

endmodule
