# Read-path and write-interlock benches

`tools/gen_rw.py` writes the three decks below (run it from the project's root; the decks say
they are generated). Pin stimulus comes from `tools/stim.py`, so the cycles follow the plan's
timing table at 50 MHz. Every measure resolves whatever the circuit does: a crossing is taken on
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
| wwl_to_drn_ns | WWL0 fall to DRNI fall (close before the drive stops) |
| drn_to_eq_ns | DRNI fall to CLEI rise (drive stops before equalize) |
| wwl_to_pch_ns, wwl_to_pch_skew_ns | WWL0 fall to PCHBT fall (precharge after the wordline closes), worst write and write 2 |

The interval figures are the worst of the two writes, positive in the right order. One run at
tt: about 15 s on one thread (a mismatch sample the same).

## read_access (tobline_macro, 5 cycles, 106 ns)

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

## leakage (tobline_array alone and tobline_macro, 50 ns idle)

The array alone: cells in checkerboard (`.ic`), every WWL and RWL at 0, the 32 LRBLs held at
VDD by one source, each column's WBL and WBLB shorted into one floating node as when equalized.
`leak_per_bit_na = (I(VDDA) + I(LRBL source)) / 256`, averaged over 20 to 50 ns of a transient
that starts from the written state [R7]; `leak_cell_na` and `leak_read_na` are its two parts
(latch and write access; read stacks). The same netlist holds the whole macro, idle (CLE high,
strobes, RDE, address and data low), checkerboard: `macro_idle_na` is I(VDD) + I(VDDA) and
`macro_array_na` its VDDA part. `state_errors` counts cells of either that did not keep their
state (a failed operating point would leave them metastable); it must be 0. Row: leak_per_bit_na
at most 1.0 nA (ff_hot the specified corner). One run at tt: about 100 s on one thread (most of it the macro).
