# Tobline

Tobline is a 256-bit 8T SRAM line-buffer macro in SKY130 (sky130A, nfet_01v8/pfet_01v8) for the
pixel path of a CMOS image sensor: 16 rows x 16 columns, 4-bit words behind a 4:1 column
select, 50 MHz, one 1.2 V supply (1.14 to 1.32 V, 0 to 70 C). Its main figure is write energy.
In place of the usual write-back assist, which drives every write bitline of the row full-swing,
it floats the write bitlines, equalizes them without precharge, and lets a low-swing bitline
driver (LSBD) with nMOS pull-ups restore the half-selected columns to VDD - Vtn; read enable
stays low during writes (after "A 40-nm 0.5-V 12.9-pJ/Access 8T SRAM Using Low-Power Disturb
Mitigation Technique", Kobe University).

It is delivered as hand-written SPICE of its seven leaf blocks, the drawn core (bitcell array
and LSBD row, klayout.db script, DRC and LVS clean), a timed SystemVerilog model for chip
simulation (rtl/tobline_model.sv), the access sequencer that runs it (rtl/tobline_seq.sv,
synthesised and routed to sky130_fd_sc_hd) and the datasheet, doc/datasheet.md.

The first release put the whole macro on transistors; the second moved the write's end into the
macro (a self-timed write), drew the bitcell, the LSBD slice and the 16 x 16 core, and runs every
bench on them extracted. The third release adds a clear pin, CLR, which defines power-up (the
second release's review found the self-timed write stuck with a wordline open when the macro
starts from its operating point, design review R21) and stops the equalize under an open row
when a clear lands mid-write (R30); the sequencer, which drives CLR from its reset and drives the
pattern benches from its synthesised gates; the timed model, whose read access is checked
against the extracted critical path at every corner; rows at 3 sigma on the write's hazards
(R22); a half-step run of every deck form (R23); and documents that cite committed runs only
(R24). Write energy still misses both of its rows; the fourth release takes it up (R20).

## Block diagram

```
 RA[3:0] WWLS RWLS         CA[1:0] DIN[3:0] CLE DRN RDE
      |                           |
 +----v-----+  +------------------v------------------------------+
 | wldrv    |  | rows 0-7: 8 x 16 tobline_bitcell                |
 | 4:16     |==| WBL/WBLB pass through; LRBLT ends in the strip  |
 | NAND-INV |  +-------------------------------------------------+
 | WWL[16]  |  | colsel + replicas | per column: lread + lsbd    |
 | RWL[16]  |  |                   | per group: GRBL -> sense    |
 |          |==+-------------------------------------------------+
 |          |  | rows 8-15: 8 x 16 tobline_bitcell; LRBLB ends up|
 +----------+  +-------------------------------------------------+
```

Pins: `tobline_macro RA0..RA3 CA0 CA1 DIN0..DIN3 CLE DRN RDE WWLS RWLS CLR DOUT0..DOUT3 VDD
VDDA VSS` (VDDA feeds the bitcells alone). Inside, the write orders itself: DRN and WWLS set the
write latch W; LD valid (replica LDR), LSBD drives, WWL opens and the read wordline closes; the
replica write row's far end (DONE) closes WWL and clears W; the LSBD stops (replica WWLR), then
equalize and precharge. CLR high holds W and A low, every write wordline closed and the
equalize off. RA, CA and DIN are held for the whole cycle, DRN and WWLS come straight from
flip-flops, and power-up is the clear held for a cycle (doc/datasheet.md, sections 4 and 5).

```
 CLK RST_N CEN WEN A[5:0] D[3:0]          Q[3:0]
   |                                        ^
 +-v----------------------------------------+--+
 | tobline_seq: command and strobe flip-flops,  |
 | decoder-settle delay, reset -> CLR, Q latch  |
 +-+-------------------------------------------^+
   | RA CA DIN CLE DRN RDE WWLS RWLS CLR       | DOUT
 +-v-------------------------------------------+-+
 | tobline_macro (above)                          |
 +------------------------------------------------+
```

## Results

Run G is `bash .ci/run` on a clean clone of commit 8454f69, 2026-12-23, 8 workers: the bitcell
and the LSBD slice drawn and simulated extracted (capacitance), the write wordline's poly
resistance in the cut, the other blocks schematics with estimated wire loads. It ended with exit
0 in 1,948 s: SIGNOFF OPEN for tobline (every failure is on `signoff/pending`; both planted
circuit faults caught), SIGNOFF PASS for tobline_bitcell, tobline_lsbd and tobline_core (the
planted layout fault caught). signoff's table says "met on the schematic" where a row's bench
also holds undrawn blocks.

| Row | Limit | Figure (run G) | Where | Status |
|---|---|---|---|---|
| function_checkerboard, function_inverse | 0 bits | 0 errors | all five corners | met |
| write_energy | at most 1.0 pJ | 1.368 pJ a write, drawn cells extracted (1,339.8 fJ VDD, 28.3 fJ VDDA) | tt | **not met** (signoff/pending) |
| energy_vs_writeback | at least 35 % | 22.35 % (reference 1,762.0 fJ; its driver not drawn); 30.0 % with both drivers as schematics (`signoff sim signoff/tobline.toml energy_vs_writeback --corner tt --schematic`, run ewb_sch, before this release's last change) | tt | **not met** (signoff/pending) |
| half_select | 0 cells | 0 flips | 5 corners x 40 samples | met |
| write_margin | mean - 3 sigma at least 100 mV | 251.6 mV (fs, 1.14 V, 0 C) | 40 samples a corner | met |
| read_access | at most 10 ns | 5.21 ns (ss_cold); 1.44 ns and up elsewhere; on the cut | all five corners | met |
| leakage | at most 1.0 nA | 0.0097 nA (ff_hot) | all five corners | met |
| power | at most 100 uW | 52.1 uW | tt | met |
| model_read_access, sequencer_* | | not built (third release) | | signoff/pending |
| half_select_rwl_early (project) | 0 cells | 0 flips | 5 corners x 40 samples | met |
| interlock_dip (project) | at least 75 % of VDDA | 92.43 % (ss_cold) | all five corners, nominal | met |
| leakage_settled (project) | at most 5 % | 0.165 % (ss_cold) | all five corners | met |
| ldr_margin (project, R12) | more than 0 ns | 0.176 ns worst (ff_hot) | 5 corners x 40 samples | met |
| wwl_before_drni (project, R12, P5) | more than 0 ns | 0.026 ns worst (fs_hot): the far-end WWL at 0.1 VDD | 5 corners x 40 samples | met, thin (doc/failures.md, F18, F19) |
| write_done_margin (project, C6) | more than 0 ns | 0.153 ns worst (ss_cold), at each cell's own WWL | 5 corners x 40 samples | met |
| write_end (project, C6) | at most 19 ns | 18.48 ns worst (ss_cold) | 5 corners x 40 samples | met |
| wordline_pulses (project, C6) | 0 | 0 | 5 corners x 40 samples | met |
| ld_level (project, P3) | at least 75 % | 99.89 % worst (ff_hot) | 5 corners x 40 samples | met |
| review_rwls_early (project, P2) | 0 cells | 0 flips (RWLS 3 ns early; RWLS before LDR) | all five corners, nominal | met |
| review_powerup (project, P8) | 0 | 0: idle within two cycles from W high (W falls 0.7 to 32.2 ns after the start) | all five corners, nominal | met |
| tobline_bitcell, tobline_lsbd, tobline_core (analog configurations) | DRC, LVS, own rows | SIGNOFF PASS each; cut capacitance within 1.1 % | | met |

Also measured, not judged (benches/review_cases.sp, run G): a 300 ps pulse on DRN and WWLS in a
read writes the word at tt, ff_hot and fs_hot (the sequencer's flip-flops are to rule it out;
signoff/pending, p7_glitch); RA0, CA and DIN moving 10 ns into a write left every cell right at
every corner. At ss_cold the lowest high node of a half-selected cell fell to 58 % of VDDA in
12 mismatch samples with the drawn cells (`signoff sim signoff/tobline.toml half_select
--corner ss_cold --samples 12`, run pre_e_hs, 2026-12-23, before the wordline's resistance; the
plan's budget is 75 %; no cell flipped), a cost of the longer self-timed wordline pulse there
(doc/failures.md, F11). The three crossings of the supply and temperature ranges pass with the
circuits of run D (doc/crossings.md). Energy by block and by net: doc/energy.md,
doc/energy-nets.md.

Run times of run G (`python3 tools/run_times.py` on its build folder: each run's wall time,
one ngspice thread a run, 8 workers side by side; doc/run-times.md gives the earlier runs):

| Bench | Runs | Shortest | Median | Longest | Core-minutes |
|---|---|---|---|---|---|
| checkerboard | 5 | 749 s | 773 s | 858 s | 66.4 |
| inverse | 5 | 700 s | 760 s | 868 s | 64.2 |
| half_select | 200 | 11 s | 17 s | 25 s | 58.2 |
| energy_vs_writeback | 1 | 546 s | 546 s | 546 s | 9.1 |
| leakage | 5 | 52 s | 61 s | 129 s | 6.5 |
| write_energy | 1 | 264 s | 264 s | 264 s | 4.4 |
| power | 1 | 246 s | 246 s | 246 s | 4.1 |
| review_cases | 5 | 44 s | 47 s | 58 s | 4.0 |
| write_margin | 200 | 1 s | 1 s | 1 s | 2.7 |
| read_access | 5 | 23 s | 31 s | 32 s | 2.4 |
| read_access, planted fault slow_rwl_driver | 5 | 25 s | 28 s | 31 s | 2.4 |
| interlock, planted fault no_clei_interlock | 5 | 14 s | 16 s | 18 s | 1.3 |
| interlock | 5 | 12 s | 15 s | 18 s | 1.3 |
| **sum** | 443 | | | | **226.9** |

Met: 40 minutes on this machine (32.5 for the whole `.ci/run`); one macro in memory in every
deck (2.63 GB, the cut 1.21 GB), so `make test` runs 8 workers; a write-margin sample under 3
s. Not met: 180 core-minutes (226.9), a pattern run within 7 minutes (11.7 to 14.5) and a
half-select sample within 15 s under the sign-off's load (median 17 s). A pattern run is
50,000 Newton iterations, a third dearer each on the extracted cells than on the schematic;
the attempts and the analysis are in doc/run-times.md and signoff/pending (run_budget). Run H,
the same `bash .ci/run` on a clean clone of commit 0e11afe (docs and the open list after run
G), ended the same way (exit 0, SIGNOFF OPEN, the three drawn blocks SIGNOFF PASS) in 2,181 s,
36.3 minutes, with 252.2 core-minutes of simulation: the times vary by a tenth between runs.

## Set-up and use

The project needs `signoff`, the sign-off command installed on the design machines, and
ngspice, Icarus Verilog (iverilog, vvp), Yosys, OpenROAD with the OpenROAD flow scripts in
`FLOW_HOME`, python3, make and the sky130A kit under `PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the open
list, `signoff/pending`, which `make test` prints.

    make          # the benches at typical (tt) and the table of results
    make test     # the whole sign-off (signoff run), the project's own checks, the open list

`.ci/run` installs what it uses and calls `make test`. A missing `PDK_ROOT`, or a kit other
than sky130A (`make PDK=nokit`), stops with a clear error. `make plots` redraws the datasheet's
curves from a sign-off's values.

## Layout of the project

- `spice/`: one leaf block a file, sizes with their reasons beside the devices:
  tobline_bitcell, tobline_wldrv, tobline_colsel (the clear is here), tobline_lsbd,
  tobline_lread, tobline_lreplica, tobline_sense. `spice/top/`: the levels above (array, cut,
  macro), generated by `tools/gen_levels.py`, and the sequencer's gate netlists, generated by
  `tools/gen_seq_spice.py` from the flow's netlists; all included by the decks.
- `rtl/`: `tobline_seq.sv`, the access sequencer (synthesisable); `tobline_model.sv`, the timed
  model for chip simulation, with `tobline_model_corners.svh` (its parameters a corner, from
  `tools/gen_model_params.py`).
- `flow/`: the sequencer's flow configuration and constraints; `tools/seq_flow.py` runs Yosys and
  the stock OpenROAD flow and prints the sign-off figures (bench sequencer_flow).
- `tests/seq/`, `tests/cases/`: the sequencer's self-checking bench and its vectors
  (`tools/seq_tb.py`, bench sequencer_tb); `tests/model/`: the model's read bench, run by
  `tools/model_read_access.py` (bench model_read_access).
- `benches/`: plain ngspice decks, generated by `tools/gen_*.py` from the pin timing in
  `tools/stim.py` or, for the pattern benches, from the sequencer's commands
  (`tools/seqstim.py`); `benches/ref/`: the write-back and static references (bench parts, not
  product); `benches/step/`: each deck form at half its step (`tools/half_step.py`);
  `benches/powerup.sp`: power-up through the clear (`tools/gen_powerup.py`).
- `tools/run_times.py`: the run-time table of a sign-off, from its run folders.
- `signoff/tobline.toml`: the configuration (includes the locked `signoff/tobline.limits.toml`);
  `signoff/pending`: what is not met or not built yet.
- `doc/`: the datasheet (`datasheet.md`, with its plots from `doc/plots.py`), the review table
  (`design_review.rst`), design failures (`failures.md`), the energy ledgers by block and by net
  (`energy.md`, `energy-nets.md`), the plan's changes (`plan-changes.md`), the crossings
  (`crossings.md`), run times and step independence (`run-times.md`) and bench notes
  (`benches-rw.md`).
- `layout/tobline_core.py`: the drawn core (klayout.db; `make gds` writes build/gds/), with
  its configurations `signoff/tobline_bitcell.toml`, `signoff/tobline_lsbd.toml`,
  `signoff/tobline_core.toml`; `doc/layout.md`, `doc/tobline_core.png` and `doc/tobline_lsbd.png`.
- `tests/faults/`: planted faults (patches applied by the sign-off to a copy): the CLEI
  interlock removed (R1), a slow read-wordline driver (R18, aimed at read_access and at the
  model's own read access), the bitcell's Q gate contact left out of the drawing, and the
  sequencer's WWLS raised in reads.
