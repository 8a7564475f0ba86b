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

The plan changes C1 (wire loads on every net longer than a cell), C2, C3 and C5 (the read ends
as WWL opens, one GRBL stack gated by LD, a replica of the cell's own devices) were each
measured on a split-supply deck that was never committed; its figures are withdrawn here
(design review R24). What stands are the sign-off runs of committed configurations: write
energy 1.131 pJ on the schematic after C1 to C5 (run C, commit 614b8cc) against the first
release's 1.149 pJ, and the figures of the drawn cells below. The ledger by net
(doc/energy-nets.md) names what is left: the LSBD's enables and data select with DRNB, the
self-timing, the lines that swing once a write across the strip, the row lines (set by the
drawn cell's width) and the read before write.

## Second release: the self-timed write and the drawn cells

Each is `signoff sim signoff/tobline.toml write_energy --corner tt` (Tobline alone, the 32-write
sequence, pins through the kit's cells: the row's own bench) on the commit named, 2026-12-23.
0 errors and 128 flips in each. The self-timed write's own steps (C6, and C6 as reviewed) were
measured on an uncommitted copy of that deck, and those figures are withdrawn (design review R24).

| Design | e_tobline_fj | Run |
|---|---|---|
| C1 to C5 on the schematic with wire loads (run C, the sign-off) | 1,131 | run C, commit 614b8cc |
| C6 with the bitcell and the LSBD slice drawn and extracted, their wire loads removed | 1,502.6 | we_ext (commit af2b149) |
| the same netlist with the bitcell and the slice as schematics, no wire on them (`--schematic`) | 1,002.5 | we_sch (commit af2b149) |
| the slice redrawn as strips across the column, 13.56 um tall (doc/layout.md) | 1,385.3 | we_l2 (commit 91ac066) |

Reading it: C6's own nets (W, DONEB, AN, WQB, RD3's inputs, and the strobe lines' larger pMOS)
are the price of the margins of design review R12 (doc/failures.md, F9); the ledger by net
(doc/energy-nets.md) carries them.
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

Tobline, the write-back reference and the static full-swing driver were compared in address
order and in a fixed-seed random order on uncommitted decks; those figures are withdrawn
(design review R24). What they showed, and what the fourth release's committed random-order
bench is to measure again: the static driver leaves a half-selected column where the last write
drove it, so in address order (four writes to one row, the same half-selected data) its lines
hardly move while Tobline equalizes and re-drives every pair each write; over random addresses
and data the static driver's lines move full-swing. The committed comparison with the static
driver is `signoff sim signoff/tobline.toml static_reference --corner tt` (address order).

## Third release: the clear and the energy figures

The third release left the energy circuits as they were (the fourth release takes up the
energy, design review R20). The clear adds static gates on CLR's side, one series device in the
W and A latches' pull-down stacks and a NAND2 in place of CLE's inverter: write_energy at tt is
1,370.0 fJ in run I against 1,368.1 fJ in run G, and the saving against the write-back
reference 22.57 % against 22.35 %. The wordline delay of doc/failures.md F25, two minimum
inverters that switch on every write, brings them to 1,378.3 fJ and 22.44 % (run J). The same write sequence in a fixed-seed random order, and
the static full-swing driver in both orders, are in the datasheet (section 7; run ds_energy).
