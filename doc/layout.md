# The drawn core (second release)

`layout/tobline_core.py` draws the core with klayout.db on the sky130 logic rules (no SRAM-core
rules, no `areaid`): the bitcell by hand, the LSBD slice on the cell's column pitch, and the
16 x 16 array split about the row of 16 slices. `make gds` runs it and writes
`build/gds/tobline_bitcell.gds`, `build/gds/tobline_lsbd.gds` and `build/gds/tobline_core.gds`
(nothing is committed but the script). The kit's KLayout PCells have no Python modules here,
so every device is drawn from its layers, with the junctions it really has; Magic takes the
areas from the drawing.

![The core: rows 0-7 above the LSBD row, rows 8-15 below it](tobline_core.png)

![One LSBD slice, 3.135 x 13.56 um: row 7 above it, row 8 below it](tobline_lsbd.png)

Both figures are rendered by `doc/plot_layout.py` from `build/gds/tobline_core.gds` and
`build/gds/tobline_lsbd.gds` of the commit that carries them (`make gds && $PYTHON_EXE
doc/plot_layout.py`, 2026-12-23): wells, diffusion, poly, li and met1 to met3, in the kit's
colours.

## Sizes

| Block | Pitch (x by y) | Area | Note |
|---|---|---|---|
| tobline_bitcell | 3.135 x 3.12 um | 9.78 um2 | target 15 um2; its bounding box, with the contacts it shares across its edges, is 13.27 um2 (`tobline_bitcell.area_um2`) |
| tobline_lsbd | 3.135 x 13.56 um | 42.5 um2 | one a column; bounding box (with the nwell shared across its right edge) 50.78 um2 (`tobline_lsbd.area_um2`); the first drawing was 3.135 x 26.045 um |
| tobline_core | 51.7 x 64.0 um (bounding box) | 3,311 um2 | `tobline_core.area_um2`, the straps included: 0.0033 mm2 against the 0.01 mm2 target (3,948 um2 with the first slice) |

## How the rules were met

- **Bitcell.** Three diffusion columns, narrow in the row direction: P (both latch pull-ups,
  0.42/0.50, in an nwell column shared with the mirrored neighbour), N (WBL, AC1 0.42/0.30, Q,
  PD1 0.65/0.15, VSS, PD2, QB, AC2, WBLB in one strip, so the latch is mirror-symmetric about
  the VSS contact) and R (the read stack, 0.42/0.15 each, with a butted ptap). WWL is the access
  gates' own poly, two lines across the row joined in each cell by a met2 strap; RWL, VDDA and
  VSS run on met1; WBL, WBLB and LRBL on met2. The poly row is 5.2 squares a cell, 252 ohm at
  the kit's 48.2 ohm/sq, 4.0 kohm across the row: the extraction is of capacitance only, so the
  array levels add that resistance between the cells' WWL ports (tools/gen_levels.py) and the
  replica write row carries the matching poly (doc/failures.md, F18). Rows mirror about their edges, so the bitline
  contacts are shared; columns mirror about both sides, so the ntap with the VDDA contact is
  shared on the P side and the RWL contact on the R side. What set the width: the ntap 0.27 um
  from every pFET (diff/tap.3), the poly contacts of Q and QB 0.235 um from P diffusion
  (licon.9), two li risers side by side in the P-N gap (li.3), and the RWL contact 0.19 um from
  R (licon.14). What set the height: the pull-ups' 0.50 um gates and the WWL poly 0.075 um
  clear of the P diffusion. WBL and WBLB are 0.44 um apart (their coupling counts twice when
  they part), each about 0.33 um from its other neighbour (the WWL strap, LRBL).
- **LSBD slice.** Strips across the column, the way a standard-cell row lies across its
  cells, so that a strip holds up to six devices side by side and a gate runs along the
  column; from the top edge (row 7's WBL contacts) down:
  A (nMOS: ND0 and NU1 about the WBL contact), B (ND1 and NU0 about the WBLB contact),
  C (the equalizer between the two), P0 (the two 0.84 um pull-ups), P1 over N1 (the two NANDs),
  N2 over P2 (the two NORs and X's inverter), P3 over N3 (the AOI22 and SEL's inverter).
  Every bitline contact of A, B, C and P0 is a stack (licon to met2) right under its line, so
  the write bitlines carry no wire in the slice but the line across it. Sources on VSS and VDD
  sit on the slice's edges, where the mirrored neighbour's are the same net and the diffusion
  is shared; a met2 line on the left edge (VSS) and one on the right edge (VDD), shared with
  the neighbours, join them. The two nwells (P0 with P1, P2 with P3) keep 1.27 um from the
  cells' VDDA nwell, so the strips next to rows 7 and 8 are nMOS. G1 and G0 come from the NORs
  on met2 tracks (x 0.40 and 2.75) to the NANDs' gates and to A's and B's gates; P1B and P0B
  reach the pull-ups' gates on li (P1 lies under P0); XB comes from the AOI to the NORs on
  0.40 below G1's track; SEL runs on met2 at 0.80 from the NANDs down to the AOI and its
  inverter, beside which SELB stays on li. Gate contacts sit between the strips, or outside
  N1, N3 and P2, where the li that joins a pMOS output to its nMOS output does not pass. Met1
  lines across the slice: CLEI, VDD (twice, each on an ntap at the left edge), VSS (on a ptap
  strip and on N3's contact row) and DRNB. The equalizer, the pull-ups, SEL's inverter and the
  AOI22 each keep the schematic's sizes; the two 0.84 um pull-ups are single devices now.
- **Core.** Rows 0-7 above the slices and 8-15 below, each pair of rows mirrored about the edge
  they share; rows 7 and 8 face the slices with their WBL contacts. Met2 straps left of column 0
  join the rows' VDDA rails and VSS rails (and the slices' VSS rail). Pins are labelled on
  metal in the top cell only (the cells' own labels are left out of the core's GDS): WBL<c>,
  WBLB<c>, LRBLT<c>, LRBLB<c> on met2, WWL<r> on column 0's strap, RWL<r> on its met1 line,
  each slice's SEL, DIN and LD as LSEL<c> (met2), LDIN<c> and LD<c> (met1), and CLEI, DRNB,
  VDD, VDDA, VSS. The macro joins LSEL<c> to SEL(c mod 4) and LDIN<c> to DIN(c div 4). Its LVS
  schematic, `spice/top/tobline_core.spice`, is written by `tools/gen_levels.py` (devices only).

## Runs (2026-12-23)

| Command | Wall | Result |
|---|---|---|
| `signoff run signoff/tobline_bitcell.toml -j 2` | 4 s | SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matches, extraction; read_current 12.66 uA at ss_cold (at least 10.6), 50.67 uA at ff_hot; the planted fault (below) caught by LVS |
| `signoff run signoff/tobline_lsbd.toml -j 2` | 4 s | SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matches, extraction, for the slice and the cell; drive_time 1.85 ns at ss_cold (at most 2.3 ns; the selected high side reaches 90 % of VDD at 2.44 ns); 2.20 and 3.12 ns with the first slice |
| `signoff run signoff/tobline_core.toml -j 2` | 59 s | SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matches, extraction; cut_capacitance 1.10 % at tt (at most 5 %) |

The core's bench, `benches/core_caps.sp` (written by `tools/gen_levels.py`), charges each line
of column 7 and row 4 of the extracted core with a 0-to-VDD ramp of 0.5 ns while every other
pin is held, and takes the charge its source delivers; a write bitline's slice is subtracted
(an extracted slice alone, biased alike). One run at tt: 43 s, 2.2 GB.

| Line | Extracted, a cell (fF) | The cut now: LOAD + wire load (fF) | Error |
|---|---|---|---|
| WBL | 0.950 | 0.35 + 0.55 = 0.90 | +5.5 % |
| WBLB | 0.932 (0.930 with the 13.56 um slice) | 0.35 + 0.55 = 0.90 | +3.6 % |
| LRBL | 1.018 | 0.35 + 0.55 = 0.90 | +13.1 % |
| WWL | 2.862 | 1.6 + 1.1 = 2.7 | +6.0 % |
| RWL | 1.069 | 0.7 + 1.1 = 1.8 | -40.6 % |

The cut's values miss by more than 5 % on four lines; the bound is not eased. The values the
drawn cell gives are the left column: once the drawn cells carry their own wires (the
integration below), a load cell must carry all of it (LOAD WBL 0.95, WBLB 0.93, LRBL 1.02,
WWL 2.86, RWL 1.07 fF). The cut now carries them (LOAD in tools/gen_levels.py: WBL and WBLB
0.94, LRBL 1.018, WWL 2.862, RWL 1.069 fF): the core's row then reads a worst error of 1.04 %
(WBL; WBLB -0.84 %, the others under 0.05 %) (`signoff run signoff/tobline_core.toml -j 2`,
tt, 2026-12-23, SIGNOFF PASS but for the open-list row it then removed). With the 13.56 um
slice a cell's share is the same (WBL 0.950, WBLB 0.930 fF), LOAD is kept, and the row reads
1.10 % (WBL; WBLB -1.07 %). RWL is far lighter than planned: the cell is 3.135 um
wide, not 5.5 um, and RWL is one met1 line. The write bitline is heavier: 1.0 fF a cell of
which 0.22 fF couples WBL to WBLB and 0.26 fF to the WWL strap (the extraction of
`signoff extract signoff/tobline_lsbd.toml tobline_bitcell`), and each write bitline also
carried 26 um of met2 through the first slice (5.6 fF of extracted wire); through the
13.56 um slice it carries 2.54 fF (WBL) and 2.60 fF (WBLB).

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

## The slice's wire and the write energy (design review R9, R16)

With the first drawn bitcell and slice simulated extracted, a write cost 1,502.6 fJ at tt
against 1,002.5 fJ with their schematics and no wire loads, a growth g of 49.9 % against the
16 % the plan allowed (doc/failures.md, F16). The first slice was 26.0 um tall, so its signal
nets ran most of that height. The slice was redrawn twice; each column below is the extracted
slice's capacitance summed per net, every coupling capacitor counted on both of its nets
(`signoff extract signoff/tobline_lsbd.toml tobline_lsbd`, the C lines of
`build/extracted/tobline_lsbd.spice`, 2026-12-23):

| Net | First slice, 26.0 um (fF) | Strips, 13.0 um (fF) | Strips, 13.56 um, this commit (fF) |
|---|---|---|---|
| WBL | 5.64 | 2.82 | 2.54 |
| WBLB | 5.81 | 2.62 | 2.60 |
| G1 | 4.02 | 2.89 | 2.64 |
| G0 | 3.23 | 2.69 | 2.74 |
| XB | 4.08 | 1.97 | 1.90 |
| P1B | 2.22 | 0.77 | 0.73 |
| P0B | 2.02 | 0.75 | 0.74 |
| DRNB | 1.40 | 1.60 | 1.45 |
| SELB | 1.28 | 3.13 | 0.70 |
| AX | 1.16 | 0.62 | 0.73 |
| X | 1.11 | 0.88 | 0.88 |
| CLEI | 0.77 | 0.87 | 0.73 |
| LD | 0.38 | 0.40 | 0.44 |
| SEL | 3.82 | 3.73 | 3.09 |
| DIN | 0.41 | 0.38 | 0.40 |
| All fifteen | 37.35 | 26.12 | 22.30 |
| All but SEL and DIN (they swing in all 16 slices on a write) | 33.12 | 22.01 | 18.82 |

The 13.0 um strips (commit 3052f58) held SEL's inverter in the output strips, so SEL and SELB
ran the slice's height on met2 beside the bitlines; the 13.56 um strips put the inverter beside
the AOI22 and moved G0's track off WBLB. The aim was under half of 37.3 fF in all: 22.30 fF is
40 % less, not half; each bitline's share is under the 3 fF aimed at. What is left is mostly
the met2 tracks of G1, G0 and SEL (7, 7 and 6 um) beside the edge supply lines, and the
WBL-WBLB coupling across the slice (1.02 fF). Lifting the bitlines to met3 through the logic
was tried and gave more, not less (26.58 against 26.20 fF on the 13.0 um strips).

Runs of write_energy on the macro (`signoff sim signoff/tobline.toml write_energy --corner tt
--out build/l2/we`, 2026-12-23):

| Slice | e_tobline_fj (e_vdd, e_vdda) | g against 1,002.5 fJ | Wall, memory |
|---|---|---|---|
| first, 26.0 um (the same command on commit af2b149; 1,002.5 fJ with `--schematic`) | 1,502.6 | 49.9 % | |
| strips, 13.0 um (3052f58) | 1,421.6 (1,395.0, 26.6) | 41.8 % | 5 min 19 s, 2.67 GB |
| strips, 13.56 um (this commit) | 1,385.3 (1,357.9, 27.5) | 38.2 % | 4 min 29 s, 2.66 GB |

Both energy runs print errors 0 and tob_flips 128 (the row write_energy, at most 1 pJ, is
still missed). half_select with nominal devices on this commit's decks, with the first slice
drawn (the layout script of commit af2b149) and with this one (`signoff sim
signoff/tobline.toml half_select --corner C --samples 0`, 2026-12-23, 15 to 21 s and 1.24 GB
each):

| Corner, slice | flips | dip_pct | ldr_margin_ns | wwl_to_drn_ns | write_done_ns | write_end_ns |
|---|---|---|---|---|---|---|
| tt, first slice | 0 | 92.35 | 0.716 | 0.561 | 0.697 | 8.817 |
| tt, this slice | 0 | 94.82 | 0.715 | 0.562 | 0.843 | 8.817 |
| ss_cold, first slice | 0 | 86.51 | 1.861 | 1.270 | 1.283 | 16.302 |
| ss_cold, this slice | 0 | 91.33 | 1.860 | 1.269 | 1.452 | 16.302 |

flips_skew and extra_pulses are 0 in all four. The half-selected cells' high node dips less
and the selected cells are written with more time in hand before WWL0 falls; the self-timing
is unchanged. write_margin at tt
(`--samples 0`) prints margin_mv 444.84, as before (the bitcell is unchanged). No run
separates what remains of g (383 fJ) between the cells' own wire and the slice's remaining
18.8 fF of switching wire.

## Not done

- The slice's wire is 22.3 fF, not under the 18.7 fF aimed at (above); g is 38.2 %, against
  the 16 % the plan allowed, so the ceiling of R16 (0.95 / (1 + g)) is 0.69 pJ on the
  schematic.
- No LEF, no density fill, no antenna check (signoff runs none for these blocks); the core has
  no wordline driver, column select or local read drawn (second release: the core only).
- Of the macro's benches only write_energy (tt), half_select (tt, ss_cold) and write_margin
  (tt), all with nominal devices, were run on the 13.56 um slice; the whole sign-off was not.
