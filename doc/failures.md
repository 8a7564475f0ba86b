# Design failures

Each failure met while building Tobline, with its cause and fix. Runs are named as they were
made (`signoff sim signoff/tobline.toml BENCH --corner C`, on the schematic).

## F1. The first transient of the array filled 3 GB and ran for over 10 minutes
- Seen: a 1.28 us transient of the bare 16 x 16 array, first deck, 2026-12-22.
- Cause: no `.save`, so ngspice kept every node of 2,048 devices in memory; and `.tran 50p`
  made the largest step 50 ps (ngspice takes the smaller of the step and a fiftieth of the
  run as its limit).
- Fix: every deck saves only the nodes it measures, and uses a 1 ns step, so the timestep
  follows the circuit's activity.

## F2. The whole macro simulated at 0.7 s per ns, far over the pattern benches' budget
- Seen: a nine-cycle write/read deck of the whole macro at tt: 132 s for 185 ns, with the
  default solver; 5.6 Newton iterations a timepoint; 25 % of the time in matrix factoring.
- Cause: 3,500 BSIM4 devices at about 5 us each an iteration, and the default sparse solver's
  factoring.
- Attempts, each recorded on the same deck at tt:
  1. KLU solver and device bypass (`[spice] options = "klu bypass=1"`): 66 s for the same
     185 ns, the same read-back levels.
  2. reltol 3e-3 on top: 3,179 iterations in place of 4,680, 45 to 72 s (the machine was
     shared); kept only for the two logic-level pattern benches, where it is set in the deck.
  3. trtol 10 or Gear integration: no gain (2,789 iterations but slower per iteration; Gear
     needed 6,050 iterations).
- Result: the checkerboard bench, 256 cycles (5.1 us) of the whole macro, took 21 min at tt
  with the default reltol (run of 2026-12-22, `signoff sim ... checkerboard --corner tt`). The
  figure with reltol 3e-3 is in the README's table of run times. What is still over the
  plan's 15 minutes stands in `signoff/pending`.

## F3. The plan's write corner is fs in this kit, not sf
- Seen: the write-margin bench and device currents at 1.14 V, 0 C: a 0.42/0.15 nfet_01v8
  gives 73 uA at sf and 30 uA at fs.
- Cause: in the installed sky130A models, the sf corner is a fast nMOS with a slow pMOS; the
  plan (design review R6) took sf for slow nMOS and fast pMOS. The write-limiting process is
  thus fs, and the half-select-limiting one (strong access against the pull-up) is sf.
- Fix: the cell was sized against all five processes; the locked write_margin row runs every
  process anyway, so no corner is missed. The worst is fs_hot's process (255 mV mean - 3
  sigma at 1.14 V, 0 C, 40 samples).

## F4. The access device of the plan charged too much write-bitline junction
- Seen: with a 0.84/0.15 access device each cell put about 0.66 fF of junction on each WBL.
- Cause: R6's fix widened the device to cut its mismatch; width also adds drain junction.
- Fix: 0.42/0.30 has the same sigma(Vt) (24 mV against 26 mV) and the same gate area, with
  half the junction (0.34 fF a cell), and still beats the pull-up tenfold at fs, 1.14 V, 0 C.

## F5. The plan's port lists missed three lines
- The sense stages' GRBL precharge needs RDE across the 88 um strip (about 20 fF): driven
  from the RDE pin, it would break the 10 fF input rule. tobline_colsel gets an output RDES,
  a buffered RDE.
- The replica's LRBL precharge must stay off while the write holds its LD (a second review of
  the plan, case 1): tobline_colsel gets an output PCHBR = RWLS or RWLR or WWLR or DRNI.
- The LSBD slices' enable is active low, DRNB, driven across the strip by
  tobline_colsel (new output beside DRNI), so that each slice's enable is one NOR2 stage; the
  LSBD's port DRNI of the plan is DRNB here.

## F6. At ss_cold and sf_cold the write never happened
- Seen: half_select at ss_cold and sf_cold, nominal devices (`signoff sim signoff/tobline.toml
  half_select --corner ss_cold --samples 0`, 2026-12-22): WWL0 never opened and the 4
  selected cells of each write kept their data (flips = 8); the read of a just-written 0 failed
  in read_access at the same corners.
- Cause: the read-before-write chain (RWLS, RWLSI, RWL, LRBL, LD, LDR, DRNI) took 7.5 ns at
  ss_cold, and WWLSI then went through four L = 0.5 um delay stages (2.9 ns even at tt); WWLS
  falls at 10 ns and ends the write, so the window closed before WWL could open. The slow
  stages had been put in for the LSBD's drive time and for the row address to settle.
- Fix: no slow stages. WWLSI is WWLS and DRNI through a NAND2 and three minimum inverters; the
  decoder behind it already gives the LSBD a few hundred ps of drive before WWL opens. RWLSI
  is RWLS through four minimum inverters, three gate delays behind the row address. The DRNI
  driver is stronger and loads two NAND2 inputs a slice in place of four; LD's NAND has a
  stronger pull-up for the slow pMOS of sf. Then: no flip, every selected cell written, DRNI to
  WWL 2.8 ns at ss_cold, read access 4.3 ns at ss_cold (run of the same command after the fix).

## F7. Write energy over the limit, and the saving against write-back short of 35 %
- Seen: energy_vs_writeback at tt on the first cut (2026-12-22): Tobline 1386 fJ a write,
  the reference 1922 fJ, saving 27.9 %; write_energy 1.39 pJ against at most 1.0 pJ.
- Cause: the blocks both macros share were three times the plan's budget (the replica rows
  each drove a full wordline, slow delay stages burned crowbar current, the precharge and
  equalizer lines were heavy), which dilutes the saving (design review R4's failing case), and
  the LSBD's own gates cost as much as its bitlines.
- Attempts (doc/energy.md, attempts table, each with its run): quarter-size replica rows,
  no slow stages, minimum precharge and equalizer: 33.7 %; minimum LSBD pull-ups and
  pull-downs: 35.7 %, but against a reference whose drivers were still the LSBD's first
  sizes; the reference then sized as the LSBD (the fair comparison): 32.8 %; the slices'
  enables as one NOR2 stage from an active-low DRNB, in both drivers: 34.9 % and 1.15 pJ on
  the ledger; 34.75 % and 1.149 pJ over the full 128-write sequence (README, run B).
- Open: both rows stand in signoff/pending with their best figures. Next: the wordline
  driver, column select and local read (833 fJ against the plan's ~300), and the LSBD
  slices' enables, the largest of Tobline's own items.

## F8. The first whole sign-off run had three simulations killed for memory
- Seen: `bash .ci/run` on a clean clone, 2026-12-22: energy_vs_writeback, write_energy and two
  leakage runs ended with ngspice exit code -9; the kernel's out-of-memory killer had ended
  an ngspice of 4.2 GB.
- Cause: with the kit's continuous models ngspice takes about 2.6 GB for one macro and 5.3 GB
  for a deck with two (measured with ps on the checkerboard, power and energy_vs_writeback
  decks); signoff ran 8 at once on a 24 GB machine.
- Fix: `make test` gives signoff one worker per 5.5 GB of memory (4 here), no more than the
  cores. The energy decks' cell-count B source, first suspected, was split into one small
  source a cell anyway (it was not the cause: the memory stayed at 5.3 GB).

## F9. With a replica of the margin mismatch wants, the write missed the strobe window at ss_cold
- Seen: half_select at ss_cold, nominal devices, with the first cut of plan change C5 (a replica
  stack of six cell read devices in series on 1.2 times a real LRBL, about 3.5 times a real
  column's discharge): WWL0 never opened and the selected cells kept their data (an uncommitted
  copy of the half_select deck: the run cannot be repeated, so its figures are withdrawn (design
  review R24)).
- Cause: at ss_cold the read wordline's rise (C1's wire loads and C2's NOR2), the replica's
  discharge, its NAND and buffers and DRNI's way to WWL added up past WWLS's fall at t0 + 10 ns,
  which ended the write. The review of
  the plan changes (design review P1) showed that at ss_cold a real column whose read device is
  3 sigma slow takes twice its nominal time, so the margin wanted there is a ratio of 2.5 to
  3.5, and the plan's 8.5 ns strobe window cannot hold it.
- Fix (partial): RWLSI from a strong NOR2; the replica read stack gated by the replica read
  wordline itself (RWLRW, a new tobline_wldrv output, no buffer delay); WWLSI from NAND2 and
  one buffer; the replica's ratio cut to about 1.7 (four cell read devices in series on 0.85
  times a real LRBL), which opened WWL inside the window at ss_cold, nominal devices (on
  the same uncommitted copy; its figures are withdrawn).
- Then: a ratio of 1.7 was short of what mismatch wants at ss_cold (run C: ldr_margin and
  wwl_before_drni missed in 4 samples each). The write whose end the macro times itself, plan
  change C6 (reviewed, design review P6 to P13), gave both the window and the ratio: with the
  replica back at about three times a real discharge, the rows ldr_margin and
  wwl_before_drni hold in every one of 40 samples at every corner (run G).

## F10. The leakage bench measured the floating write bitlines settling, not leakage
- Seen: the first release's leakage bench read 0.18 nA a bit at tt, above ff_hot's 0.015 nA
  (design review R11), with an operating point that needed gmin stepping.
- Cause: each WBL pair, shorted into one floating node as when equalized, settles over
  milliseconds (near 0.03 V, not VDD/2); the bench averaged 20 to 50 ns of a transient after a
  forced operating point, so it measured the pairs and cells still moving.
- Fix: tools/gen_leakage.py. The array part starts from an operating point solved with gmin
  1e-15 (the settled state) and runs 1 s with steps up to 10 ms; settle_pct, the change between
  the windows 0.05-0.1 s and 0.5-1 s, is printed beside the leakage and held under 5 % by the
  project's row leakage_settled. The whole macro's idle current comes from the same deck in a
  second pass (alterparam and reset swap resistor switches between the array's ports and the
  periphery), so only one macro is in memory (2.63 GB peak). Then: 0.152 pA a bit at tt,
  9.72 pA at ff_hot, settle_pct at most 1.2e-3 % (fs_hot), state_errors 0 at every corner
  (`signoff sim signoff/tobline.toml leakage --corner C`, 2026-12-23). An unsettled start (the
  pairs at VDD/2) gives settle_pct 12.5 % at ss_cold, so the figure does see settling.
- Learned: an ngspice `.if` in a deck turns off the removal of unused models, and the kit's
  typical rescap files lack parameters that those models name: the deck died at 4.3 GB while
  parsing. The bench uses one circuit and alterparam instead.

## F11. A delay line of cell-sized inverters pushed the self-timed write into the next cycle
- Seen: the first cut of plan change C6 (DONE = WWLR and WWLR through four inverters of the
  cell's device sizes, nMOS 0.42/0.30 and pMOS 0.42/0.50) wrote at tt but at ss_cold, nominal
  devices, WWL0 opened late in the cycle and DONE came long after WWLR; WWL0 closed after the
  next cycle had begun and its write flipped cells the wrong way (an uncommitted copy of the
  half_select deck: the run cannot be repeated, so its figures are withdrawn (design review
  R24)).
- Cause: long-gate devices are slow at ss_cold beyond the cell's own flip, and the path back
  from DONE through W, WWLSI and the decoder to WWL0's fall already gave the cells their time
  at ss_cold: the delay line doubled a margin that was already there.
- Fix: no delay line. DONE is WWLR buffered; the decoder's closing edge was made about as fast
  as its opening edge (the strobe input's pMOS of the predecoder AND3 and the row NAND2, and
  of the replica row's NAND2, 0.84 um); DONEB closes WWLSI directly (a NAND3), one latch delay
  ahead of W; WWLR's slow-falling buffer went back to a minimum pMOS of 0.15 um. The rows
  write_done_margin (WWL0 falls after each selected cell is written) and write_end (DRNI
  falls by 19 ns into the cycle) hold in every sample at every corner (run G).
- Tried and not taken: DONEB from the far-end buffer's first stage (WWLRB, two inverter
  delays sooner), to shorten the wordline pulse at ss_cold, where the half-selected cells' dip
  reached 58 % of VDDA in 12 mismatch samples with the drawn cells. It lifted the worst dip to
  77.7 % at ss_cold, but the extra load slowed WWLR's fall (write_end_ns up to 18.93 ns
  against 19), and the wordline closed before the last selected cell had split by half VDDA
  in some samples at ss_cold and sf_cold (write_done_ns down to -1.92 and -0.15 ns; no cell
  flipped) (`signoff sim signoff/tobline.toml half_select --corner tt,ss_cold,ff_hot,sf_cold,
  fs_hot --samples 12`, run d1_hs, 2026-12-23).
- Also seen in the same work: the first netlist of the W latch named its complement WN, a node
  that tobline_colsel already had (WWLSI's NAND output); W never set and WWL never opened.
  The latch's complement is WQB.

## F12. The self-timed write's loop has an operating point at mid-rail
- Seen: at ss_cold, sample 1, the half-select deck's operating point put W, WWLSI and DONE near
  mid-rail; the transient kept them there, no wordline opened cleanly and cells were wrong (an
  uncommitted copy of the half_select deck: the run cannot be repeated, so its figures are
  withdrawn (design review R24)). At tt the same deck's operating point had W at 0.
- Cause: W's reset (DONE) depends on W itself through the read, the replica, DRNI, WWLSI, the
  decoder and the replica write row: a loop of negative feedback around the latch. Solved all
  at once, it has a mid-rail equilibrium beside the latch's two stable states, and with no
  noise the transient never leaves it. In silicon, any departure from that point grows (the
  latch regenerates, and from W high the loop ends in DONE, which clears W), so the macro
  settles at W low within one self-timed write after power-up.
- Fix: every bench sets the power-up state of the two latches (W and A low) with `.ic`, as it
  sets the cells and the pins; the datasheet states that the first access follows power-up by
  one cycle.
- Then (third release): that `.ic` hid the state from every bench, and the review of the second
  release found it stuck at ss_cold from a plain operating point (design review R21, F20). The
  bench `.ic` stays in the one-write and energy benches, whose operating point it speeds; the
  power-up itself is now defined by the clear (F20), and the benches powerup and the
  sequencer-driven checkerboard and inverse start without it.

## F13. The first drawing of the LSBD slice shorted G1 to G0
- Seen: `signoff run signoff/tobline_lsbd.toml --only drc,lvs` (2026-12-23): "nfet_01v8: 18 in
  the layout, 19 in the schematic", one layout net holding the gates and drains of both g1 and
  g0.
- Cause: in layout/tobline_core.py the two NORs' pMOS were one diffusion segment (rows 31-43),
  so G1's and G0's drains sat on one unbroken strip with no gate between them.
- Fix: two segments with a break row between the NORs; the two DRNB gates are joined by poly
  through the break, where one contact meets the DRNB line. LVS then matched.

## F14. The first drawn LSBD slice missed its drive window at ss_cold
- Seen: row drive_time of signoff/tobline_lsbd.toml, `signoff sim signoff/tobline_lsbd.toml
  lsbd_drive --corner ss_cold` (2026-12-23): DRNB's fall to the written pair's low side at
  10 % of VDD takes 2.83 ns
  at ss_cold with the extracted slice and 16 extracted cells on each line, against the 2.3 ns
  that DRNI leaves before WWL opens (F9). The schematic slice and cells, without wires, take
  0.89 ns (`signoff sim signoff/tobline_lsbd.toml lsbd_drive --corner ss_cold --schematic`).
- Cause: wire. G0 rises in 1.01 ns to half VDD, against 0.37 ns without wires: G0 and G1 run
  the slice's whole 25 um (5.2 and 5.6 fF of extracted wire, each driven by two 0.63 um pMOS in
  series), since the pull-ups to VDD-Vtn sit in the nwell-free top of the slice and the
  pull-downs in its bottom. Each write bitline carries about 25 fF: 16 cells of 0.95 fF and
  6 fF of met2 through the slice.
- Attempts, each measured the same way at ss_cold: WBL and WBLB 0.44 um apart in place of
  0.21 um, with symmetric neighbours (2.83 to 2.77 ns; WBL-WBLB coupling 0.32 to 0.22 fF a
  cell); G1 moved to the outer met2 track, away from WBLB (it had 2.4 fF to WBLB), and G0's
  met3 at its minimum width (2.77 to 2.68 ns; `signoff run signoff/tobline_lsbd.toml -j 2`
  prints 2.68 ns).
- Fix: the slice reordered: the nMOS pull-ups, equalizer and pull-downs in one strip at its
  nwell-free top, the NORs right below and the NAND pair below them, so that G0 and G1 run a
  third of the slice (3.2 and 4.0 fF of wire). Then 2.20 ns at ss_cold, 1.03 ns at tt
  (`signoff run signoff/tobline_lsbd.toml -j 2`, 2026-12-23), inside the 2.3 ns window by
  0.1 ns; the slice grew from 25.4 to 26.0 um. G0 and G1 swing in all 16 slices on every
  write, so the shorter wires also save about 40 fJ a write (1.8 fF less a slice, at 1.2 V).

## F15. The core failed KLayout's DRC though its cells passed alone
- Seen: `signoff run signoff/tobline_core.toml --only drc,lvs` (2026-12-23): npc.2 (224) and
  nsdm.1 (32); Magic found nothing.
- Cause: where two mirrored rows meet, their WWL contacts' npc stood 0.21 um apart (0.27 um
  wanted, or merged); the slice's nsdm stopped 0.04 um short of the cells' nsdm at the edges.
- Fix: the WWL contacts' npc reaches the cell's edge, so the rows' npc merge; the slice's nsdm
  spans the slice's whole height.

## F16. The drawn cells grew a write's energy by 50 %, against the 16 % the plan allowed
- Seen: `signoff sim signoff/tobline.toml write_energy --corner tt` on commit af2b149
  (2026-12-23): e_tobline_fj 1,502.6 with the drawn bitcell and LSBD slice simulated
  extracted, 1,002.5 with `--schematic` (no wire loads), a growth of 49.9 % (design review R16
  allowed 16 %).
- Cause (the slice's part): the slice was 26.0 um tall, one device column of P and one of N,
  so its signal nets ran most of that height: 37.35 fF of extracted wire on the fifteen nets
  that are not supplies, 33.12 fF of it on nets that swing in all 16 slices on every write;
  each write bitline carried 5.6 to 5.8 fF through it (met2 beside the slice's local tracks).
- Fix: the slice redrawn as strips across the column (doc/layout.md): 13.56 um tall, every
  bitline contact stacked under its line, the two NORs between the NANDs and the AOI22, SEL's
  inverter beside the AOI22. Extracted wire 22.30 fF (18.82 fF on the nets that swing on every
  write), WBL 2.54 and WBLB 2.60 fF; drive_time 1.85 ns at ss_cold (was 2.20). The same
  command on the redrawn slice prints e_tobline_fj 1,385.3 (g 38.2 %); a first redraw, 13.0 um
  with SEL and SELB running the slice's height, printed 1,421.6. half_select at ss_cold
  (`--samples 0`) prints flips 0. Not fixed: g is still above 16 %, and the slice's wire above
  the 18.7 fF aimed at; no run separates what remains between the cells' own wire and the
  slice's.

## F17. The power-up case first looked like a deadlock of the self-timed write
- Seen: the review case of design review P8 (benches/review_cases.sp: W set high by `.ic`,
  the pins idle) at ss_cold and sf_cold, 2026-12-23: W, DRNI and WWL0 high to the end of the
  102 ns run, DONEB and WWLR near mid-rail, and the later writes of the deck wrong (on an
  uncommitted copy of benches/review_cases.sp; its figures are withdrawn, design review R24).
- Cause: as in F12, the operating point under the `.ic` is the loop's own DC state with its
  nodes at mid-rail, and a noiseless transient holds an exact DC state whether it is stable
  or not. Four circuit changes were tried while the deck had no disturbance, and each only
  moved where the operating point sat: W's reset input skewed; a direct reset of W by DONE;
  that reset stronger with a high-trip DONE inverter; DONEB from a Schmitt inverter. None is
  kept: none was shown to change the circuit's behaviour rather than the solver's starting
  point.
- Fix (the bench): a 0.2 fC kick into DONEB at 0.5 ns (about 40 mV) stands for the noise that
  decides in silicon. With it, the unchanged circuit leaves the mid-rail state at every
  corner: W falls 0.7 to 32.2 ns after the start, the longest at ss_cold (run G,
  review_cases.pu_recover_ns); the state is unstable, slowly at ss_cold. The
  macro therefore needs two idle cycles after power-up, not one as F12 said: the review case
  gives two, and the project row review_powerup judges that it is idle by their end. The
  datasheet (third release) states the rule.
- Then (third release): the rule of two idle cycles rested on that kick, that is on noise
  (design review R21). It is replaced by the clear (F20): the datasheet's power-up rule is the
  clear held for one cycle and one idle cycle after its release. review_powerup stays as the
  case of a start with W high and no clear.

## F18. The wordline's poly resistance ate the WWL-to-DRNI interval at ff_hot
- Seen: with the write wordline's poly resistance in the levels (design review P5: two 0.30 um
  poly lines, 252 ohm a cell, 4.0 kohm across the row, at the kit's sw_rp1), the far-end cell's
  WWL reached 0.1 VDD only a few tens of picoseconds before DRNI fell at the hot corners
  (half_select, nominal, on an uncommitted copy of the half_select deck: the run cannot be
  repeated, so its figures are withdrawn (design review R24)).
- Cause: the replica write row, whose end (WWLR) holds DRNI, had a quarter of the row's
  capacitance lumped at its driver, so it followed the row's near end, not its far end.
- Fix: the replica row's load is four poly sections with the resistance that gives a quarter
  of the load the row's Elmore delay (71 squares a section, tobline_wldrv). Over 40 samples
  in run G the worst is
  0.026 ns (fs_hot sample 22), row wwl_before_drni met at every corner. The interval is thin
  at the hot corners; the cells' access devices are off well above 0.1 VDD.

## F19. With the wordline's poly in the full array, the pattern decks missed writes
- Seen: run F (`bash .ci/run` on a clean clone of commit 6468b86, 2026-12-23):
  function_inverse 5 bits wrong at tt and 8 at fs_hot, function_checkerboard 4 at ss_cold,
  whole words each. A rerun of the first 290 ns of inverse at tt with the cells saved showed
  the write of word 9 (row 2) leaving columns 5, 9 and 13 unwritten; the same deck with a
  largest step of 0.05 ns in place of 1 ns wrote all four cells.
- Cause: the numerics, not the circuit. The array's wordline resistance (F18) is 16 sections
  of 252 ohm and 2.9 fF, 0.7 ps each; under the pattern decks' 1 ns largest step and reltol
  3e-3, ngspice's integration of those sections let the far cells' writes go wrong.
- Fix: the resistance stays in the cut (tobline_cut), where half_select, read_access and
  review_cases judge the write's timing at a largest step of 0.1 ns; the full array, which
  the pattern, energy, power and leakage decks use, has each row as one node again, as in
  run E. The half-step runs of the third release (doc/run-times.md, design review R23) show
  each deck form, half_select on the cut among them, giving the same figures at half its
  step.

## F20. From a plain operating point the self-timed write sat stuck with a wordline open
- Seen (design review R21): a random march at the pins, started from ngspice's operating point
  with no `.ic` on the write latches, as a chip powers up. At ss_cold W sat at 0.98 V, WWLSI and
  WWLR near mid-rail, DRNI high and WWL0 open through both idle cycles and both first writes.
  The benches set W and A by `.ic` (F12) and review_powerup starts from W high with a kick
  (F17), so neither showed it.
- Cause: the loop of F12 and F17 has a DC state with a wordline part-open; nothing in the
  macro forces it out, and the pins' idle levels do not reach the latches.
- Fix: a clear input CLR (tobline_colsel): CLRB cuts both pull-down paths of W's and A's
  complements and pulls them up, so W and A are low whatever else, and a NAND2 in place of
  CLE's inverter holds CLEI low while CLR is high, since a clear that lands between DRNI's
  rise and WWLR's would otherwise equalize under the still-open row (design review R30). The
  sequencer drives CLR from its reset. The bench powerup (tools/gen_powerup.py) starts the
  whole macro from its operating point with no `.ic` on any latch or cell, with the clear high
  for one cycle, writes and reads words in both halves, and cuts a write with a second clear
  that the bench lands between DRNI's rise and WWLR's at each corner; project row
  powerup_clear, 0 errors at every corner. The same deck with CLR tied low at ss_cold shows the
  failure it guards against (doc/run-times.md, run pu_noclr).


## F21. Driven by the sequencer's gates, the pattern bench lost two writes at tt
- Seen: checkerboard at tt with the pins driven by the sequencer's routed netlist
  (spice/top/tobline_seq_gates.spice) in place of the timed sources, the deck otherwise as
  before (reltol 3e-3, largest step 1 ns): 28 bits wrong, seven whole words (run cbseq_tt,
  commit 63232b2). The waveforms of a shorter deck of the first writes (not committed) showed
  the first write after reset with no strobe at all, and a write at a row change setting A in
  place of W; at the default reltol (1e-3) that deck wrote every word.
- Cause: the numerics, not the circuit. The sequencer's strobe flip-flops take their D from
  command flip-flops of the same edge less than a nanosecond before their delayed clock; at
  reltol 3e-3 and a 1 ns largest step ngspice integrated through that window loosely enough to
  miss it.
- Fix: the pattern decks run at the default reltol (tools/gen_benches.py). Their half-step form
  (benches/step/checkerboard_half.sp) was run at tt and ss_cold against them (doc/run-times.md,
  run stepsyn): at ss_cold the count still moved with the step (F23), so their step is 0.5 ns.

## F22. As routed, the sequencer read too late at ss_cold
- Seen: checkerboard at ss_cold (1.14 V, 0 C) driven by the sequencer's routed netlist: 132 of
  264 bits wrong, 128 of them 1s read as 0 (run cbseq5, commit 63232b2; the same deck at half
  its step gave the same count, run stepseq). At tt the routed block's strobes rise about 3.1 ns
  after the clock edge, at ss_cold about 8.4 ns (the sequencer alone on the kit's cell SPICE).
- Cause: the stock flow's clock trees. Two buffer stages stand before the decoder-settle chain,
  three after it, and another tree on the strobes' clear pulse, each about 1 ns at 1.14 V, 0 C;
  the strobes then rise so late that the macro's 5.2 ns read ends after the falling edge at
  which Q is loaded. The flow times the block only at its Liberty corners, the slowest of which
  is 1.28 V at -40 C, and takes the read data's arrival as a constraint, so it cannot see this.
- Fix (partial): the pattern benches run the synthesised netlist, as the specification's review
  names (design review R3): ideal clock nets, the strobes at the chain's delay after the edge.
  The routed netlist keeps a bench of its own, checkerboard_routed (no row reads it), and the
  failure stays on signoff/pending (sequencer_routed). Not fixed: a clock distribution for a
  block this small built by hand, or strobe flip-flops clocked by CLK itself with the macro's
  own decoder-settle margin, either to be shown on checkerboard_routed at every corner.
- After plan change C8 (F23), the routed netlist of commit 2d76e50 on checkerboard_routed: 0
  bits wrong at ss_cold, tt, ff_hot and fs_hot, 24 at sf_cold, all words of the pattern, none of
  the named address words (runs probe and routed4). Not analysed yet: the bench saves only Q. It
  stays open (signoff/pending, sequencer_routed).

## F23. Driven by the synthesised sequencer, the pattern benches read near the edge at ss_cold
- Seen: checkerboard and inverse driven by the sequencer's synthesised netlist from its reset,
  at the default reltol. At a 1 ns largest step (run I): checkerboard 86 bits wrong at ss_cold,
  8 at sf_cold, 4 at ff_hot, 0 at tt and fs_hot; inverse 76, 10, 4, 0 and 0. Checkerboard at
  ss_cold at 0.5 ns: 4 bits (run stepsyn, commit 3ec7e9c's deck at half its step; run pat05,
  commit 9b79525: word 59, a word of 1s read as 0); at 0.25 ns: 0 (run step025).
- Cause: the read's setup at Q's flip-flops. The bench checkerboard_probe, the same deck cut
  after that read and printing its timing, run with commit 9b79525's gate netlist and input
  timing (the command 5 ns before the edge; run probe_old: in a copy of commit 2d76e50, `git
  show 9b79525:spice/top/tobline_seq_gates.spice` in place of the netlist, T_SETUP set to 5e-9
  in tools/seqstim.py, `python3 tools/gen_benches.py`, then `signoff sim signoff/tobline.toml
  checkerboard_probe --corner ss_cold`): RWLS rose 5.31 ns after the edge, behind the two delay
  cells of the decoder-settle chain (2.9 ns there on the kit's cell SPICE) and the strobe
  flip-flop's clock-to-Q; DOUT rose 10.99 ns after the edge and Q's clock fell at 10.74 ns, a
  margin of -0.25 ns; Q0 read 0.55 V at the bench's sample 8 ns after the falling edge,
  metastable. Every read of a 1 at ss_cold came about as close to that edge, so the
  integration's error decided which bits were lost. The words wrong at sf_cold and ff_hot at 1
  ns were gone at 0.5 ns: they were the step's.
- Attempts: the routed netlist (F22, 132 bits at ss_cold); the synthesised netlist at reltol
  3e-3 (F21, numerics); at the default reltol at a 1 ns step and at a 0.5 ns step (above); the
  strobe flip-flops clocked after the first delay cell with the command flip-flops kept (a
  scratch netlist, not committed): that read came right, but other cycles took the previous
  cycle's command, since a flip-flop's clock-to-Q there outlasts one delay cell.
- Fix: plan change C8. The command waits in latches transparent while CLK is low, and the strobe
  flip-flops load them one delay cell after the edge, with no clock-to-Q to outlast
  (rtl/tobline_seq.sv; reviewed before it was built, doc/design_review.rst S1 to S9). The
  pattern benches at every corner: 0 bits wrong (run J); at half the step at ss_cold and tt: 0
  bits at both steps (run stepc8); the same read at ss_cold: RWLS 3.63 ns after the edge, DOUT
  1.80 ns ahead of Q's clock (bench checkerboard_probe, run probe, commit 2d76e50). The same
  patterns from the timed pin sources of tools/stim.py (benches checkerboard_timed and
  inverse_timed, no row) show the macro alone writing and reading every bit at tt and ss_cold
  (doc/run-times.md, runs step_tt and step_ss).

## F24. half_select read a stale LDR at ss_cold and reported -5.15 ns
- Seen: run I, row ldr_margin, ss_cold sample 26: -5.15 ns, the only sample of 200 below 0;
  the write itself was right (flips 0, ld_before_wwl 6.8 ns in that sample).
- Cause: the bench, not the circuit. In that slow sample LDR, and some columns' LD, were still
  falling from the first write's precharge when the second write's window opened (1.4 ns into
  its cycle), and a crossing already past reads as the window's start; LDR's real rise came
  5 ns later, after the real LDs.
- Fix: in the second write each rise is looked for only after the node has fallen
  (tools/gen_rw.py). The same 40 samples at ss_cold then give ldr_margin 0.261 ns at worst (run
  hs_fix, commit 9b79525); the other corners' nodes fall long before the window opens, so their
  figures do not move. Beside it, the run shows dip_3sigma at 58.1 % at ss_cold (limit 60),
  which signoff/pending holds. On the circuit before the clear the same 40 samples gave 65.98 %
  (run hs_g, `signoff sim signoff/tobline.toml half_select --corner ss_cold --samples 40` on
  commit dae83a3). The clear's new devices in tobline_colsel change the draw: per sample the
  decoder's figures are equal in both runs while the dip moves either way by up to 22 points, so
  the two runs are two draws of one spread (sigma about 8 points), whose mean - 3 sigma from 40
  samples lies near the 60 % limit.

## F25. A half-selected high node dipped into a write bitline still near ground at ss_cold
- Seen: row dip_3sigma, the lowest high node of a half-selected cell, mean - 3 sigma of 40
  samples at ss_cold: 58.10 % of VDDA against at least 60 % (run I; run dip0, `signoff sim
  signoff/tobline.toml half_select --corner ss_cold --samples 40` on commit 9b79525); the worst
  sample 60.5 %, no cell flipped.
- Cause, from that worst sample's waveforms (sample 33 rerun with the bit lines and the slice's
  nodes saved; the rerun is not committed, so its levels are described, not quoted): the
  half-selected column's high-side line started the write near ground, where a column's lines
  float after an idle stretch; DRNB's fall and then the slice's G node took most of the
  interval from DRNI to WWL0 (2.49 ns in that sample, half_select.drn_to_wwl_ns, run dip0), and
  the nMOS pull-up, a source follower that stops at VDD - Vtn, had lifted the line only a little
  when WWL0 opened. The cell's own access device then pulled its high node into the line, which
  the cell itself went on charging, down to 60.5 % of VDDA. The other columns of that sample
  stayed far higher: the tail is one cell's mismatch meeting a line that is still low.
- Fix: DRNI reaches WWLSI's NAND3 through two minimum inverters (tobline_colsel), so that the
  row opens some 0.3 ns later at ss_cold while it closes as before; the pull-ups have that much
  longer before the cells see their lines. The mismatch samples draw per device in netlist
  order, so any device added to tobline_colsel redraws the whole spread (F24); the change was
  therefore measured against a control with the same two inverters present but unconnected
  (tests/variants/wwl_delay_unconnected.patch, run dipctl, `signoff sim signoff/tobline.toml
  half_select --corner ss_cold,sf_cold --samples 40` on a copy of commit 2d76e50 with the patch
  applied; the product's figures from run J): at ss_cold dip_3sigma 72.8 % with the delay
  against 69.1 % without, write_end 18.92 against 18.65 ns (its limit 19 ns) and
  write_done_margin 0.90 against 0.87 ns; at sf_cold 73.2 against 68.4 %, write_done_margin
  0.091 ns in both (the thinnest sample is the draw's, not the delay's). The delay costs the
  write's end about 0.27 ns at ss_cold, which leaves that row 0.08 ns at its worst sample.
- Attempts: the two inverters (this note); four inverters, which also met the row, on a draw of
  their own and with a longer write (not committed, its figures withdrawn; not adopted). Not
  tried: a wider nMOS pull-up or a faster G stage, both in the drawn slice that the fourth
  release redraws (issue of the fourth release).
- What stays true: at 40 samples the row's figure moves by about ten points from one draw to
  the next (58.1 and 69.1 % for the same circuit, F24), so it judges the design only roughly;
  the every-sample rows half_select (no flip) and interlock_dip hold beside it.
