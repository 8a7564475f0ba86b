# Tobline energy ledger

(The ledger by net is in doc/energy-nets.md; the plan changes behind the second release's
attempts are in doc/plan-changes.md.)

Measured write energy of the Tobline macro and of the write-back reference under the same load
(architecture, Budgets and Write-back reference; design review R4, R5), at tt, 1.2 V, 27 C, on
the schematic (transistors, wire-load capacitors of `tools/gen_levels.py`). Every figure names
the run that made it. The decks are written by `tools/gen_energy.py`.

**Netlist of these figures.** Each figure below names the commit of the leaves it was made on;
the design moved during the first release, and the attempts table keeps the earlier figures.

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
  (rows 0, 1, 8, 9: both array halves), 32 writes. On the first cut its totals agreed with
  the full sequence within about 1 %.

## By block, present design (32 writes, energy_ledger bench)

Run: `signoff sim signoff/tobline.toml energy_ledger --corner tt`, 2026-12-22, after commit
"LSBD enables as one NOR2 stage from DRNB", 8 min 0 s on one thread. Both macros: 0 errors,
128 flips (every cell of the 32 words written twice).

| Block (supply) | Tobline fJ | Budget Tobline | Reference fJ | Budget reference |
|---|---|---|---|---|
| tobline_wldrv: both wordlines of the row, predecode, two quarter-size replica rows | 243.0 | about 110 + part of 70 | 244.0 | same |
| tobline_colsel: strobe buffers, SEL, CLEI, DRNI/DRNB, PCHB lines, RDE lines | 334.7 | about 40 + part of 80 + part of 70 | 448.2 | 60 + part of 130 + part of 70 + RDE lines |
| tobline_lreplica | 33.4 | part of 110 | 33.4 | part of 110 |
| tobline_lread (16): one half's LRBLs, local inverters, LD | 222.1 | part of 110 | 222.9 | part of 110 |
| driver (16): tobline_lsbd / tobline_refdrv, with the write bitlines | 295.9 | 140 + part of 80 | 628.0 | 415 + part of 130 |
| tobline_sense (4) | 0.01 | 0 | 182.1 | about 60 |
| array (VDDA) | 22.5 | not budgeted | 10.4 | not budgeted |
| **total** | **1151.6** | **550** | **1769.0** | **955** |
| saving | 34.9 % | 42 % target, 35 % limit | | |

Reading the ledger:
- The saving is where the plan put it: the drivers and bitlines save 332 fJ a write, the
  sense stages 182 fJ (RDE low) and the column select 114 fJ (no RDE lines).
- The array's own energy is twice the reference's: in the 12 half-selected cells the high
  node feeds the VDD - Vtn bitline through its access device, near cut-off, while WWL is open
  (the disturb current the technique accepts), and the pull-up restores it from VDDA.
- The blocks both macros share (wordline driver, column select, local read and replica) are
  833 fJ in Tobline, against about 300 in the plan's budget. A cut in them lowers the
  reference too and counts only 0.35 of itself towards the saving; a cut in Tobline's own
  LSBD counts in full. The LSBD slices' enables (G1/G0, which swing in all 16 slices on every
  write) and the selected columns' full swing are now the largest of Tobline's own items.
- The write_energy row (at most 1.0 pJ, extracted) is not met on the schematic: 1.15 pJ.

## Attempts (each run at tt on the same 32-write ledger deck unless said)

| Design | Tobline fJ | Reference fJ | Saving | Run |
|---|---|---|---|---|
| first cut (full replica rows, slow delay stages, 0.84 um LSBD devices) | 1386.0 | 1922.0 | 27.9 % | energy_vs_writeback, full sequence, 2026-12-22 |
| quarter replica rows, no slow stages, lighter precharge and equalizer | 1210.8 | 1825.2 | 33.7 % | energy_ledger |
| and minimum LSBD pull-ups and pull-downs | 1173.3 | 1825.2 | 35.7 % | energy_ledger |
| and the reference driver sized as the LSBD (pull-down 0.42, pull-up 0.84, precharge 0.42): the fair comparison | 1173.3 | 1746.1 | 32.8 % | energy_ledger |
| and one-stage NOR2 enables from DRNB in both drivers | 1151.6 | 1769.0 | 34.9 % | energy_ledger |

Full sequence (128 writes) on the present design: energy_vs_writeback 34.75 % (Tobline
1154.6 fJ, reference 1769.7 fJ) and write_energy 1.149 pJ, static reference 1104.1 fJ
(`signoff sim signoff/tobline.toml energy_vs_writeback --corner tt` and `... write_energy
--corner tt`, 2026-12-22, about 34 min each, two at once).

The reference was resized because it is "the usual write-back under the same load": a
write-back designer sizes its drivers to the same timing as the LSBD's, and a larger reference
would flatter the saving.

## Average power

Run: `signoff sim signoff/tobline.toml power --corner tt`, 2026-12-22 (after commit "Replica
rows at quarter size"): 16 writes and 16 reads alternating at 50 MHz, DOUT 10 fF each:
avg_uw 47.6 uW (limit 100 uW, target 40 uW), read_errors 0. The present design's figure is in
the README, from the sign-off run named there.

## Run times (one thread, tt)

| Bench | Wall time |
|---|---|
| energy_vs_writeback (2 macros, 128 writes, 2566 ns) | 31 min 19 s (first cut) |
| write_energy (Tobline and the static reference, 128 writes) | 27 min 22 s (first cut) |
| energy_ledger (2 macros split, 32 writes, 646 ns) | 8 min 0 s |
| power (1 macro, 32 cycles, 646 ns) | 2 min 48 s |

## Second release: attempts (design review R9, R15)

Each on the lead's trial deck: Tobline alone in split-supply form, the 32-write sequence of the
ledger (words 0..7 and 32..39, checkerboard then inverse), ideal pin sources, at tt
(`signoff sim build/lead/trial.toml ledger_V --corner tt`, a deck written by the lead's trial
script outside the repository from the ledger generator of commit 635583b; 2026-12-23). The
same deck on the first release's netlist gave 1,142.9 fJ, against the ledger bench's 1,151.6 fJ.
0 errors and 128 flips in each.

| Attempt | wldrv | colsel | lreplica | lread | driver | array | Total fJ |
|---|---|---|---|---|---|---|---|
| first release (commit 6994ed6) | 243.9 | 333.2 | 32.7 | 225.7 | 284.9 | 22.4 | 1142.9 |
| C1: wire loads on every net longer than a cell (an honest schematic, not a cut) | 257.8 | 348.2 | 36.6 | 238.0 | 298.2 | 20.0 | 1198.7 |
| C2, C3, C5: read ends as WWL opens, one GRBL stack gated by LD, cell-device replica with its ratio cut for the ss_cold window (F9) | 261.8 | 365.6 | 27.6 | 160.4 | 263.7 | 23.9 | 1103.1 |

Reading it: C3 and C2 took 78 fJ out of the local reads and 35 fJ out of the LSBD slices (their
data select follows LD less often); the column select grew by 17 fJ (a strong NOR2 for RWLSI
and the WWLSI buffer, bought for the ss_cold window, F9). The row figures of this netlist,
with the pins driven by standard cells (R10), are the sign-off run's (README). What is left,
by the ledger by net: the LSBD's enables and data select with DRNB (about 240 fJ together),
the self-timing (about 110 fJ), the lines that swing once a write across the strip (DRNB,
CLEI, PCHB, WWLSI, RWLSI: about 230 fJ), the row lines (106 fJ, set by the drawn cell's width),
and the read before write (about 150 fJ of LRBLs). The next structural steps are the LSBD's
enable and data select (fewer swinging gate inputs), the drawn cell's width, and a write whose
end the macro times itself (F9), each to be reviewed before it is built.

## Second release: the self-timed write and the drawn cells

Each is `signoff sim signoff/tobline.toml write_energy --corner tt` (Tobline alone, the 32-write
sequence, pins through the kit's cells: the row's own bench), or a trial copy of that deck
with the self-timed write's latches set by `.ic` (`build/lead/trial.toml`, bench we_c6, same
sequence), 2026-12-23. 0 errors and 128 flips in each.

| Design | e_tobline_fj | Run |
|---|---|---|
| C1 to C5 on the schematic with wire loads (run C, the sign-off) | 1,131 | run C, commit 614b8cc |
| C6, the self-timed write: W and A latches, DONE, replica at three times a real discharge, the decoder's closing edge | 1,172.9 | trial we_c6b |
| C6 as reviewed (DONEB in RD3 and WWLSI's NAND3, A cleared from RD2, W at minimum) | 1,183.4 | trial we_c6c |
| the same with the bitcell and the LSBD slice drawn and extracted, their wire loads removed | 1,502.6 | we_ext (commit af2b149) |
| the same netlist with the bitcell and the slice as schematics, no wire on them (`--schematic`) | 1,002.5 | we_sch (commit af2b149) |
| the slice redrawn as strips across the column, 13.56 um tall (doc/layout.md) | 1,385.3 | build/l2/we (layout of commit 91ac066) |

Reading it: C6 costs about 50 fJ a write (the net ledger of run nl_c6c, against the same
ledger on commit b006340: W 12.5 fJ, DONEB 9.0, AN 7.7, WQB 5.4, RD3's inputs 5.1, and the
strobe lines' larger pMOS), bought for the margins of design review R12 (doc/failures.md, F9).
The drawn cells grow the write by 50 % over their schematics (g = 0.50, design review R16,
against the 16 % the plan allowed): the LSBD slice is 26 um tall on the cell's 3.1 um pitch,
so every switching net of the slice runs most of that height (a slice's extracted wire: WBL
and WBLB 5.7 fF each, XB 4.1, G1 4.0, SEL 3.8, G0 3.2, P1B and P0B 2.1, DRNB 1.4 fF), and G1,
G0, XB, X, P1B and P0B swing in all 16 slices on every write. The ceiling 0.95 pJ / (1 + g)
is then 0.63 pJ on the schematic. The slice redrawn at about half the height took 117 fJ out
(g = 0.38); what is left of its wire is mostly the G1, G0 and SEL tracks beside the edge
supply lines (doc/layout.md). The net ledger on the first drawn slice (run nl_ext,
`signoff sim signoff/tobline.toml net_ledger --corner tt`, commit af2b149) put the LSBD slices
with their write bitlines at 544 fJ against 281 fJ on the schematic with estimated wires:
G1 and G0 152.8 fJ, the write bitlines 203.5 fJ, XB 93.9 fJ, X 42.6 fJ.

## Two access orders: where the technique wins (design review R9)

Energy of a write, fJ, at tt, on the netlist of commit a00fd41 (after C1, C2, C3, C5), one
macro a deck, 32 writes each, ideal pin sources, cells starting in the inverse checkerboard;
0 errors in every run (each cell's final state checked against the sequence). Runs: `signoff
sim build/lead/trial.toml o_T_O --corner tt` (the lead's trial decks, written outside the
repository from the generators' pieces, 2026-12-23).

| Order | Tobline | Write-back reference | Static full-swing driver, RDE low | Saving against write-back | Against the static driver |
|---|---|---|---|---|---|
| address order (checkerboard to words 0..7 and 32..39, then the inverse) | 1103.1 | 1632.1 | 1089.3 | 32.4 % | -1.3 % (Tobline spends more) |
| fixed-seed random addresses and data (seed 20261223) | 1086.0 | 1608.6 | 1178.0 | 32.5 % | 7.8 % |

Reading it: against the usual write-back the saving holds in both orders. The static driver
leaves a half-selected column where the last write drove it, so in address order (four writes
to one row, the same half-selected data) its lines hardly move, while Tobline equalizes and
re-drives every pair each write; over random addresses and data the static driver's lines move
full-swing and Tobline wins by 8 %. The saving against write-back fell from 34.9 % (first
release, same 32 writes) because the reference shares every common-block cut (C1's wire loads
raised both; C2 and C3 lowered both).
