# Tobline

Tobline is a 256-bit 8T SRAM line-buffer macro in SKY130 (sky130A, nfet_01v8/pfet_01v8) for the
pixel path of a CMOS image sensor: 16 rows x 16 columns, 4-bit words behind a 4:1 column
select, 50 MHz, one 1.2 V supply (1.14 to 1.32 V, 0 to 70 C). Its main figure is write energy.
In place of the usual write-back assist, which drives every write bitline of the row full-swing,
it floats the write bitlines, equalizes them without precharge, and lets a low-swing bitline
driver (LSBD) with nMOS pull-ups restore the half-selected columns to VDD - Vtn; read enable
stays low during writes (after "A 40-nm 0.5-V 12.9-pJ/Access 8T SRAM Using Low-Power Disturb
Mitigation Technique", Kobe University).

The first release put the whole macro on transistors (hand-written SPICE). The second release,
in progress, repairs what that release's review found: the write's self-timing and read path
were changed for energy and margin, and the write now ends when the macro has written it
(doc/plan-changes.md, each change reviewed before it was built); every net longer than a cell
has its wire load; the pins are driven by the kit's standard cells; the leakage bench measures
the settled state. The core is drawn (bitcell, LSBD slice and the 16 x 16 array split about
the row of slices; doc/layout.md), DRC and LVS clean, and every bench simulates the drawn
bitcell and slice extracted; the other blocks are not drawn yet and stay schematics with
estimated wire loads.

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
(VDDA feeds the bitcells alone). Inside, the write orders itself: DRN and WWLS set the write
latch W; LD valid (replica LDR), LSBD drives, WWL opens and the read wordline closes; the
replica write row's far end (DONE) closes WWL and clears W; the LSBD stops (replica WWLR), then
equalize and precharge. RA, CA and DIN are held for the whole cycle, DRN and WWLS come from
flip-flops, and the first access follows power-up by one cycle (doc/plan-changes.md, C6).

## Results

Run D is `bash .ci/run` on a clean clone of commit 8602ab5, 2026-12-23, 8 workers: the
bitcell and the LSBD slice drawn and simulated extracted (capacitance), the other blocks
schematics with estimated wire loads; about 40 minutes (1,529 s of row simulation). Its verdict
was SIGNOFF FAIL only because the planted CLEI-interlock fault no longer applied to the
changed column select; the patch was remade and is caught (interlock_dip 13.5 % at ss_cold).
Run E, the same `bash .ci/run` on a clean clone of commit ea745b0 (the remade fault patch; the
circuits of run D), ended SIGNOFF OPEN with exit 0: every failure is on `signoff/pending`, both
planted circuit faults were caught, and tobline_bitcell, tobline_lsbd and tobline_core each
passed (the layout fault caught).

| Row | Limit | Figure (run D) | Where | Status |
|---|---|---|---|---|
| function_checkerboard, function_inverse | 0 bits | 0 errors | all five corners | met |
| write_energy | at most 1.0 pJ | 1.368 pJ a write, drawn cells extracted (1,339.5 fJ VDD, 28.2 fJ VDDA) | tt | **not met** (signoff/pending) |
| energy_vs_writeback | at least 35 % | 22.30 % (reference 1,760.1 fJ; its driver not drawn); 30.0 % with both drivers as schematics (`signoff sim signoff/tobline.toml energy_vs_writeback --corner tt --schematic`, run ewb_sch) | tt | **not met** (signoff/pending) |
| half_select | 0 cells | 0 flips | 5 corners x 40 samples | met |
| write_margin | mean - 3 sigma at least 100 mV | 251.6 mV (fs, 1.14 V, 0 C) | 40 samples a corner | met |
| read_access | at most 10 ns | 5.20 ns (ss_cold); 1.44 ns and up elsewhere | all five corners | met |
| leakage | at most 1.0 nA | 0.0097 nA (ff_hot) | all five corners | met |
| power | at most 100 uW | 52.3 uW | tt | met |
| model_read_access, sequencer_* | | not built (third release) | | signoff/pending |
| half_select_rwl_early (project) | 0 cells | 0 flips | 5 corners x 40 samples | met |
| interlock_dip (project) | at least 75 % of VDDA | 91.33 % (ss_cold) | all five corners, nominal | met |
| leakage_settled (project) | at most 5 % | 0.165 % (ss_cold) | all five corners | met |
| ldr_margin (project, R12) | more than 0 ns | 0.159 ns worst (ff_hot) | 5 corners x 40 samples | met |
| wwl_before_drni (project, R12) | more than 0 ns | 0.231 ns worst (ff_hot) | 5 corners x 40 samples | met |
| write_done_margin (project, C6) | more than 0 ns | 0.081 ns worst (sf_cold) | 5 corners x 40 samples | met |
| write_end (project, C6) | at most 19 ns | 18.25 ns worst (ss_cold) | 5 corners x 40 samples | met |
| wordline_pulses (project, C6) | 0 | 0 | 5 corners x 40 samples | met |
| tobline_bitcell, tobline_lsbd, tobline_core (analog configurations) | DRC, LVS, own rows | SIGNOFF PASS each; cut capacitance within 1.1 % | | met |

Also measured, not judged: the write-margin and half-select margins above are the worst of 200
samples each. At ss_cold the lowest high node of a half-selected cell fell to 58 % of VDDA in 12
mismatch samples with the drawn cells (`signoff sim signoff/tobline.toml half_select --corner
fs_hot,ss_cold --samples 12`, run pre_e_hs, 2026-12-23; the plan's budget is 75 %; no cell
flipped), a cost of
the longer self-timed wordline pulse there (doc/failures.md, F11). The three crossings of the
supply and temperature ranges pass with the final circuits (doc/crossings.md). Energy by block
and by net: doc/energy.md, doc/energy-nets.md.

Run times (one ngspice thread a run; doc/run-times.md names each run, its load and the
agreement of every changed deck with run C). "Today" is one run at tt of the present decks on
2026-12-23, beside 2 to 7 other processes, standing for every corner; run C is the sign-off of
commit 614b8cc with 7 workers.

| Bench | Runs in the sign-off | Time a run (today, tt) | Core-minutes (today) | Core-minutes (run C) |
|---|---|---|---|---|
| checkerboard (133 cycles) | 5 | 7.1 min | 35.4 | 50.2 |
| inverse (133 cycles) | 5 | 6.4 min (7.4 at ss_cold) | 31.9 | 54.2 |
| half_select samples (rows half_select, half_select_rwl_early, ldr_margin, wwl_before_drni) | 200 | 17.9 s (11.4 to 12.1 s beside 2 runs) | 59.7 | 61.6 |
| interlock (nominal) and its planted fault | 10 | 13 to 16 s | 2.4 | 3.0 |
| write_margin samples | 200 | 0.8 s (run C) | 2.6 | 2.6 |
| read_access and its planted fault | 10 | 64 s | 10.7 | 19.9 |
| leakage | 5 | 76 s (tt), 123 s (fs_hot) | 5.9 | 12.0 |
| write_energy (one macro, 32 writes) | 1 | 3.6 min | 3.6 | 4.4 |
| energy_vs_writeback (one macro, then the other; 32 writes) | 1 | 6.7 min | 6.7 | 27.1 (two macros in one circuit) |
| power | 1 | 3.2 min | 3.2 | 4.2 |
| **sum** | 438 | | **162**, against 180 | **239** |

Met: one macro in memory in every deck of the sign-off (2.63 GB a run), so `make test` runs 8
workers; a write-margin sample under 3 s; a half-select sample under 15 s on a lightly loaded
machine (11.4 to 12.1 s). Not shown: 180 core-minutes, which today's runs meet on an estimate
(162), but which the slower runs under the sign-off's own 8 workers would pass (near 200);
no whole run was measured. Not met: a
pattern run within 7 minutes (checkerboard 7.1 to 8.5 at tt as the load rose, inverse 7.4 at ss_cold); a half-select
sample under load (17 to 19 s). Not measured: 40 minutes for the whole run with these decks
(estimated 20 to 25 minutes on 8 workers).

Run D, the whole `.ci/run` on 8 workers, took about 40 minutes; with the drawn cells extracted a
pattern run takes about 14 minutes on the loaded machine, so the table above (schematic runs)
is low for them and the budget of 180 core-minutes is not met (signoff/pending, run_budget).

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
- `doc/`: the review table (`design_review.rst`), design failures (`failures.md`), the energy
  ledgers by block and by net (`energy.md`, `energy-nets.md`), the plan's changes in this
  release (`plan-changes.md`), the crossings (`crossings.md`), run times (`run-times.md`) and
  bench notes (`benches-rw.md`).
- `layout/tobline_core.py`: the drawn core (klayout.db; `make gds` writes build/gds/), with
  its configurations `signoff/tobline_bitcell.toml`, `signoff/tobline_lsbd.toml`,
  `signoff/tobline_core.toml`; `doc/layout.md`, `doc/tobline_core.png` and `doc/tobline_lsbd.png`.
- `tests/faults/`: planted faults (patches applied by the sign-off to a copy): the CLEI
  interlock removed (R1), a slow read-wordline driver (R18) and the bitcell's Q gate contact
  left out of the drawing.
