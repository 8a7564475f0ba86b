# The drawn core (second release)

`layout/tobline_core.py` draws the core with klayout.db on the sky130 logic rules (no SRAM-core
rules, no `areaid`): the bitcell by hand, the LSBD slice on the cell's column pitch, and the
16 x 16 array split about the row of 16 slices. `make gds` runs it and writes
`build/gds/tobline_bitcell.gds`, `build/gds/tobline_lsbd.gds` and `build/gds/tobline_core.gds`
(nothing is committed but the script). The kit's KLayout PCells have no Python modules here,
so every device is drawn from its layers, with the junctions it really has; Magic takes the
areas from the drawing.

![The core: rows 0-7 above the LSBD row, rows 8-15 below it](tobline_core.png)

The figure is rendered by `doc/plot_layout.py` from `build/gds/tobline_core.gds` of the commit
that carries it (`make gds && $PYTHON_EXE doc/plot_layout.py`, 2026-12-23): wells, diffusion,
poly, li and met1 to met3, in the kit's colours.

## Sizes

| Block | Pitch (x by y) | Area | Note |
|---|---|---|---|
| tobline_bitcell | 3.135 x 3.12 um | 9.78 um2 | target 15 um2; its bounding box, with the contacts it shares across its edges, is 13.27 um2 (`tobline_bitcell.area_um2`) |
| tobline_lsbd | 3.135 x 26.045 um | 81.7 um2 | one a column; bounding box 93.50 um2 |
| tobline_core | 51.6 x 76.5 um (bounding box) | 3,948 um2 | `tobline_core.area_um2`, the straps included: 0.0039 mm2 against the 0.01 mm2 target |

## How the rules were met

- **Bitcell.** Three diffusion columns, narrow in the row direction: P (both latch pull-ups,
  0.42/0.50, in an nwell column shared with the mirrored neighbour), N (WBL, AC1 0.42/0.30, Q,
  PD1 0.65/0.15, VSS, PD2, QB, AC2, WBLB in one strip, so the latch is mirror-symmetric about
  the VSS contact) and R (the read stack, 0.42/0.15 each, with a butted ptap). WWL is the access
  gates' own poly, two lines across the row joined in each cell by a met2 strap; RWL, VDDA and
  VSS run on met1; WBL, WBLB and LRBL on met2. Rows mirror about their edges, so the bitline
  contacts are shared; columns mirror about both sides, so the ntap with the VDDA contact is
  shared on the P side and the RWL contact on the R side. What set the width: the ntap 0.27 um
  from every pFET (diff/tap.3), the poly contacts of Q and QB 0.235 um from P diffusion
  (licon.9), two li risers side by side in the P-N gap (li.3), and the RWL contact 0.19 um from
  R (licon.14). What set the height: the pull-ups' 0.50 um gates and the WWL poly 0.075 um
  clear of the P diffusion. WBL and WBLB are 0.44 um apart (their coupling counts twice when
  they part), each about 0.33 um from its other neighbour (the WWL strap, LRBL).
- **LSBD slice.** A column of rows 0.385 um apart (a gate row, then a contact row): P devices on
  the left, N on the right, every gate contacted in the lane between them. The 0.385 um pitch
  is what lets a via's met1 pad sit beside a met1 bar on the next row. The two 0.84 um
  pull-ups are two fingers of 0.42 um each (LVS merges parallel devices). The slice's nwell
  (VDD) keeps 1.27 um from both edges, where the cells' VDDA nwell ends, so the top of the slice
  holds only nMOS: the pull-ups to VDD-Vtn, the equalizer and the pull-downs, in one strip.
  The NORs that make G1 and G0 sit right below that strip and the NAND pair right below the
  NORs, so that G1 and G0, which swing in every slice on every write, stay short (3.2 and
  4.0 fF of extracted wire; 5.2 and 5.6 fF when the pull-downs sat at the slice's bottom,
  F14); then the pMOS pull-ups, the data select and SEL's inverter, and 1.6 um of slice
  without nwell at the bottom. VDD runs on a li spine at the P-side edge, VSS on a li spine
  right of N; met1 rails VDD and VSS and the lines CLEI and DRNB cross the slice; WBL and WBLB
  pass through on met2; G0 runs on met3, G1, SEL and the local nets on met2 tracks.
- **Core.** Rows 0-7 above the slices and 8-15 below, each pair of rows mirrored about the edge
  they share; rows 7 and 8 face the slices with their WBL contacts. Met2 straps left of column 0
  join the rows' VDDA rails and VSS rails (and the slices' VSS rail). Pins are labelled on
  metal in the top cell only (the cells' own labels are left out of the core's GDS): WBL<c>,
  WBLB<c>, LRBLT<c>, LRBLB<c> on met2, WWL<r> on column 0's strap, RWL<r> on its met1 line,
  each slice's SEL, DIN and LD as LSEL<c>, LDIN<c> (met2) and LD<c> (met1), and CLEI, DRNB,
  VDD, VDDA, VSS. The macro joins LSEL<c> to SEL(c mod 4) and LDIN<c> to DIN(c div 4). Its LVS
  schematic, `spice/top/tobline_core.spice`, is written by `tools/gen_levels.py` (devices only).

## Runs (2026-12-23)

| Command | Wall | Result |
|---|---|---|
| `signoff run signoff/tobline_bitcell.toml -j 2` | 4 s | SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matches, extraction; read_current 12.66 uA at ss_cold (at least 10.6), 26.76 uA at tt, 50.67 uA at ff_hot; the planted fault (below) caught by LVS |
| `signoff run signoff/tobline_lsbd.toml -j 2` | 4 s | SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matches, extraction, for the slice and the cell; drive_time 2.20 ns at ss_cold (at most 2.3 ns; the selected high side reaches 90 % of VDD at 3.12 ns); 1.03 ns at tt |
| `signoff run signoff/tobline_core.toml -j 2` | 43 s, 2.2 GB | SIGNOFF OPEN (spec on the open list): DRC clean in KLayout and Magic, LVS matches (2,640 devices, 1,141 nets), extraction; cut_capacitance 40.6 % at tt against at most 5 % (below) |

The core's bench, `benches/core_caps.sp` (written by `tools/gen_levels.py`), charges each line
of column 7 and row 4 of the extracted core with a 0-to-VDD ramp of 0.5 ns while every other
pin is held, and takes the charge its source delivers; a write bitline's slice is subtracted
(an extracted slice alone, biased alike). One run at tt: 43 s, 2.2 GB.

| Line | Extracted, a cell (fF) | The cut now: LOAD + wire load (fF) | Error |
|---|---|---|---|
| WBL | 0.950 | 0.35 + 0.55 = 0.90 | +5.5 % |
| WBLB | 0.932 | 0.35 + 0.55 = 0.90 | +3.6 % |
| LRBL | 1.018 | 0.35 + 0.55 = 0.90 | +13.1 % |
| WWL | 2.862 | 1.6 + 1.1 = 2.7 | +6.0 % |
| RWL | 1.069 | 0.7 + 1.1 = 1.8 | -40.6 % |

The cut's values miss by more than 5 % on four lines; the bound is not eased. The values the
drawn cell gives are the left column: once the drawn cells carry their own wires (the
integration below), a load cell must carry all of it (LOAD WBL 0.95, WBLB 0.93, LRBL 1.02,
WWL 2.86, RWL 1.07 fF). The cut now carries them (LOAD in tools/gen_levels.py: WBL and WBLB
0.94, LRBL 1.018, WWL 2.862, RWL 1.069 fF): the core's row then reads a worst error of 1.04 %
(WBL; WBLB -0.84 %, the others under 0.05 %) (`signoff run signoff/tobline_core.toml -j 2`,
tt, 2026-12-23, SIGNOFF PASS but for the open-list row it then removed). RWL is far lighter than planned: the cell is 3.135 um
wide, not 5.5 um, and RWL is one met1 line. The write bitline is heavier: 1.0 fF a cell of
which 0.22 fF couples WBL to WBLB and 0.26 fF to the WWL strap (the extraction of
`signoff extract signoff/tobline_lsbd.toml tobline_bitcell`), and each write bitline also
carries 26 um of met2 through the slice (5.6 fF of extracted wire).

## The planted layout fault

`tests/faults/bitcell_missing_gate_contact.patch` drops the poly contact of the bitcell's Q
gate from the script's list of contacts (a slip a designer can make): the gate of PU2, PD2 and
the read device floats, and `signoff run signoff/tobline_bitcell.toml` reports it caught by
LVS ("11 nets in the layout, 10 in the schematic ... unmatched nets of the schematic: q").

## Integration with the macro

The last commit of this branch gives tobline_bitcell and tobline_lsbd their layout keys in
`signoff/tobline.toml` (so every bench of the macro simulates them extracted) and removes from
`tools/gen_levels.py` the wire loads they replace: the array's and the cut's per-cell
capacitors (Cb, Cbb, Cr, Cw, Crw) and the strip capacitors of CLEI and DRNB (the write-back
reference keeps its own, its driver is not drawn). `make generated` then rewrites the levels
and decks. Runs on that commit, nominal devices, 2026-12-23, beside the same runs on the commit
before it (schematic cells with wire loads):

| Command | Wall, memory | Prints (integrated) | Before |
|---|---|---|---|
| `signoff sim signoff/tobline.toml half_select --corner tt --samples 0 --out build/layout/hs` | 11 s, 1.2 GB | flips 0, flips_skew 0, dip_pct 90.77 (1089.3 mV), ldr_margin_ns 0.504, drn_to_wwl_ns 1.280, wwl_to_drn_ns 1.264, drn_to_eq_ns 0.656, wwl_to_pch_ns 1.983 | flips 0, flips_skew 0, dip_pct 96.62, ldr_margin_ns 0.343, drn_to_wwl_ns 1.222, wwl_to_drn_ns 1.305 |
| `signoff sim signoff/tobline.toml write_margin --corner tt --samples 0 --out build/layout/wm` | 1.4 s, 0.1 GB | margin_mv 444.84 (margin1 445.03, margin0 444.84) | margin_mv 445.24 |
| the half_select run at `--corner ss_cold` (not asked for; `--out build/layout/hs_ss`) | 12 s, 1.2 GB | flips 0, flips_skew 0, dip_pct 83.12, ldr_margin_ns 1.292, drn_to_wwl_ns 2.391 | flips 0, dip_pct 93.99, ldr_margin_ns 0.911 |

The half-selected cells' high node dips further with the drawn cells (90.8 % of VDDA at tt,
83.1 % at ss_cold, against the 75 % of the row interlock_dip): the drawn bitlines are heavier
and the pull-downs take longer to hold the low side. The whole sign-off was not run on the
integration; with the cut's load cells still at their schematic values (0.35 fF a bitline,
no wire), the core's row reads 190.7 % (WBL 0.95, LRBL 1.02, WWL 2.86, RWL 1.07 fF a cell
against LOAD 0.35, 0.35, 1.6, 0.7 fF; `signoff run signoff/tobline_core.toml -j 2`, 42 s), so
the cut under-loads every line it does not draw in full until LOAD takes the drawn values.

## Not done

- The slice is 26 um tall, as tall as half the array: every write bitline carries 5.6 fF of
  wire through it (about a quarter of its load), and the drive meets its ss_cold window by
  0.1 ns only. A shorter slice (the nwell-free 1.6 um at its bottom, the two pull-up fingers
  as one 0.84 um device beside an empty N column) is the next layout step.
- No LEF, no density fill, no antenna check (signoff runs none for these blocks); the core has
  no wordline driver, column select or local read drawn (second release: the core only).
- write_energy, and so the growth g of R16, was not run on the extracted cells.
