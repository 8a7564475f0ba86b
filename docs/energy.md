# Tobline energy ledger

Measured write energy of the Tobline macro and of the write-back reference under the same load
(architecture, Budgets and Write-back reference; design review R4, R5), at tt, 1.2 V, 27 C, on
the schematic (transistors, wire-load capacitors of `tools/gen_levels.py`). Every figure names
the run that made it. The decks are written by `tools/gen_energy.py`.

**Netlist of these figures.** All runs below were made on the leaves as they stood between
commit d8df4fe and the working tree of 21:50 (colsel with its slow delay stages, LSBD with
DRNI on six gates a slice, full-size replica rows). Commits a54c595 and c6ad88e (22:12 and
22:17) changed tobline_colsel, tobline_lsbd, tobline_lread, tobline_lreplica and
tobline_wldrv, aimed at this very ledger; every figure here must be rerun on them. Between the
energy_vs_writeback run (21:28) and the write_energy run (21:50) only the replica wordline's
load devices in tobline_wldrv changed (0.84/0.15 to 0.42/0.30, m = 32).

## How it is measured

- Sequence: the cells start in the inverse checkerboard (`.ic`); the checkerboard is written to
  the 64 words in address order, then the inverse to all 64 (128 writes), every cell flipping
  twice. Pins from `tools/stim.py` at 50 MHz (architecture, Timing). The reference's writes
  also raise RDE 1.5 to 10 ns: it reads its row as an ordinary read.
- Energy per write cycle = -VDD x integral of the supply current over whole cycles (access
  plus restore half), from the first write's clock edge to the end of the last, divided by
  the number of writes. Pin sources are ideal and not counted: every input loads its driver
  with at most 10 fF and long lines are buffered inside the macro. DOUT drives 10 fF.
- Each macro's cells are counted against the expected pattern after the `.ic`, after the
  first pass and at the end (`*_errors`, `*_flips`; flips = 2 x cells written when every
  write took), so no figure below comes from a macro that did not write.
- By block: `benches/energy_ledger.sp` runs both macros in split-supply form
  (`benches/ref/*_split.spice`: the same netlists with one VDD pin a block) on 16 words a pass
  (rows 0, 1, 8, 9: both array halves), 32 writes. Its totals agree with the full sequence
  within about 1 % (below).

## Totals, full sequence (128 writes)

Run: `signoff sim signoff/tobline.toml energy_vs_writeback --corner tt`, 2026-12-22,
31 min 19 s wall on one thread (operating point 2 min 36 s, transient 28 min 43 s).

| Figure | Tobline | Write-back reference |
|---|---|---|
| from VDD, fJ per write | 1369.8 | 1910.7 |
| from VDDA (array), fJ per write | 16.3 | 11.3 |
| total, fJ per write | 1386.0 | 1922.0 |
| cells flipped / errors | 512 / 0 | 512 / 0 |
| saving_pct | 27.9 % (row: at least 35 %, **missed**) | |

Run: `signoff sim signoff/tobline.toml write_energy --corner tt`, 2026-12-22, 27 min 22 s
wall: Tobline beside the static full-swing reference, same sequence.

| Figure | Tobline | Static reference |
|---|---|---|
| from VDD, fJ per write | 1376.6 | 1264.1 |
| from VDDA, fJ per write | 16.5 | 10.5 |
| total, fJ per write | 1393.1 (energy_pj = 1.393; row: at most 1.0 pJ, **missed**) | 1274.6 |
| cells flipped / errors | 512 / 0 | 512 / 0 |
| static_saving_pct (not judged) | -9.3 % | |

The two runs give Tobline 1386.0 and 1393.1 fJ for the same macro and stimulus: 0.5 % is the
integration's spread between decks (the time steps follow every device in the deck).

## By block (32 writes, energy_ledger deck)

Run: `benches/energy_ledger.sp` at tt, 2026-12-22, 9 min 32 s wall. The deck is not a
configured bench yet; it was run through `signoff sim signoff/tobline.toml write_energy
--corner tt` with its text in place of `benches/write_energy.sp` (then regenerated), so
signoff reported the write_energy row as not measured in that run. Both macros: 0 errors,
128 flips.

| Block (supply) | Tobline fJ | Budget Tobline | Reference fJ | Budget reference | Budget items it carries |
|---|---|---|---|---|---|
| tobline_wldrv | 332.0 | about 110 + part of 70 | 331.5 | same | WWL and RWL of the row, predecode, both replica rows (WWLR, RWLR, each a full wordline load) |
| tobline_colsel | 392.2 | about 40 + part of 80 + part of 70 | 461.1 | 60 + part of 130 + part of 70 + RDE lines | strobe buffers and delay chains, SEL, CLEI (equalize / precharge line), DRNI, PCHBT/PCHBB, RDE lines |
| tobline_lreplica | 34.0 | part of 110 | 34.0 | part of 110 | replica LRBL, read every write |
| tobline_lread (16) | 217.9 | part of 110 | 219.5 | part of 110 | LRBL discharge and precharge of one half, local inverters, LD; GRBL pull-downs |
| driver (16): tobline_lsbd / tobline_refdrv | 385.2 | 140 + part of 80 | 693.0 | 415 + part of 130 | write bitlines, the drivers' gates and data select, equalizer / WBL precharge devices |
| tobline_sense (4) | 0.06 | 0 | 163.6 | about 60 | GRBL precharge, DOUT into 10 fF |
| array (VDDA) | 15.9 | not budgeted | 11.4 | not budgeted | cell internal nodes while flipping |
| **total** | **1377.2** | **550** | **1914.1** | **955** | |
| saving | 28.0 % | 42 % target | | | |

Reading the ledger:
- The saving is real where the plan put it: the drivers save 308 fJ a write and the sense
  stages 164 fJ (RDE low), the column select 69 fJ. Tobline's drivers still cost 385 fJ,
  2.8 times the 140 fJ budget of its write bitlines: the LSBD's gates (NAND2 + inverter per
  side and NAND3 for the selected pull-up, all on DRNI, in all 16 slices) and its data select
  (LD toggles in half the columns during the read-before-write) are of the order of the
  bitlines themselves.
- The common blocks are three times their budget: wordline driver 332 fJ against about 150,
  local read and replica 252 fJ against 110. Together with the column select they are 976 fJ
  in Tobline and 1046 fJ in the reference, so the same absolute saving (537 fJ) is diluted to
  28 % (R4's failing case, now measured). The wordline driver fires four wordline loads a
  write: WWL and RWL of the row and both replica rows [R1].
- For 35 % at the reference's present 1914 fJ, Tobline must come down to 1244 fJ, 133 fJ less.
  A cut in Tobline's own blocks (LSBD, its column-select lines) counts in full; a cut in a
  block both macros share counts only 0.35 of itself, since it lowers the reference too.
  Write energy per word (row: at most 1.0 pJ extracted) is 1.39 pJ on the schematic already.

## Static reference (not judged)

The static full-swing reference (`tobline_refmacro_static`: the write-back drivers with the WBL
precharge held off, lines left where the last write drove them, RDE low) costs 118 fJ less
than Tobline a write in this sequence (static_saving_pct -9.3 %, table above). Without
precharge its full-swing lines move only where a column's data changes, which in the
checkerboard sequence is at a row change (one write in four) and in the selected columns,
while every Tobline write swings all 16 pairs from the equalized level and toggles all 16
LSBD slices' gates on DRNI.

## Average power

Run: `signoff sim signoff/tobline.toml power --corner tt`, 2026-12-22, 3 min 28 s wall:
16 writes and 16 reads alternating at 50 MHz (fixed varied addresses and data over the
checkerboard; every other read returns the word just written), DOUT 10 fF each.

| Figure | Value | Limit / target |
|---|---|---|
| avg_uw (VDD + VDDA) | 53.8 uW | at most 100 uW / target 40 uW |
| from VDD / VDDA | 53.48 / 0.32 uW | |
| energy per cycle, mean of write and read | 1076 fJ | |
| read_errors | 0 | |

Rerun on HEAD c6ad88e (the new leaves), same command, 2026-12-22 22:27, 2 min 48 s wall:
avg_uw 47.6 (VDD 47.34, VDDA 0.29), 952 fJ a cycle, read_errors 0.

The read check was itself tested: with one expected bit planted wrong (a 4-cycle trial, not
committed) the bench printed read_errors = 1.

## Run times (one thread, tt)

| Bench | Wall time | Of which operating point |
|---|---|---|
| energy_vs_writeback (2 macros, 128 writes, 2566 ns) | 31 min 19 s | 2 min 36 s |
| write_energy (2 macros, 128 writes, 2566 ns) | 27 min 22 s | 2 min 44 s |
| energy_ledger (2 macros split, 32 writes, 646 ns) | 9 min 32 s | 2 min 25 s |
| power (1 macro, 32 cycles, 646 ns) | 3 min 28 s | about 0.5 min |

The transient of two macros runs at about 0.67 s per ns.
