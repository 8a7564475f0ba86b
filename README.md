# Tobline

Tobline is a 256-bit 8T SRAM line-buffer macro in SKY130 (sky130A, nfet_01v8/pfet_01v8) for the
pixel path of a CMOS image sensor: 16 rows x 16 columns, 4-bit words behind a 4:1 column
select, 50 MHz, one 1.2 V supply (1.14 to 1.32 V, 0 to 70 C). Its main figure is write energy.
In place of the usual write-back assist, which drives every write bitline of the row full-swing,
it floats the write bitlines, equalizes them without precharge, and lets a low-swing bitline
driver (LSBD) with nMOS pull-ups restore the half-selected columns to VDD - Vtn; read enable
stays low during writes (after "A 40-nm 0.5-V 12.9-pJ/Access 8T SRAM Using Low-Power Disturb
Mitigation Technique", Kobe University).

This is the first release: the whole macro on transistors (hand-written SPICE), at typical.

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

Pins: `tobline_macro RA0..RA3 CA0 CA1 DIN0..DIN3 CLE DRN RDE WWLS RWLS DOUT0..DOUT3 VDD VDDA VSS`
(VDDA feeds the bitcells alone). Inside, the write orders itself: LD valid (replica LDR), LSBD
drives, WWL opens; WWL closes (replica WWLR), LSBD stops, then equalize and precharge.

## Results

All figures are on the **schematic** (hand-written SPICE with estimated wire loads): the layout
is not drawn yet, so no figure is extracted, although the specification calls several rows
extracted. Run A is `bash .ci/run` on a clean clone (`signoff run signoff/tobline.toml`, 8
workers, commit 728ddc5, 2026-12-22); run B is `signoff sim signoff/tobline.toml BENCH
--corner C` on the design of commit "Sign-off workers limited by memory" (the same circuits
as run A; only the energy decks' cell-count sources changed), 2026-12-22, for the three
benches that run A lost to memory (doc/failures.md, F8).

| Row | Limit | Figure | Where | Run | Status |
|---|---|---|---|---|---|
| function_checkerboard | 0 bits | 0 errors of 512 bits read (pattern and addressing pass) | all five corners | A | met |
| function_inverse | 0 bits | 0 errors of 512 bits read | all five corners | A | met |
| write_energy | at most 1.0 pJ | 1.149 pJ a write (1124.5 fJ from VDD, 24.1 fJ from VDDA), 128 writes, 0 errors | tt | B | **not met** (signoff/pending) |
| energy_vs_writeback | at least 35 % | 34.75 % (Tobline 1154.6 fJ: 1132.8 VDD + 21.9 VDDA; write-back reference 1769.7 fJ: 1759.9 + 9.7), 0 errors in both | tt | B | **not met** (signoff/pending) |
| half_select | 0 cells | 0 flips | 5 corners x 40 samples | A | met |
| write_margin | mean - 3 sigma at least 100 mV | 255.0 mV (worst: fs process, 1.14 V, 0 C) | every process, 40 samples | A | met |
| read_access | at most 10 ns | 4.29 ns (ss_cold); 1.20 to 3.28 ns elsewhere | all five corners | A | met |
| leakage | at most 1.0 nA | 0.0152 nA (ff_hot); 0.18 nA at tt (see below) | all five corners | A (ff_hot, fs_hot, sf_cold), B (tt, ss_cold) | met |
| power | at most 100 uW | 45.8 uW | tt | A | met |
| model_read_access, sequencer_* | | not built (third release) | | | signoff/pending |
| half_select_rwl_early (project's own) | 0 cells | 0 flips | 5 corners x 40 samples | A | met |
| interlock_dip (project's own) | at least 75 % of VDDA | 94.3 % (ss_cold) | all five corners, nominal | A | met |

Also measured, not judged: the macro's idle current 1.32 uA at ff_hot, 2.5 nA at sf_cold
(run A); against the static full-swing driver with RDE low and no precharge (1104.1 fJ), the
strongest reference, Tobline spends 4.0 % more (write_energy, run B); in the 200 half-select samples of run A the lowest high node of a half-selected cell
fell to 70.3 % of VDDA (5 samples under the plan's 75 % budget), LDR rose before the slowest
real LD in 5 samples (worst by 1.05 ns, ss_cold) and WWL closed after DRNI fell in 4 (sf_cold):
no cell flipped, but the replica's margin is not yet robust to mismatch (signoff/pending,
replica_margin). The leakage figure at tt (0.18 nA a bit) is above ff_hot's, and its operating
point needed gmin stepping: a settling artefact of the 50 ns transient is suspected and not
yet cleared (signoff/pending, leakage_tt). The energy ledger by block is in doc/energy.md.

Run times (one ngspice thread a run; "alone" is a run with the machine otherwise idle, "in A"
is inside the 8-worker sign-off): checkerboard and inverse 11 to 14 min alone, 13 to 17 min
in A; energy_vs_writeback and write_energy 30 to 34 min (two macros, 128 writes; run B ran the two at once);
power 4 min in A; read_access about 1 min; leakage 2 to 3 min; a half-select sample 15 to 20 s
alone, up to 97 s in A; a write-margin sample about 1 s; the whole of run A 33 min.

## Set-up and use

The project needs `signoff`, the sign-off command installed on the design machines, and
ngspice, python3, make and the sky130A kit under `PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the open
list, `signoff/pending`, which `make test` prints.

    make          # the benches at typical (tt) and the table of results
    make test     # the whole sign-off (signoff run), the project's own checks, the open list

`.ci/run` installs what it uses and calls `make test`. A missing `PDK_ROOT`, or a kit other
than sky130A (`make PDK=nokit`), stops with a clear error.

## Layout of the project

- `spice/`: one leaf block a file, sizes with their reasons beside the devices:
  tobline_bitcell, tobline_wldrv, tobline_colsel, tobline_lsbd, tobline_lread,
  tobline_lreplica, tobline_sense. `spice/top/`: the levels above (array, cut, macro), generated
  by `tools/gen_levels.py` and included by the decks.
- `benches/`: plain ngspice decks, generated by `tools/gen_*.py` from the pin timing in
  `tools/stim.py`; `benches/ref/`: the write-back reference (a bench part, not product).
- `signoff/tobline.toml`: the configuration (includes the locked `signoff/tobline.limits.toml`);
  `signoff/pending`: what is not met or not built yet.
- `doc/`: review table (`review.md`), design failures (`failures.md`), energy ledger
  (`energy.md`), bench notes.
