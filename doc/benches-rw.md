# Read-path and write-interlock benches

`tools/gen_rw.py` writes the first two decks below and `tools/gen_leakage.py` the third (run
them from the project's root; the decks say they are generated). Pin stimulus comes from
`tools/stim.py`, so the cycles follow the plan's timing table at 50 MHz, and every pin is driven
through the kit's standard cells on their own supply (design review R10). Every measure resolves whatever the circuit does: a crossing is taken on
the signal held on the far side of the threshold before its window and pushed past it after, so
an edge that never comes reads as the window's end and gives a failing figure, not a void run.

Run one bench at one corner with

    signoff sim signoff/tobline.toml BENCH --corner CORNER [--samples N]

## half_select (tobline_macro_cut, 2 cycles, 45 ns)

Row 0 is set by `.ic` to Q = 0101 1010 0011 1100 (columns 0 to 15),
so both values sit among the half-selected cells of each write. Write 1 (CA = 1, data 6) drops
CLE and raises RWLS, DRN and WWLS at one instant, and drops all three with CLE's rise at one
instant [R1, R2]: only the interlocks order the write. Write 2 (CA = 2, data 9, so the cells
just written are half-selected with both values) drops RWLS 1 ns before WWLS and DRN: precharge
must not start while WWL is open.

| Figure | Meaning |
|---|---|
| flips | half-selected cells that changed plus selected cells that missed their data, both writes (row: max 0) |
| flips_skew | the same, second write alone |
| dip_mv | lowest level that any high node of a half-selected cell reached over its write and restore (budget: at least 3/4 VDD) |
| ldr_margin_ns | LDR rise minus the slowest real LD rise, columns reading 1, worst write; positive: the replica is slower [R2] |
| wwl_opened | writes (of 2) in which WWL0 opened |
| drn_to_wwl_ns | DRNI rise to WWL0 rise (drive before open) |
| ld_level_pct | LD's worst level over the WWL-open window, half-selected columns, as a share of VDD from the wrong rail (design review P3) |
| wwl_to_drn_ns | the far-end cell's own WWL (column 15, through the row's poly) down to 0.1 VDD, to DRNI's fall (close before the drive stops; design review P5) |
| write_done_ns | each selected cell's own WWL falling after the cell is written (new high node half VDDA above its new low node) |
| drn_to_eq_ns | DRNI fall to CLEI rise (drive stops before equalize) |
| wwl_to_pch_ns, wwl_to_pch_skew_ns | WWL0 fall to PCHBT fall (precharge after the wordline closes), worst write and write 2 |

The interval figures are the worst of the two writes, positive in the right order. One run at
tt: about 15 s on one thread (a mismatch sample the same).

## read_access (tobline_macro_cut, 5 cycles, 106 ns)

On the cut since run G: the read row (0) and the farthest column (15) are drawn cells, the
others their extracted port capacitances (design review R19); figures within 0.6 % of the full
macro's (doc/run-times.md), a third of its run time. Word 31's bits 0 to 2 sit in load cells and
read 0 trivially; its bit 3, in column 15, reads 0 against the full column's leakage.

Every cell holds 1 (`.ic`) except word 31 (row 7, CA = 3), so a read of 0 sees the most
read-stack leakage on its LRBL and global bitline. Cycles: read word 31 (its 0s held since the
start: the read path alone); write word 3 (row 0, CA = 3; bit 3 is column 15, the farthest cell)
with 0xF, the value it holds; read it; write it 0x0; read it.

| Figure | Meaning |
|---|---|
| access_ns | RWLS 50 % to DOUT 50 % reading the 1s of word 3, slowest bit (row: max 10 ns; target 5 ns at ss_cold [R3]) |
| access_bit3_ns | the same, bit 3 (column 15) alone |
| read1_ok | 1 when every DOUT is high at the sample, 9.8 ns into the cycle |
| read0_ok, read0_max_mv | 1 when every DOUT stayed below VDD/2 reading the 0s written into word 3; the highest DOUT level then |
| write0_ok | 1 when the four cells hold 0 before that read |
| read0_held_ok | 1 when every DOUT stayed below VDD/2 reading word 31 |

The full macro is simulated (not the cut): the read-0 case needs the other cells' read stacks
on the local and global bitlines. One run at tt: about 75 s on one thread.

## leakage (tools/gen_leakage.py: the array alone, then the whole macro, one circuit)

The deck holds one bench-only copy of the macro whose array ports pass through resistor
switches (1 ohm closed, 1e18 ohm open). Part 1, the array alone: every WWL and RWL at VSS, the
32 LRBLs held at VDD by one source, each column's WBL and WBLB shorted into one floating node
as when equalized, cells in checkerboard (`.ic`). It starts from an operating point solved with
gmin 1e-15, the settled state, and runs 1 s with steps up to 10 ms.
`leak_per_bit_na = (I(VDDA) + I(LRBL source)) / 256` over the last window [R7, R11];
`leak_cell_na` and `leak_read_na` are its two parts; `settle_pct` is the change of the leakage
between the windows 0.05-0.1 s and 0.5-1 s (project row leakage_settled, at most 5 %). Part 2,
after alterparam and reset swap the switches: the whole macro, idle, pins through the kit's
cells (CLE high, strobes, RDE, address and data low): `macro_idle_na` is I(VDD) + I(VDDA),
`macro_array_na` its VDDA part, `macro_settle_pct` its settling. `state_errors` counts cells
that did not keep their state; it must be 0. Row: leak_per_bit_na at most 1.0 nA (ff_hot the
specified corner). One run: 2.5 to 3.5 minutes on one thread, 7 at fs_hot (gmin stepping of
the array's operating point), 2.63 GB (doc/failures.md, F10).

## review_cases (tobline_macro_cut, 6 cycles, 122 ns)

The design review's cases on the cut, nominal devices, one run a corner (tools/gen_rw.py):
power-up with the write latch W high and a 0.2 fC kick into DONEB (P8; doc/failures.md, F17),
two idle cycles; a write with RWLS 3 ns early and one with RWLS falling 0.3 ns after it rose,
before LDR (P2); a write whose RA0, CA and DIN move at 10 ns (P11); a read with a 300 ps pulse
on DRN and WWLS (P7). Judged: pu_stuck (row review_powerup) and p2_flips (row
review_rwls_early); printed: pu_recover_ns, pu_pulses, p11_flips, p7_write.
