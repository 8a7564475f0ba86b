# Changes to the plan, second release

The plan (architecture, all sections) stands except where this page changes it. Each change
answers a finding of the first release's review: write energy (design review R9, R15) and the
self-timing's margin under mismatch (R12). Changes C2, C4 and C5 change how the write times
itself and when the read ends, so they are reviewed before they are built (doc/design_review.rst
keeps the findings of that review).

## C1. Every net longer than a cell gets its wire load (R9: an honest schematic)

Wire at about 0.2 fF/um, from the planned cell of 5.5 um x 2.7 um and the floorplan:

| Net | Length | Load |
|---|---|---|
| predecoder A lines PA0..PA3 (each reaches 4 rows spread over the whole driver column) | 16 rows x 2.7 um + the strip, about 50 um | 10 fF each |
| predecoder B lines PBW0..3, PBR0..3 (each reaches its 4 adjacent rows) | about 11 um | 2.2 fF each |
| strobes WWLSI, RWLSI from the strip's left end into the driver | about 25 um | 5 fF each |
| LD of each column (local read to its LSBD slice, across the strip) | about 6 um | 1.2 fF each |
| replica outputs LDR, WWLR, RWLR into the interlock logic | about 10 um | 2 fF each |

The lines already loaded (bitlines and wordlines per cell, the strip's 88 um lines, GRBL, DIN)
keep their loads. Once the bitcell and the slice were drawn (doc/layout.md), the cells carry
their own wires, the strip's lines are 16 drawn pitches long (50 um, 10 fF; a group's 12.5 um,
2.5 fF), CLEI and DRNB are drawn across the slices, and the write-back reference's write
bitlines get the run across the driver row that the drawn slice gives Tobline's (2.6 fF with the
redrawn slice).

## C2. The read ends as the write wordline opens

As reviewed (design review P1), the read wordline closes when WWLSI rises, not when DRNI
rises: RWLSI = RWLS and not WWLSI (the last stage of the RWLS chain in tobline_colsel is a NOR2
of the inverted strobe and WWLSI). A selected cell that flips from 0 to 1 after WWL opens is
then not read again (its LRBL, LD and GRBL stack stay still; 71 fJ a write in the review's
ledger, less what the closing edge's race with the opening WWL gives back), while a real LD
that is late at DRNI still has the LSBD's drive time, DRNI to WWL, to turn before any cell is
written. LD stays valid after RWL closes, since the LRBL precharge stays off while RWLS, RWLR,
WWLR or DRNI is high: POFF = RWLS (the pin, buffered ahead of the NOR) or RWLR or WWLR or DRNI
(design review P2). In a read, WWLSI stays low and RWL is as before. The replica read row
follows RWLSI, so RWLR falls too; LDR stays high for the same reason as LD.

## C3. One GRBL stack a column, gated by LD

tobline_lread: LD = NAND(LRBLT, LRBLB), already the datum read, gates one GRBL pull-down stack
(LD, RDEC) in place of two local inverters and two stacks (one per half). The local inverters no
longer swing in every write (the review's ledger: 38 fJ a write with the second stack). LD now
drives the stack's gate and the LSBD's data select; its NAND keeps a pMOS-strong pull-up, so a
falling LRBL raises LD early (read access target unchanged: 5 ns at ss_cold).

## C4. Address mapping: the row bits are the low ones (deferred)

Proposed: the sequencer and every bench map A[3:0] to RA[3:0] and A[5:4] to CA[1:0], so that
sequential addresses walk the rows and the column select moves once in 16 words. Deferred after
review (design review P4): every access then changes the row, which makes the strobe-to-
predecoder race of the same-instant write the common case, the saving (25 to 35 fJ) holds only
in one access order, and the function benches must re-derive the checkerboard from the physical
row and column. It returns with a setup rule for address to RWLS in the sequencer and a bench
of the worst row change, in the third release's sequencer work or after it.

## C5. Self-timing with margin under mismatch (R12)

As reviewed (design review P1: a replica of longer, wider devices and a low-trip inverter is
faster than a slow real column at ss_cold, since this kit's ss corner slows 0.15 um gates far
more than 0.30 um ones, and an inverter's trip does not track a NAND's):
- LDR: the replica's stack is six of the cell's own read devices (0.42/0.15) in series, gates
  alternately RWLR and VDD: about a third of a cell stack's current, the same short-channel
  behaviour at every corner, and its own mismatch averaged over six devices. Its LRBL carries
  about 1.2 times a real LRBL's capacitance, and a copy of the real LD NAND2 senses it, so the
  trip points track. LDR thus rises about 3.5 times a real column's discharge after RWLR, where
  a real column 3 sigma slow at ss_cold takes about twice its nominal time.
- WWLR: the replica write row's far-end buffer is skewed so that its falling output edge is slow
  (a long-gate pMOS in the first inverter), so WWLR falls after the slowest real far-end WWL,
  and DRNI (held by WWLR) falls after the wordline has closed.
- Rows of the project (R12): half_select prints ldr_margin_ns (LDR rise after the slowest real
  LD) and wwl_to_drn_ns (WWL0 fall to DRNI fall); each must be more than 0 in each of the 40
  samples at every corner.

## C6. The write ends when the macro has written it (self-timed write; R12, F9)

Until now the strobes' fall at the pins (DRN and WWLS at 10 ns) ended the write: WWLSI = WWLS
and DRNI. At ss_cold the read before write, the replica's margin and the decoder then fill the
access half: WWL0 opens late in it (the read wordline's rise, the real LD, LDR, DRNI and
DRNI's way to WWL0 in turn), so the replica's ratio cannot exceed about 1.7 and mismatch still
beats it (ldr_margin, wwl_before_drni open; doc/failures.md F9).
From this change the pins start a write and the macro ends it. As built, after the review of
this change (design review P6 to P13; the reviewed text had a delay line in DONE, removed
after it pushed the write into the next cycle at ss_cold, doc/failures.md F11):

- W, the write state, an SR latch in tobline_colsel: set while DRN and WWLS are high and A is
  low; reset (reset dominant) by DONE.
- A, "this cycle's write is done", a second SR latch: set by DONE, reset (reset dominant) while
  DRN and RWLS are both low, RWLS taken two inverters on, at the very node that feeds RWLSI's
  gate (P12). A keeps W from setting again, and the read wordline from opening again, when
  DONE comes while the pins are still high (the fast corners).
- DONE = WWLR, buffered: the replica write row's far end has risen. No delay line: the path
  back from DONE through WWLSI and the decoder to WWL's fall holds WWL0 open well beyond the
  cells' regeneration at every corner (row write_done_margin); a line of cell-sized inverters
  added 3.6 ns at ss_cold and ran the write into the next cycle (F11).
- RWLSI = (RWLS or W) and not A and not DONE and not WWLSI: in a write the read wordline stays
  open past the RWLS pin's fall until the write wordline opens, and does not open again at the
  write's end; in a read (W, A and DONE low) RWLSI = RWLS as before.
- DRNI = (W and LDR) or WWLR, as before with W for DRN.
- WWLSI = W and DRNI and not DONE (a NAND3: DONE closes the wordline one latch delay ahead of
  W's reset).
- The decoder's closing edge is about as fast as its opening edge at ss_cold: the strobe input
  of the predecoder AND3 and of the row NAND2 (and of the replica row's NAND2) has a 0.84 um
  pMOS; WWLR's far-end buffer is no longer slowed by a long-gate pMOS; DRNI has a line driver.
- Order at the end: DONE closes WWLSI and resets W; WWL closes; WWLR falls after the real WWL;
  DRNI, held by WWLR, falls; then CLEI and the precharge.
- CLEI = CLE and not W and not DRNI: the equalizer waits for the whole self-timed write, which
  may run past the CLE pin's rise at 10 ns at the slow corners.
- POFF (precharge off) = RWLS or RWLR or WWLR or DRNI, unchanged: W keeps RWLSI and so RWLR
  high from the start of the write until DRNI rises.
- The replica's ratio goes back to about 3 (C5 as first reviewed: six of the cell's read devices
  in series on about one real LRBL's capacitance), since the write no longer has to fit the
  strobe window.
- Power-up: W and A have no defined state; from W high the macro runs one self-timed write of
  the addressed row and clears, within two idle cycles at ss_cold (benches/review_cases.sp, row
  review_powerup; F17), so two idle cycles follow power-up. Every other bench sets W and A low
  with `.ic`, as it sets the cells and the pins (F12). A retention mode (VDDA kept while VDD
  cycles, not in this release) would need a reset input for both latches (P8).
- Pins: the pin table is unchanged, but RA, CA and DIN must now be held until the next cycle
  starts (the write may end up to about 17 ns into the cycle at ss_cold), and DRN and WWLS must
  come glitch-free from the sequencer's flip-flops, since W is set by their level (P7, P11).

Timing, measured: half_select prints write_end_ns, DRNI's fall after the cycle starts, which
is at most 18.48 ns at ss_cold over 40 samples (run G; row write_end, at most 19 ns).

Rows (R12, and the equivalent rows for the self-timed end): ldr_margin and wwl_before_drni as
before, and, from half_select, more than 0 (or 0 extra pulses) in each of the 40 samples at
every corner: write_done_margin (WWL0's fall after the last selected cell's new high node stands
half VDDA above its new low node, both write directions: a latch far past its trip, not Q at 50
%, P6); write_end (DRNI's fall at most 19 ns into the cycle: LDR falls 2.8 ns after DRNI at
ss_cold and the next write's W sets 2.9 ns into its cycle, which leaves 1 ns); wordline_pulses
(no second WWL0 or RWL0 pulse in a write cycle, P9, P12). Energy: the two latches and DONE cost
about 45 fJ a write at tt (net ledger, doc/energy.md).

## Budget after these changes (estimate, to be measured)

From the first release's 1,143 fJ (32 writes, Tobline alone): C1 measured +56 fJ (1,199 fJ);
C2 and C3 save about 100 fJ; C5 is about even. About 1,100 fJ: the LSBD's data select and
enables, the cell's width (row wire, once the cell is drawn), the address mapping (C4) and the
column select's drivers are the next items (architecture, Budgets). The measured figures are in
doc/energy.md, attempts table.

## C7. The clear (third release; design review R21, R30)

The plan after the second release's review (architecture, After the second release's review)
adds a clear; this is its design as built.

- Pin: CLR, input, active high, after RWLS in the macro's port list; a minimum inverter in
  tobline_colsel gives CLRB. Pin load under 10 fF (one minimum inverter).
- W: CLRB cuts both pull-down paths of W's complement WQB (a 1.00 um nMOS in series at the foot
  of the set stack and of the hold path) and a minimum pMOS pulls WQB up: W is low while CLR is
  high, whatever DRN, WWLS, A, DONE and W's own loop do. W low closes WWLSI (its NAND3), so
  every write wordline and the replica write row close, WWLR and DONE fall, and DRNI = (W and
  LDR) or WWLR falls.
- A: the same on its complement AN (0.84 um in series, a minimum pMOS pull-up): A is low.
- CLEI: CLE's inverter becomes a NAND2 of CLE and CLRB, so CLEI = CLE and not CLR and not DRNI
  and not W: the equalizers stay off while CLR is high, even with CLE high as the sequencer
  holds it in reset. A clear that lands between DRNI's rise and WWLR's drops W, then DRNI, while
  the row is still closing; without this gate CLEI would rise under the open row (R30).
- Read wordlines: not forced. RWLSI follows RWLS (and W, now low); the sequencer holds RWLS low
  in reset, so every wordline is closed.
- Order at release: CLR falls at a rising edge (the sequencer's synchronised reset release);
  that cycle is idle; CLEI rises (the equalize, the idle state) within about 2 ns at ss_cold.
- Cost: static gates on CLR's side only; W's set gains one wide series device (W's set is on no
  critical path: DRNI waits for LDR); CLE's path gains a NAND2's series nMOS (CLEI waits for
  DRNI).
- Test: the bench powerup (tools/gen_powerup.py), the whole macro from its operating point with
  no .ic on any latch or cell, clear for one cycle, writes and reads in both halves, a second
  clear landed by the bench between DRNI's rise and WWLR's; project row powerup_clear; and
  powerup_noclr, the same deck with CLR low, which shows R21's stuck state at ss_cold.

## C8. The strobe flip-flops load a latched command one delay cell after the edge (third release; doc/failures.md, F23)

The sequencer of the third release (rtl/tobline_seq.sv) loaded each cycle's command into
flip-flops at CLK's rising edge and handed it to the strobe flip-flops (DRN, WWLS, RWLS, RDE)
on CLKD, CLK through two sky130_fd_sc_hd__dlymetal6s6s_1 cells, in the same cycle. The chain had
to outlast the command flip-flops' clock-to-Q and the strobe flip-flops' setup at every corner.
At ss_cold RWLS then rose 5.31 ns after the edge, and a read's DOUT 0.25 ns after Q's clock
fell (bench checkerboard_probe, run probe_old; doc/failures.md, F23): the pattern benches driven
by the sequencer read some words of 1s as 0 there, the Q flip-flop caught metastable, and the
count moved with the time step.

- Change: the command (write, read, access, decoded from CEN, WEN and the clear) is held in
  three latches transparent while CLK is low (sky130_fd_sc_hd__dlxtn_1), which close at the
  rising edge; the strobe flip-flops load the latches' outputs at CLKS, CLK through the first of
  the two delay cells. The latches' outputs hold through the whole high half, so the strobe
  flip-flops' setup no longer races a clock-to-Q in the same cycle, and the chain to the strobes
  need outlast nothing but the address. Two buffers before each latch's D hold it past the
  latch's closing, whose clock arrives through the clock tree later than a command input may
  change (the flow's hold repair leaves latch D pins alone). The cost is the command's setup: at
  ss_cold the decode, the buffers and the open latch take most of the low half (a first try with
  a delay cell before each latch, not committed, missed a command that changed 5 ns before the
  edge), so CEN and WEN must stand from the falling edge before, as the block's constraint
  already has the pixel path's inputs (valid at most half a cycle after the edge,
  flow/constraint.sdc); the pattern benches drive them so (tools/seqstim.py), where they had
  changed 5 ns before the edge. The read command for Q's clock stays in a flip-flop loaded at
  the rising edge: a latch's output moves in the low half, when that clock must stay still.
- Unchanged: the clear pulse that drops the strobes and raises CLE at the falling edge still
  lasts the whole chain (CLK low while CLKD, after both cells, is high) and ends far ahead of
  the next CLKS edge; CLE, RA, CA, DIN, CLR and Q as before; each strobe pin is still the Q of a
  flip-flop of its own with no gate after it.
- Timing table (architecture, Timing): RWLS, RDE, DRN and WWLS rise one delay cell and a
  clock-to-Q after the edge (3.63 ns at ss_cold, run probe, against the plan's 1.5 ns at
  typical) in place of two cells; RA, CA and DIN lead them by the cell. The macro needs no
  more lead: its read wordline strobe RWLSI follows RWLS by three inverters and a NOR2, three
  gate delays more than the row address takes through its predecoder (tobline_colsel,
  tobline_wldrv), and the write's drive and wordline wait for the replica read (LDR). At
  ss_cold DOUT then comes 1.80 ns before Q's clock falls (run probe).
- Flow: the multicycle of 0 on the command flip-flops' path goes; a generated clock CLKS at the
  first cell's output; the latches' D pins borrow time (a slack of 0 while the borrow is within
  the open half, which the flow's report skips), and their paths to the strobe flip-flops are
  ordinary setup and hold checks.
- Review: before it was built, by a fresh review given the specification and the changed plan
  only (doc/design_review.rst, S1 to S9). Its first finding asked that F23 be shown to be the
  read's setup before building; the failing read's waveforms showed it.
- Tests: the sequencer's RTL bench and reset test (tests/seq), the flow's setup, hold and
  violations at both Liberty corners with the settle margin of the address over the strobes,
  and the pattern benches driven by the sequencer's synthesised netlist at every corner, at
  their step and at half of it at ss_cold and tt.
