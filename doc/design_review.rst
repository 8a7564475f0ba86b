Tobline design review table
===========================

Each finding of the design reviews of the plan (R1 to R8, and the second review of the plan's
two cases), of the review of the first release and of the second-release plan (R9 to R19), of
the second release's plan changes (doc/plan-changes.md; findings P1 onwards), and of the review
of the second release and of the plan after it (R20 to R30; R27 to R29 are the fourth
release's, with no test yet): the
failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Rows named ``tobline:...`` are in ``signoff/tobline.toml`` and its locked limits; "run" names a
``signoff sim`` or ``signoff run`` of this project. Every figure here is on the schematic but
those of the drawn core (R19, L1), which are on the extracted cells of doc/layout.md. Run A is ``bash .ci/run`` on a clean clone of 2026-12-22 (first
release); later runs are named where they are used. Run G is ``bash .ci/run`` on a clean clone
of commit 8454f69, 2026-12-23 (the drawn cells extracted, the wordline's poly resistance in the
cut).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run, and status
   * - R1
     - A write at the slow corner whose strobes fall in the wrong order: the equalizer shorts
       driven pairs under an open write wordline and a half-selected cell flips.
     - serious
     - tobline_colsel orders the write itself: DRNI = (DRN and LDR) or WWLR; CLEI = CLE and not
       DRNI and not WWLR; WWLSI = WWLS and DRNI; replica rows give WWLR.
     - half_select's first write moves CLE, RWLS, DRN and WWLS to one instant (row half_select,
       five corners, 40 samples); bench interlock, nominal, row interlock_dip (at least 75 % of
       VDDA); planted fault tests/faults/no_clei_interlock.patch must fail interlock_dip. Run A:
       0 flips in 200 samples, interlock_dip 94.3 % at worst, fault caught. Run C (second
       release): 0 flips in 200 samples, interlock_dip 93.99 % (ss_cold), fault caught.
   * - R2
     - DRN rises before LD is valid at sf_cold or ss_cold with a slow mismatch sample: the LSBD
       drives a half-selected cell's high side low.
     - serious
     - The replica local read (tobline_lreplica) gives LDR; DRNI needs LDR.
     - half_select prints ldr_margin_ns. Run A: LDR before the slowest real LD in 5 of 200
       samples (worst by 1.05 ns, ss_cold); no flip. Open: see R12.
   * - R3
     - A read at ss_cold with an access of 8 to 10 ns meets the 10 ns row but misses the
       falling edge at which the sequencer latches DOUT.
     - serious
     - Design target 5 ns at ss_cold, RWLS to DOUT; no slow stages in the strobe path.
     - Row read_access at every corner. Run A: 4.29 ns at ss_cold. The sequencer-driven
       function benches at 1.14 V wait for the sequencer (third release; signoff/pending,
       sequencer_benches).
   * - R4
     - The write sequence at tt: energy both macros pay dilutes the saving against write-back.
     - serious
     - Strobes gate one predecoder; LRBL precharge per array half; the equalizer's form chosen
       by the ledger; quarter-size replica rows.
     - Row energy_vs_writeback (both energies per supply pin); the ledgers by block and by net
       in doc/energy.md and doc/energy-nets.md. Not met: see R9.
   * - R5
     - Write energy's ledger left out whole items (strobes, precharge, LSBD gates).
     - serious
     - As R4; a complete measured ledger.
     - Row write_energy prints the energy from VDD and from VDDA. Not met: see R9.
   * - R6
     - Write margin at the write-limiting process, 1.14 V, 0 C, with minimum devices: mean - 3
       sigma 10 to 70 mV.
     - serious
     - Access 0.42/0.30, pull-up 0.42/0.50; the write-limiting process in this kit is fs
       (doc/failures.md, F3).
     - Row write_margin, 40 samples at every process at 1.14 V, 0 C. Run A: 255.0 mV worst (fs).
   * - R7
     - Leakage divided the whole macro's idle current by 256 and budgeted the wrong path.
     - moderate
     - VDDA feeds the bitcells alone; the leakage bench runs the idle array alone with LRBLs
       held by a source and each WBL pair one floating node.
     - Row leakage at every corner; the bench also prints the macro's idle current.
   * - R8
     - One function bench over both patterns would take 25 to 50 minutes a corner.
     - moderate
     - One bench and row per pattern; only DOUT saved; KLU and bypass.
     - Rows function_checkerboard and function_inverse; run times in the README. Superseded by
       R13 and R17.
   * - Plan review, case 1
     - The LRBL precharge could start while WWL is open when RWLS falls before WWLS and DRN.
     - serious
     - Precharge held off while RWLS, RWLR, WWLR or DRNI is high (both PCHB lines and the
       replica's PCHBR).
     - half_select's second write drops RWLS 1 ns early (row half_select_rwl_early, 40 samples,
       five corners). Run A: 0 flips.
   * - Plan review, case 2
     - The function benches pass aliased addresses or swapped data bits.
     - serious
     - The checkerboard bench adds D = RA, the inverse bench D = {CA, not CA}, both read back.
     - Rows function_checkerboard and function_inverse (address_errors beside pattern_errors).
       Run A: 0 errors at every corner.
   * - R9
     - The 128-write sequence at tt: 1.149 pJ a write (limit 1.0 pJ extracted) and a saving of
       34.75 % (limit 35 %); a static full-swing driver with RDE low spends 4 % less than
       Tobline in address order.
     - serious
     - Wire loads on every net longer than a cell (doc/plan-changes.md, C1), then a redesign
       aimed by the ledger by net: the read ends once the LSBD drives (C2), one GRBL stack a
       column gated by LD (C3), the row bits as the low address bits (C4), a lighter replica
       (C5). Target on the schematic 0.82 pJ and 40 %.
     - Rows write_energy and energy_vs_writeback; doc/energy.md (ledger by block, attempts),
       doc/energy-nets.md (ledger by net). Status: see signoff/pending and doc/energy.md.
   * - R10
     - Every bench drives the pins from ideal sources, hiding the strobe and address slopes
       of a real driver and the charge the pins draw.
     - serious
     - Every pin driven by two sky130_fd_sc_hd__inv_1 in series (a flop's output stage in this
       kit) on their own supply VDDP, outside the macro's energy: one function,
       tools/stim.py pin_drivers, used by every generator; signoff supplies the cells from the
       kit's SPICE. At tt a pin's edge is 0.36 ns late and 1.2 ns from 20 to 80 % into 10 fF
       (1.05 ns late at ss_cold).
     - Every bench of the sign-off. write_energy at tt is 1.131 pJ with the drivers (run C);
       the figure with ideal pins came from an uncommitted deck and is withdrawn (R24). The
       slower edges cost the macro's input gates short-circuit current.
   * - R11
     - tt leakage (0.18 nA a bit) above ff_hot's (0.015 nA): the 50 ns window measured
       settling, not leakage.
     - moderate
     - The leakage bench starts from a solved settled state (gmin 1e-15), runs 1 s, and prints
       settle_pct, the change between two windows, beside the leakage; one macro in memory
       (doc/failures.md, F10).
     - Row leakage at every corner and project row leakage_settled (at most 5 %). Runs of
       2026-12-23 (`signoff sim ... leakage --corner C`): 0.152 pA a bit at tt below ff_hot's
       9.72 pA; settle_pct at most 1.2e-3 %; the sign-off run's figures are in the README.
   * - R12
     - Run A's 200 half-select samples: LDR before the slowest real LD in 5 (worst 1.05 ns,
       ss_cold), WWL closed after DRNI fell in 4 (sf_cold), the lowest high node at 70 % of
       VDDA.
     - serious
     - Replica paths with margin under mismatch (doc/plan-changes.md, C5).
     - Project rows ldr_margin and wwl_before_drni on half_select's ldr_margin_ns and
       wwl_to_drn_ns, more than 0 in every sample at every corner. Run C (signoff run on commit
       614b8cc, 2026-12-23): LDR before the slowest LD in 4 of 200 samples (worst -0.349 ns,
       ss_cold; first release -1.05 ns), DRNI before WWL0 closed in 4 of 40 at ss_cold (worst
       -2.24 ns), no cell flipped, lowest high node 69.5 % of VDDA. With the self-timed write
       (plan change C6) and the drawn cells, run D (``bash .ci/run`` on a clean clone of commit
       8602ab5): ldr_margin 0.159 ns and wwl_before_drni 0.231 ns at worst (ff_hot) over 200
       samples each, met.
   * - R13
     - CI on a 2-core machine within 120 minutes: the sign-off took about 220 core-minutes.
     - serious
     - Energy decks on 32 writes (0.45 % under the 128-write figure on the same netlist, runs
       et32 and et128 of doc/run-times.md); write_energy on Tobline alone, the static
       reference a bench outside the sign-off run; pattern benches of 133 cycles (every word
       written and read once, then words one address bit apart); workers bound by memory for
       one-macro decks (7 on this machine).
     - The README's run-time table with its sum; energy_vs_writeback as two one-macro runs,
       one worker per 2.7 GB (doc/run-times.md); read_access on the cut. Run G took 32.5
       minutes on 8 workers, but 226.9 core-minutes of simulation (``python3
       tools/run_times.py``): the extracted cells make each of the ten pattern runs 11.7 to 14.5
       minutes, 50,000 Newton iterations a third dearer than on the schematic. Not met after
       three attempts: see signoff/pending (run_budget).
   * - R14
     - The review table was docs/review.md without severity; the specification asks for
       doc/design_review.rst.
     - minor
     - This table; docs/ became doc/.
     - This file.
   * - R15
     - Removing every excess of R9 still leaves about 974 fJ, so the old budget could not be
       met.
     - serious
     - Budget as floor plus overhead per item; at least 125 fJ of floor removed by structure
       (cell width, LSBD enables and data select, address mapping).
     - The ledger by net before and after each change (doc/energy-nets.md).
   * - R16
     - At 0.85 pJ on the schematic, extraction's 14.5 to 18.6 % gives 0.97 to 1.01 pJ.
     - serious
     - Schematic ceiling 0.82 pJ; 0.95 / (1 + g) once the drawn cell's growth g is measured.
     - write_energy on the extracted cells (``signoff sim signoff/tobline.toml write_energy
       --corner tt``, with and without ``--schematic``, 2026-12-23): g was 49.9 % with the
       first drawn slice (1,502.6 against 1,002.5 fJ; doc/failures.md, F16) and is 38.2 % with
       the redrawn slice (1,385.3 fJ), so the schematic ceiling is 0.95 / 1.382 = 0.69 pJ. Not
       met: g is above the 16 % planned, and write_energy stands in signoff/pending.
   * - R17
     - Ten pattern runs, 200 half-select samples and two energy decks alone exceeded the CI
       budget.
     - serious
     - At most 180 core-minutes and 40 minutes on 8 cores; a pattern run at most 7 minutes, a
       half-select sample 15 s, a write-margin sample 3 s; one macro in memory a deck.
     - The README's run-time table and its sum (run G): 226.9 core-minutes, pattern runs 11.7
       to 14.5 minutes, half-select samples 11 to 25 s (median 17), write-margin samples 1 s,
       2.63 GB a macro. Memory and the write-margin sample met; the rest not met
       (signoff/pending, run_budget).
   * - R18
     - A planted undersized GRBL pull-down moves the model with the circuit, so the model row
       alone cannot catch it.
     - moderate
     - The model bench also prints its own read access, held at 10 ns; the read-path fault is
       aimed at read_access and at that row.
     - Planted read-path fault tests/faults/slow_rwl_driver.patch (the read-wordline driver's
       pMOS at 1.50 um for 0.15 um): 17.4 ns and a missed read at ss_cold on a patched copy,
       caught by read_access in run C's fault check. A slower GRBL stack (its LD device at
       0.42/1.50) moved ss_cold only to 6.6 ns and was not taken: the high-trip sense needs
       little GRBL swing. The model's row waits for the third release.
   * - R19
     - A core schematic with zeroed wire capacitors fails LVS; the cut's 5 % check cannot read
       another configuration's extraction.
     - moderate
     - Drawn blocks lose their wire-load capacitors; the core's LVS schematic
       (spice/top/tobline_core.spice, from tools/gen_levels.py) has devices only; the core's own
       bench (benches/core_caps.sp) prints its extracted line capacitances a cell against the
       cut's.
     - Row tobline_core:spec:cut_capacitance (at most 5 % at tt); the core's DRC (KLayout,
       Magic) and LVS pass (``signoff run signoff/tobline_core.toml -j 2``, 2026-12-23). The
       planned cut missed by 40.6 % (RWL: the drawn cell is 3.135 um wide, not 5.5 um); with
       the load cell set to the drawn cell's values (WBL and WBLB 0.94, LRBL 1.018, WWL 2.862,
       RWL 1.069 fF) the worst error is 1.04 % (WBL), the same command, tt, 2026-12-23.
   * - L1
     - The first drawn LSBD slice (25.4 um tall) at ss_cold: DRNB to the written pair's low side
       at 10 % of VDD took 2.83 ns with extracted slice and cells, against the 2.3 ns from DRNI
       to WWL open; without wires it takes 0.89 ns (doc/failures.md, F14).
     - serious
     - G0 and G1 ran the slice's height (5.2, 5.6 fF): the nMOS groups now sit together next to
       the NORs (3.2, 4.0 fF); the write bitlines spread apart and G1 moved off WBLB's side.
     - Row tobline_lsbd:spec:drive_time (at most 2.3 ns at ss_cold): 2.20 ns
       (``signoff run signoff/tobline_lsbd.toml -j 2``, 2026-12-23), 0.1 ns in hand.
   * - L2
     - The first drawn slice (26.0 um tall) carried 37.35 fF of extracted wire on its signal
       nets, 5.6 and 5.8 fF on WBL and WBLB; with it and the drawn cell a write cost 49.9 %
       more than on the schematics (doc/failures.md, F16).
     - serious
     - The slice redrawn as strips across the column, 13.56 um tall, each bitline contact
       stacked under its line, SEL's inverter beside the AOI22: 22.30 fF, WBL 2.54 and WBLB
       2.60 fF (doc/layout.md).
     - write_energy at tt prints 1,385.3 fJ (g 38.2 %); rows tobline_lsbd:spec:drive_time
       (1.85 ns at ss_cold) and tobline_core:spec:cut_capacitance (1.10 %) met; half_select at
       ss_cold, nominal devices: flips 0 (2026-12-23). Open: the 18.7 fF of wire aimed at.
   * - P1
     - Review of the plan changes (a fresh review given the specification and the changed plan
       only; single-device and race decks of its own in the kit). ss_cold, a half-selected cell
       holding 1 whose read device is 3 sigma slow: the planned replica (two 0.84/0.30 devices,
       low-trip inverter) reaches its trip in 425 ps, the slow real column needs 1,084 ps; with
       the read wordline closed at DRNI the late LD never rises and the LSBD writes the cell to
       0. The planned replica was faster than a nominal real column at ss_cold (543 ps).
     - serious
     - The replica's stack is six of the cell's own read devices in series (a third of the
       current, the same corner behaviour, mismatch averaged), sensed by a copy of the LD NAND
       (tracking trip), on 1.2 times a real LRBL: about 3.5 times a real discharge. The read
       wordline closes at WWLSI, not DRNI, so a late LD still has the drive time to turn
       (doc/plan-changes.md, C2, C5).
     - half_select's ldr_margin_ns at every corner, 40 samples (project row ldr_margin, more
       than 0 in every sample). Built with a ratio of about 1.7, not the 2.5 to 3.5 that P1
       asks at ss_cold: that replica missed the ss_cold strobe window (doc/failures.md, F9).
       Run C: 4 of 200 samples below 0, worst -0.349 ns. With C6 the replica is back at about
       three times a real discharge: run D, 0.159 ns worst of 200 samples, met.
   * - P2
     - The plan's interlock text names only RWLS and RWLR for the LRBL precharge; with the read
       wordline closing early, a precharge on RWLS and RWLR alone would start 1 ns before WWL
       closes when RWLS falls early, clear every LD and flip the half-selected cells holding 1.
     - serious
     - None needed in the circuit: tobline_colsel's POFF has been RWLS (the pin, ahead of the
       new NOR) or RWLR or WWLR or DRNI since the first release; the plan changes now state it.
     - half_select's second write (RWLS 1 ns early), row half_select_rwl_early, five corners, 40
       samples. benches/review_cases.sp: a write with RWLS 3 ns early and one with RWLS falling
       0.3 ns after it rose, before LDR (row review_rwls_early, five corners, nominal devices):
       0 flips at every corner in run G.
   * - P3
     - A slow column's LRBL, frozen near the LD trip when the read wordline closes, can be kicked
       back over the trip by its coupling to a write bitline that the LSBD then drives; the
       schematic and a capacitance-only extraction to ground do not model that coupling.
     - moderate
     - The read wordline closes at WWLSI, later than planned, and the replica margin leaves the
       real LRBLs well below the trip. The drawn cell puts LRBL beside WBLB (0.26 fF between
       them, the side that a 1 read drives low), and the extracted cell that every bench
       simulates carries that coupling.
     - half_select prints ld_level_pct, LD's worst level over the WWL-open window on the wrong
       side's scale (row ld_level, at least 75 %, five corners, 40 samples): 99.9 % at every
       corner in run G.
   * - P4
     - With the row bits as the low address bits (planned C4) every sequential access changes
       the row; at ff_hot with all pin edges together the strobe-gated predecoder can fire before
       the old predecoder A line falls (a 100 ps RWL glitch takes an LRBL to 0.70 V, under the
       0.737 V trip), and the saving depends on the access order.
     - moderate
     - C4 is deferred (doc/plan-changes.md): the address mapping stays as the plan had it until
       the sequencer brings an address-to-RWLS setup rule and a bench of the worst row change.
     - None while deferred; the existing function benches change rows every fourth access.
   * - P5
     - wwl_to_drn_ns is taken at half VDD on WWL0, where the access device is still on, and no
       bench has wordline resistance.
     - minor
     - The drawn cell carries WWL on poly (two 0.30 um lines, 252 ohm a cell, 4.0 kohm across
       the row), which the capacitance-only extraction leaves out: the cut's levels now put
       that resistance between the cells (tools/gen_levels.py, at the kit's sw_rp1 of the
       corner; the full array keeps one node a row, since the pattern decks' 1 ns step
       mis-integrated its 0.7 ps sections, F19). It thinned the interval to 0.029 ns at ff_hot
       (doc/failures.md, F18), so the replica write row got the matching poly resistance
       (tobline_wldrv) and follows the far end.
     - wwl_to_drn_ns now measures the far-end cell's own WWL (column 15) at 0.1 VDD (row
       wwl_before_drni), and write_done_ns each selected cell's own WWL; five corners, 40
       samples, met in run G.
   * - P6
     - Review of plan change C6, the self-timed write (a fresh review given the specification and
       the changed plan only; single-cell and latch decks of its own in the kit, 30 to 50
       mismatch samples). ss_cold, a 1 to 0 write: Q reaches 50 % 167 ps after WWL's 50 % (at
       most 180), but the shortest wordline pulse that still writes is 338 ps (at most 350): a
       wordline that closes 250 ps after opening passes a "Q at 50 %" margin and every cell
       flips back. The planned delay line, sized at twice the slowest Q-at-50 % time, had no
       margin for 1 to 0 writes.
     - serious
     - A cell counts as written once its new high node stands half VDDA above its new low node
       (far past the latch's trip and its mismatch), both write directions. No delay line: DONE is WWLR, and the decoder's
       round trip holds the wordline open beyond the regenerated point (doc/plan-changes.md,
       C6; doc/failures.md, F11).
     - half_select's write_done_ns, project row write_done_margin (more than 0 in each of 40
       samples at every corner).
   * - P7
     - W is set by the level of DRN and WWLS: a glitch of 200 to 250 ps at ss_cold (80 to 100
       ps at ff_hot) on both pins in a read cycle sets W, and with LDR already high from the
       read a whole write of DIN into the word follows, with no abort.
     - moderate
     - None in the macro: DRN and WWLS are to come straight from the sequencer's flip-flops,
       with no gate between (a pin rule in doc/plan-changes.md, C6). A set qualified by a
       delayed copy of the strobes would cost energy and time on every write.
     - benches/review_cases.sp runs the glitch, 300 ps on DRN and WWLS at 5 ns in a read
       (review_cases.p7_write, shown, not judged): the word is written at tt, ff_hot and fs_hot,
       not at the cold corners (run G), as the review found. Third release: the sequencer
       drives DRN, WWLS, RWLS, RDE and CLE each straight from a flip-flop's Q, and its flow
       counts the strobe pins that are not (sequencer_flow.strobe_gates, 0 in run I); the
       planted logic fault (WWLS raised in reads) is caught by the sequencer's bench.
   * - P8
     - W and A have no defined state at power-up; from W high the macro runs one write of the
       addressed row with LD from discharged LRBLs. A retention mode (VDDA held while VDD
       cycles) would corrupt kept data; a bench that leaves W and A to the operating point can
       overwrite its own .ic pattern.
     - moderate
     - Every bench sets W and A low with .ic (doc/failures.md, F12: at ss_cold the operating
       point put W at mid-rail). No retention mode in this release (VDDA is tied to VDD on the
       chip); such a mode would need a reset input for both latches.
     - benches/review_cases.sp starts from W high with the pins idle, and a 0.2 fC kick into
       DONEB stands for noise (without it the solver holds the loop's mid-rail DC state;
       doc/failures.md, F17): the macro is idle again 0.7 to 32.2 ns after the start, the
       longest at ss_cold (run G, review_cases.pu_recover_ns), so two idle cycles follow
       power-up (row review_powerup, five corners, nominal: met in run G). Third release: the
       clear (R21, F20) defines power-up in place of the idle cycles.
   * - P9
     - 40 samples of four cells see a one-in-740 failure with probability 0.2 only; the planned
       row saw neither the write's direction, nor the restore half's slack, nor the write's end
       against the next cycle, nor a second wordline pulse.
     - moderate
     - Rows on the written cell in both directions (P6), on the write's end (DRNI falls at most
       19 ns into the cycle) and on extra wordline pulses; the margins' mean and sigma are
       printed by signoff for each corner, so mean less 4.5 sigma can be read.
     - Project rows write_done_margin, write_end and wordline_pulses (half_select, 40 samples,
       five corners).
   * - P10
     - A delay line of long-gate inverters follows the nMOS, while the 0 to 1 write's
       completion follows the cell's weak pMOS: the line's ratio to the slowest flip spreads
       1.6 to 1.9 times across corners, with fs_hot the binding corner.
     - moderate
     - No delay line (P6, F11): DONE is WWLR, and the write's length beyond it is the decoder's
       own delay, which the rows hold at every corner.
     - Project row write_done_margin at fs_hot and the other corners.
   * - P11
     - The address and the data must be held until DRNI falls (about 17 ns into the cycle at
       ss_cold), which the pin table's "valid from 0" does not say.
     - minor
     - The pins are held for the whole cycle (doc/plan-changes.md, C6); the benches hold them;
       the sequencer holds RA, CA and DIN from its flip-flops through the cycle, and the timed
       model marks a word X if they move during its write (third release).
     - Benches hold RA, CA and DIN to the next cycle. benches/review_cases.sp moves RA0, CA and
       DIN at 10 ns into a write (review_cases.p11_flips, shown, not judged): no cell of row 0,
       nor the moved-to address's cell in column 15, was wrong at any corner (run G); the pin
       rule stands, since DRNI falls as late as 18.5 ns at ss_cold.
   * - P12
     - C6 relies on orderings it did not build in: A's clear from other nodes than W's set and
       RWLSI's gate lets a skew of about three gate delays set W again or open RWL again at the
       strobes' fall; WWLSI may fall before A sets.
     - minor
     - A's reset takes RWLS at the node that feeds RWLSI's gate (two inverters on) and DRN at
       the node that feeds W's set; DONEB gates RWLSI directly, one stage before WWLSI falls
       (tobline_colsel).
     - Project row wordline_pulses (extra_pulses 0), the same-instant first write of
       half_select at every corner.
   * - P13
     - In a write after a write the equalizer has about 5 to 6 ns at ss_cold, not 7 ns: it
       stops at the next cycle's CLE fall.
     - minor
     - None: an equalizer that stops short costs energy, not data (the LSBD drives every pair
       before WWL opens); the energy figures are at tt, where the equalizer finishes.
     - The function benches at ss_cold (writes back to back).
   * - R20
     - Write energy rose on the drawn cells: write_energy 1.368 pJ at tt with the bitcell and
       slice extracted (limit 1.0), energy_vs_writeback 22.35 % (limit 35 %); the ledger by net
       puts 614 of 1,368 fJ in Tobline's own row and strip lines, and in the line buffer's own
       order 12 of 16 columns are driven back to the levels they hold.
     - serious
     - Fourth release: a same-row burst, one enable line a column position and a leaner slice,
       budgeted by item from the extracted ledger and reviewed before it is built
       (architecture, After the second release's review). The third release leaves the energy
       circuits as they are.
     - write_energy and energy_vs_writeback on the extracted cells (run I: 1.370 pJ and 22.57 %); both stay on
       signoff/pending with their attempts.
   * - R21
     - From ngspice's operating point with no .ic on the write latches, the macro sat at
       ss_cold with W at 0.98 V, a wordline open, through both idle cycles and both first
       writes (32 of 188 bits wrong).
     - serious
     - The clear CLR (tobline_colsel): it holds W and A low, and so every write wordline, DRNI
       and the replica rows, and holds CLEI low until it is released; the sequencer drives it
       from its reset (doc/failures.md, F20).
     - Bench powerup (tools/gen_powerup.py): the whole macro from its operating point, no .ic on
       any latch or cell, the clear for one cycle, writes and reads in both halves; project row
       powerup_clear, 0 errors at every corner (run I: 0 errors at every corner; run pu_final, the start of Q4: 0 errors, release to idle at most 1.92 ns). The same deck with CLR low
       (bench powerup_noclr, no row): W at 0.976 V from the operating point and 8 errors at ss_cold, 0 at tt (run pu_noclr, `signoff sim signoff/tobline.toml powerup_noclr --corner ss_cold,tt`, commit 63232b2).
   * - R22
     - Margins held in every one of 40 samples but were never read at 3 sigma: the dip's mean
       - 3 sigma 64.4 % at sf_cold, and two self-timing intervals below 0 at 3 sigma.
     - moderate
     - Rows at 3 sigma on the hazards themselves, from half_select: ld_before_wwl (the latest
       LD of a half-selected column reading 1 before WWL0 opens), eq_after_wwl (CLEI after the
       far-end WWL is at 0.1 VDD), dip_3sigma (at least 60 % of VDDA). The every-sample rows
       stay. None missed, so no circuit change.
     - Run I, 40 samples at each corner: ld_before_wwl 1.065 ns worst (ff_hot) and
       eq_after_wwl 1.411 ns worst (ss_cold), met; dip_3sigma 58.10 % at ss_cold, not met
       (doc/failures.md, F24), then mended (F25): run J 72.79 % at ss_cold, 73.18 % at
       sf_cold, 87.6 % or more elsewhere.
   * - R23
     - The pattern decks' answer moved with the time step (F19); a bench whose answer moves with
       its step can pass a bad circuit.
     - serious
     - Each deck form (pattern, energy, power, leakage, half_select, powerup) has a half-step
       form, benches/step/, written by tools/half_step.py, with a [[bench]] that no row reads;
       each was run at tt and at the corner nearest its limit against the ordinary deck, with
       the tolerance stated (doc/run-times.md). The full array keeps one node a row for its
       write wordline; doc/run-times.md says what that moves.
     - Runs step_tt, step_ss, step_lim_*, stepsyn and step025 (doc/run-times.md): every form
       within its tolerance but the sequencer-driven pattern deck at ss_cold, whose count moved
       from 86 to 4 at half its 1 ns step; its step came down to 0.5 ns (commit 9b79525), where
       it still read 4 bits wrong against 0 at 0.25 ns (run step025): the reads ended as Q was
       loaded (F23). After plan change C8 the deck at 0.5 ns and at 0.25 ns: 0 bits wrong at
       ss_cold and tt at both steps (runs J and stepc8).
   * - R24
     - Documents cited runs that no one could rerun (trial configurations and decks outside the
       project) and said who ran them.
     - moderate
     - Every figure in doc/ and the README now names a committed bench or configuration; the
       figures of uncommitted decks are withdrawn and said so where they stood (doc/energy.md,
       doc/failures.md, doc/crossings.md, doc/run-times.md); the documents speak of the
       project alone. Trial benches a figure rests on are committed with a [[bench]] that no
       row reads (powerup_noclr, the step_* benches).
     - Read through doc/ and README for each figure's run (this release).
   * - R25
     - The review's clean-clone run took 45.5 minutes and 300 core-minutes, against 40 minutes.
     - moderate
     - As R17; the third release's additions are short (powerup five runs of about three
       minutes, the logic benches under a minute or two, model_read_access a short run a
       corner). The README's run-time table reports the whole .ci/run.
     - Run I: 52.1 minutes and 343.3 core-minutes; run_budget stays on signoff/pending while 180 core-minutes is not met.
   * - R26
     - energy_vs_writeback sets Tobline's extracted slice against the reference's driver as a
       schematic without internal wire: conservative, and unstated.
     - minor
     - Allowed, since it favours the reference; the datasheet says so beside the figure.
     - doc/datasheet.md, section 7.
   * - R27
     - (Fourth release.) In a naive burst the restore half's equalize destroys the kept charge
       of the half-selected pairs.
     - serious
     - The sequencer looks one command ahead and equalizes only when the next command is not a
       burst write (fourth release).
     - No test yet: half_select over a whole row in a burst, fourth release.
   * - R28
     - (Fourth release.) With no read there is no LDR, so a burst never drives and W stays set.
     - serious
     - The replica read keeps running in a burst; only the 16 real read wordlines are gated
       (fourth release).
     - No test yet: the burst benches with a read right after a burst, fourth release.
   * - R29
     - (Fourth release.) A burst still swings about 0.76 to 0.86 pJ a write: about 1.0 pJ over
       one ordinary and three burst writes, no margin.
     - serious
     - A budget by item from the extracted ledger with the leaner slice's numbers, reaching
       0.90 pJ in the row's sequence on paper, before building (fourth release).
     - No test yet: write_energy in the row's own sequence, fourth release.
   * - R30
     - A clear in the nanosecond between DRNI's rise and WWLR's, with CLE high as in reset,
       drops W and then DRNI and lets CLEI equalize under the still-open row.
     - moderate
     - The clear also holds CLEI low until it is released (tobline_colsel: CLE's inverter is a
       NAND2 with CLR's complement).
     - Bench powerup: its second clear is landed by the bench itself between DRNI's rise and
       WWLR's at each corner (it prints DRNI and WWLR at that instant), and errors counts any
       moment of CLEI above half VDD while row 2's WWL is above 0.1 VDD; row powerup_clear
       (run I and run pu_final: 0 errors at every corner, DRNI high and WWLR low at the clear).
   * - Q1
     - Review of plan change C7, the clear (a fresh review given the specification and the
       changed plan only, after the clear was built; worked by hand, nothing simulated).
       Releasing CLR while DRN and WWLS are high sets W at once, since the clear holds A low;
       released late in a cycle at ss_cold, the self-timed write runs into the next cycle's
       address.
     - moderate
     - The specification's review asks that the clear hold W and A low, so the macro keeps that;
       the pin rule carries it: CLR falls only at a rising edge with DRN, WWLS and RWLS low, and
       the cycle it falls in is idle. The sequencer does exactly this (its reset release), and
       the datasheet states the rule (section 4).
     - The sequencer's bench checks CLR's release and the idle cycle after it (sequencer_tb,
       run I); the macro's release with strobes high is not run.
   * - Q2
     - A CLR pulse shorter than the row's closing time (1 to 2 ns) drops W and DRNI and then
       lets CLEI rise while the row may still be open (R30 again).
     - moderate
     - Pin rule: CLR comes glitch-free from a flip-flop and is held at least one cycle (the
       sequencer's CLR is a flip-flop's output, its reset synchronised); datasheet section 4.
     - Not run: no bench pulses CLR for less than a cycle.
   * - Q3
     - A clear between DRNI's and WWLR's rise with RWLS already low turns the LRBL precharge on,
       so LD falls; if WWLR still rises, DRNI rises again and the LSBD could drive a
       half-selected pair from the wrong LD.
     - moderate
     - None built: the powerup bench's second clear lands in that window at every corner with
       RWLS dropped with it (as the sequencer's reset drops it), and the half-selected word it
       reads back held at every corner (run I). A sweep of landings was not run.
     - Bench powerup, row powerup_clear (run I: 0 errors at every corner; run pu_final, the start of Q4: 0 errors, release to idle at most 1.92 ns); the sweep is not done.
   * - Q4
     - The power-up bench's operating point was solved with CLR already high, so it never
       entered R21's stuck state and never showed the clear leaving it.
     - moderate
     - The bench now starts from the operating point with CLR low (R21's state: W high at
       ss_cold) and raises CLR 1 ns in; it prints W at the operating point (w_start_v).
     - Bench powerup at every corner (run pu_final, commit 9b79525: 0 errors at every corner; W at 0.976 V at ss_cold and 0.954 V at sf_cold before the clear rises).
   * - Q5
     - The mid-write clear lands at one point a corner and is judged only by the reads that
       follow.
     - moderate
     - Kept as one landing, found by the bench at each corner between DRNI's and WWLR's rise (the
       window R30 names); errors also counts any instant of CLEI above half VDD while row 2's WWL
       is above 0.1 VDD. Other landings (before DRNI, while WWL is open, after DONE, in a read)
       are not run.
     - Bench powerup; the other landings are not done.
   * - Q6
     - In a clear before WWLR rises, the LSBD stops before the row has closed.
     - minor
     - None needed: CLEI stays low, the LSBD's nMOS pull-up cannot pull a high side down, and the
       low side holds its charge for the few hundred picoseconds the row takes to close.
     - Bench powerup (half-selected word read back).
   * - Q7
     - CLR does not hold the read wordlines or the replica read row; the netlist's comment said
       "the replica rows".
     - minor
     - The comment now says the replica write row; the read wordlines follow RWLS, which the
       sequencer holds low in reset (datasheet section 4).
     - Bench powerup checks every RWL low at the end of each clear.
   * - Q8
     - What a clear leaves undefined (the array, an aborted word, the floating pairs) and the
       sequencer's side of the rule were not written down.
     - minor
     - Datasheet section 4 states them.
     - Document.
   * - Q9
     - Two comments were wrong: W's set slows by 15 to 20 %, not a few percent, and CLRB drives
       six gate terminals, not four. No edge that the clear slows is critical.
     - minor
     - Comments corrected (tobline_colsel).
     - Rows ldr_margin, write_done_margin, write_end and wordline_pulses at every corner over 40
       samples (run I).
   * - F21
     - Driven by the sequencer's gates, the checkerboard bench lost seven words at tt at reltol
       3e-3 (doc/failures.md, F21).
     - serious (a bench that can fail a good circuit)
     - The pattern decks run at the default reltol, and at a 0.5 ns step (R23).
     - Run I and run pat05 (the function rows, which fail at the cold corners for the reason of
       F23); runs stepsyn and step025: the pattern deck at half its step.
   * - F22
     - The sequencer as routed (its clock trees) reads too late at ss_cold: 132 of 264 bits
       wrong (doc/failures.md, F22).
     - serious
     - Not fixed: the pattern benches run the synthesised netlist (R3); the routed netlist keeps
       the bench checkerboard_routed.
     - signoff/pending, sequencer_routed. After plan change C8: 0 bits wrong at four corners,
       24 at sf_cold (runs probe and routed4).
   * - F23
     - Driven by the sequencer's synthesised netlist, the pattern benches read words of 1s as 0
       at ss_cold, and the count moved with the step (doc/failures.md, F23).
     - serious
     - The read data rose as Q's clock fell (the strobes 5.31 ns after the edge there, behind
       two delay cells and a strobe flip-flop's clock-to-Q, run probe_old); plan change C8: the strobe flip-flops load a
       latched command one delay cell after the edge.
     - Run probe_old (the failing read, bench checkerboard_probe on the sequencer before C8:
       DOUT 0.25 ns after Q's clock) and run probe (after C8: DOUT 1.80 ns ahead); run J
       (checkerboard and inverse at every corner): 0 bits wrong at every corner.
   * - F25
     - A half-selected high node dipped into a write bitline still near ground at ss_cold:
       dip_3sigma 58.10 % against 60 % (doc/failures.md, F25).
     - moderate
     - DRNI reaches WWLSI's NAND3 through two inverters: the row opens about 0.3 ns later,
       while the LSBD's pull-ups lift the half-selected lines.
     - Run dipctl (the same draw without the delay: 69.1 % against 72.8 % at ss_cold, 68.4
       against 73.2 % at sf_cold) and run J (dip_3sigma and every half_select row at every
       corner, 40 samples): 72.79 % at ss_cold, 73.18 % at sf_cold; every half_select row
       met, write_end 18.92 ns at ss_cold.
   * - S1
     - Review of plan change C8 (a fresh review given the specification and the changed plan
       only, before it was built; worked by hand from the kit's Liberty and cell SPICE, nothing
       simulated). The cause of F23 was not shown to be the read's setup: the old margin
       looked like a nanosecond, and a count that moves with the step points to a race, maybe
       on the hold side.
     - major
     - Shown before building: the failing read's waveforms at ss_cold put DOUT's rise just
       after Q's clock fell, the Q flip-flop metastable (as the bench checkerboard_probe
       measures it, run probe_old: DOUT 0.25 ns after Q's clock, Q0 at 0.55 V at the
       bench's sample); the same deck with the strobe flip-flops clocked after one cell (a
       scratch netlist, not committed) read that word right but loaded the previous cycle's
       command in other cycles, since a flip-flop's clock-to-Q there outlasts one cell: hence
       C8's latches.
     - Run J: the pattern benches at every corner; run stepc8: ss_cold and tt at half the step.
   * - S2
     - The address leads the strobes by one delay cell only (about 0.28 ns at ff_hot): a read
       wordline of the old row could glitch and discharge a wrong LRBL, so that a read, or a
       half-selected column's restore in a write, takes a wrong LD.
     - major
     - The macro's read wordline strobe follows RWLS by three gate delays more than the row
       address takes to its predecoder; the flow checks that the address settles before the
       strobes at the pins (sequencer_flow's settle margin, folded into sequencer_setup: 0.398
       ns at the fast Liberty corner).
     - Run J: the pattern benches (a row change on most accesses, reads after writes and
       writes after reads) at every corner, nominal devices. Not built: a bench that moves the
       address with the strobes over 40 mismatch samples (signoff/pending, address_lead).
   * - S3
     - Reset release against the strobe flip-flops' recovery: RST_N releases their clear
       asynchronously, possibly near a CLKS edge.
     - minor
     - Held by the logic: while CLR is high the command decodes to none, so a strobe flip-flop
       released near its clock loads 0, which it already holds; RST_N is false-pathed in the
       flow for this reason (flow/constraint.sdc).
     - sequencer_tb: resets at several phases of writes, reads and idle cycles
       (tests/cases/seq_reset.txt), 0 failures at tt and ss_cold (run J).
   * - S4
     - The flow could undo the structure: the delay cells are buffers, latches may be merged.
     - major
     - The delay cells, latches, hold cells and strobe flip-flops are instantiated by name and
       kept (dont_touch); the flow's check counts the chain's cells and the strobe pins'
       drivers; the settle margin is measured after the clock trees.
     - sequencer_flow (strobe_gates 0, chain_cells 2, settle margin), run J.
   * - S5
     - The plan's figures disagree with the kit: a flip-flop's clock-to-Q is longer than a
       delay cell.
     - minor
     - Figures restated from the transistor benches at ss_cold, not from Liberty: RWLS
       5.31 ns after the edge with two cells before the strobe flip-flops, 3.63 ns with
       one (bench checkerboard_probe).
     - Runs probe_old and probe.
   * - S6
     - The clear pulse lasts both cells' fall delays, longer than stated, and ends closer to
       the next edge.
     - minor
     - Restated in rtl/tobline_seq.sv; the flow times the pulse's release against CLKS
       (recovery, asynchronous path group), with slack at both corners.
     - sequencer_flow (run J).
   * - S7
     - The latches: their D must hold past their closing edge, whose clock arrives later than
       a command input, held 0.5 ns, may change; their outputs are unknown until the first low
       half.
     - minor
     - Two kept buffers before each latch's D (the flow's hold repair leaves latch D pins
       alone: without them the slow corner's hold slack was negative in a first try, not
       committed; a delay cell there instead cost the latches their setup at ss_cold); the strobe flip-flops are held
       cleared by RST_N until the latches have followed a decoded idle command. The command
       must stand from the falling edge before (the block's constraint, flow/constraint.sdc):
       the decode, the buffers and the open latch take most of the low half at ss_cold, so the pattern
       benches now change the inputs at the falling edge (tools/seqstim.py), where the
       constraint allows them to arrive, not 5 ns before the rising edge.
     - sequencer_flow: hold slack 0.175 ns at the slow corner; sequencer_tb's reset test.
   * - S8
     - Rows that rest on the old timing: after a late write at ss_cold, the next read's LRBL
       precharge window shrinks by the strobes' earlier rise.
     - minor
     - None needed if the benches hold: write_end's 19 ns (P9) stands.
     - Run J: the pattern benches at ss_cold (writes followed by reads), nominal devices.
   * - S9
     - The datasheet should say that a reset in mid-write leaves that word undefined and that
       the command at CLR's release edge is dropped.
     - note
     - Datasheet section 4 says both.
     - sequencer_tb checks both (tests/cases/seq_reset.txt: a write cut by the reset, the
       commands at and before CLR's release ignored).
   * - D1
     - Datasheet: a sequencer reset in mid-write writes row 0; write_end's 18.92 ns needs
       half_select's early strobes; run probe's figures need an ideal clock.
     - minor
     - Datasheet sections 4 to 6, README restated.
     - None: no committed bench measures these.
