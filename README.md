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
macro (a self-timed write), drew the bitcell, the LSBD slice and the 16 x 16 core, and runs
every bench on them extracted. The third release adds a clear pin, CLR, which defines power-up
(the second release's review found the self-timed write stuck with a wordline open when the
macro starts from its operating point, design review R21) and stops the equalize under an open
row when a clear lands mid-write (R30); the sequencer, which drives CLR from its reset and
drives the pattern benches from its synthesised gates; the timed model, whose read access is
checked against the extracted critical path at every corner; rows at 3 sigma on the write's
hazards (R22); a half-step run of every deck form (R23); and documents that cite committed runs
only (R24). Write energy still misses both of its rows; the fourth release takes it up (R20).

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
 | tobline_seq: command latches, strobe flops,  |
 | decoder-settle delay, reset -> CLR, Q latch  |
 +-+-------------------------------------------^+
   | RA CA DIN CLE DRN RDE WWLS RWLS CLR       | DOUT
 +-v-------------------------------------------+-+
 | tobline_macro (above)                          |
 +------------------------------------------------+
```

## Results

Run J is `bash .ci/run` on a clean clone of commit 2d76e50, 2026-12-24, 7 workers: the bitcell
and the LSBD slice drawn and simulated extracted (capacitance), the write wordline's poly in the
cut, the other blocks schematics with estimated wire loads ("met on the schematic" in signoff's
table). It ended in 3,427 s (exit 0) with SIGNOFF OPEN for tobline, every row met but the two
energy rows on the open list; SIGNOFF PASS for tobline_bitcell, tobline_lsbd and tobline_core;
all four planted faults caught. Against run I (commit 3ec7e9c) it carries plan change C8, the
sequencer's strobes loaded from latched commands one delay cell after the edge, which mended the
reads that the pattern benches lost at ss_cold (doc/failures.md, F23), and the write wordline
opened two inverter delays later, which mended dip_3sigma (F25).

| Row | Limit | Figure | Where | Run | Status |
|---|---|---|---|---|---|
| function_checkerboard | 0 bits | 0 bits | five corners, driven by the sequencer's synthesised netlist from its reset | J | met |
| function_inverse | 0 bits | 0 bits | five corners, as above | J | met |
| write_energy | at most 1.0 pJ | 1.378 pJ a write (1,350.4 fJ VDD, 27.9 fJ VDDA), drawn cells extracted | tt | J | **not met** (signoff/pending) |
| energy_vs_writeback | at least 35 % | 22.44 % (Tobline 1,378.3 fJ, reference 1,777.1 fJ; its driver not drawn, so conservative, R26) | tt | J | **not met** (signoff/pending) |
| half_select | 0 cells | 0 flips | 5 corners x 40 samples | J | met |
| write_margin | mean - 3 sigma at least 100 mV | 251.6 mV worst (fs, 1.14 V, 0 C) | 40 samples a process | J | met |
| read_access | at most 10 ns | 5.213 ns (ss_cold), 1.443 ns (ff_hot); on the cut | five corners | J | met |
| leakage | at most 1.0 nA | 0.0097 nA (ff_hot) | five corners | J | met |
| power | at most 100 uW | 52.14 uW | tt | J | met |
| model_read_access | at most 15 % | 2.85 % worst (ss_cold: model 5.064 ns, path 5.213 ns) | five corners | J | met |
| sequencer_bench | 0 | 0 failures | RTL, model at tt and ss_cold | J | met |
| sequencer_setup, sequencer_hold | at least 0 ns | 0.295 ns (slow), 0.175 ns (slow), 5 % derate; the address 0.398 ns ahead of the strobes at the fast corner | ss_n40C_1v28, ff_n40C_1v56 | J | met |
| sequencer_violations | 0 | 0 (DRC, antenna, unrouted); strobes straight from flip-flops (strobe_gates 0) | routed | J | met |
| model_access (project, R18) | at most 10 ns | 5.064 ns (ss_cold) | five corners | J | met |
| powerup_clear (project, R21, R30) | 0 | 0 errors; from the clear-less operating point (W at 0.976 V at ss_cold); release to idle 1.92 ns at most | five corners, nominal | J | met |
| ld_before_wwl (project, R22) | mean - 3 sigma above 0 ns | 1.171 ns worst (ff_hot) | 5 corners x 40 samples | J | met |
| eq_after_wwl (project, R22) | mean - 3 sigma above 0 ns | 1.433 ns worst (ss_cold) | 5 corners x 40 samples | J | met |
| dip_3sigma (project, R22) | mean - 3 sigma at least 60 % | 72.79 % (ss_cold), 73.18 % (sf_cold), 87.6 % or more elsewhere | 5 corners x 40 samples | J | met (F25) |
| half_select_rwl_early (project) | 0 cells | 0 flips | 5 corners x 40 samples | J | met |
| interlock_dip (project) | at least 75 % of VDDA | 93.37 % (ss_cold) | five corners, nominal | J | met |
| leakage_settled (project) | at most 5 % | 0.254 % (ss_cold) | five corners | J | met |
| ldr_margin (project, R12) | more than 0 ns | 0.123 ns worst (ff_hot) | 5 corners x 40 samples | J | met |
| wwl_before_drni (project, R12, P5) | more than 0 ns | 0.035 ns worst (ff_hot) | 5 corners x 40 samples | J | met, thin |
| write_done_margin (project, C6) | more than 0 ns | 0.091 ns worst (sf_cold) | 5 corners x 40 samples | J | met, thin |
| write_end (project, C6) | at most 19 ns | 18.92 ns worst (ss_cold) with the strobes 1.5 ns after the edge; after the 20 ns cycle at ss_cold with the sequencer's strobes | 5 corners x 40 samples | J | met, thin |
| wordline_pulses (project, C6) | 0 | 0 | 5 corners x 40 samples | J | met |
| ld_level (project, P3) | at least 75 % | 99.90 % worst (ff_hot) | 5 corners x 40 samples | J | met |
| review_rwls_early, review_powerup (project, P2, P8) | 0 | 0 | five corners, nominal | J | met |
| tobline_bitcell, tobline_lsbd, tobline_core (analog configurations) | DRC, LVS, own rows | SIGNOFF PASS each | | J | met |

The three thin rows: wwl_before_drni and write_done_margin are each the worst of 200 samples.
wwl_before_drni was as thin before this release's changes (0.028 ns at fs_hot in run I);
write_done_margin's thinnest sample is the draw's, not the wordline delay's (the same samples
without the delay gave 0.091 ns too, run dipctl, doc/failures.md F25); write_end's 0.08 ns
under its 19 ns is the wordline delay's cost at ss_cold (F25).

Also run, not judged: the same patterns from the plan's timed pin sources (benches
checkerboard_timed, inverse_timed) with 0 errors at tt and ss_cold (checkerboard, runs step_tt
and step_ss); the pattern deck at half its step after plan change C8 (run stepc8: 0 bits wrong
at 0.25 ns at ss_cold and tt, as at 0.5 ns in run J); the read's timing at the sequencer's Q
flip-flops at ss_cold (bench checkerboard_probe, run probe, the synthesised netlist with an
ideal clock edge on CLK: DOUT 1.80 ns ahead of Q's clock, RWLS 3.63 ns after the edge; 0.25 ns
behind it before C8, run probe_old, doc/failures.md F23; the routed block's clock trees delay
the strobes further, F22); the sequencer's routed netlist on the checkerboard
(checkerboard_routed: 0 bits wrong at ss_cold, tt, ff_hot and fs_hot, 24 at sf_cold, runs probe
and routed4; signoff/pending, sequencer_routed; doc/failures.md F22); the static full-swing
driver and a random order (datasheet section 7); the crossings of the supply and temperature
ranges (doc/crossings.md); each deck form at half its step (doc/run-times.md). The datasheet is
doc/datasheet.md.

Run times of run J (`python3 tools/run_times.py` on its build folder: each run's wall time,
one ngspice thread a run, 7 workers side by side); the whole `.ci/run` took 3,427 s (57.1
minutes):

| Bench | Runs | Shortest | Median | Longest | Core-minutes |
|---|---|---|---|---|---|
| checkerboard | 5 | 1337 s | 1356 s | 1426 s | 114.0 |
| inverse | 5 | 1283 s | 1317 s | 1374 s | 109.8 |
| half_select | 200 | 15 s | 20 s | 30 s | 69.4 |
| powerup | 5 | 177 s | 184 s | 195 s | 15.4 |
| energy_vs_writeback | 1 | 646 s | 646 s | 646 s | 10.8 |
| leakage | 5 | 61 s | 83 s | 160 s | 8.0 |
| faults/slow_rwl_driver_model/run/spec/model_read_access | 5 | 46 s | 91 s | 101 s | 7.0 |
| review_cases | 5 | 50 s | 62 s | 86 s | 5.4 |
| power | 1 | 320 s | 320 s | 320 s | 5.3 |
| write_energy | 1 | 317 s | 317 s | 317 s | 5.3 |
| model_read_access | 5 | 54 s | 62 s | 71 s | 5.2 |
| faults/slow_rwl_driver/run/spec/read_access | 5 | 33 s | 55 s | 63 s | 4.4 |
| read_access | 5 | 34 s | 37 s | 38 s | 3.0 |
| write_margin | 200 | 1 s | 1 s | 1 s | 2.8 |
| faults/no_clei_interlock/run/spec/interlock | 5 | 14 s | 33 s | 35 s | 2.5 |
| sequencer_flow | 1 | 115 s | 115 s | 115 s | 1.9 |
| interlock | 5 | 18 s | 20 s | 21 s | 1.6 |
| sequencer_tb | 1 | 4 s | 4 s | 4 s | 0.1 |
| faults/seq_wwls_in_read/run/spec/sequencer_tb | 1 | 3 s | 3 s | 3 s | 0.1 |
| **sum** | 461 | | | | **371.9** |

Not met: 40 minutes on this machine (57.1 for the whole `.ci/run`), 180 core-minutes (371.9)
and a pattern run within 7 minutes (21.4 to 23.8): the pattern runs carry the sequencer's
gates at the default reltol (F21) and a 0.5 ns largest step (F23) and hold 3.0 GiB each, so
`make test` runs 7 workers. signoff/pending holds this as run_budget, with the attempts. Run I
(commit 3ec7e9c, the pattern decks at a 1 ns step) took 52.1 minutes and 343.3 core-minutes
(doc/run-times.md).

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
- `flow/`: the sequencer's flow configuration and constraints; `tools/seq_flow.py` runs Yosys
  and the stock OpenROAD flow and prints the sign-off figures (bench sequencer_flow).
- `tests/seq/`, `tests/cases/`: the sequencer's self-checking bench and its vectors
  (`tools/seq_tb.py`, bench sequencer_tb); `tests/model/`: the model's read bench, run by
  `tools/model_read_access.py` (bench model_read_access).
- `benches/`: plain ngspice decks, generated by `tools/gen_*.py` from the pin timing in
  `tools/stim.py` or, for the pattern benches, from the sequencer's commands
  (`tools/seqstim.py`); `benches/ref/`: the write-back and static references (bench parts, not
  product); `benches/step/`: each deck form at half its step (`tools/half_step.py`);
  `benches/powerup.sp`: power-up through the clear (`tools/gen_powerup.py`);
  `benches/checkerboard_probe.sp`: the checkerboard cut after one read, printing that read's
  timing at the sequencer's Q flip-flops.
- `tools/run_times.py`: the run-time table of a sign-off, from its run folders.
- `signoff/tobline.toml`: the configuration (includes the locked `signoff/tobline.limits.toml`);
  `signoff/pending`: what is not met or not built yet.
- `doc/`: the datasheet (`datasheet.md`, with its plots from `doc/plots.py`), the review table
  (`design_review.rst`), design failures (`failures.md`), the energy ledgers by block and by net
  (`energy.md`, `energy-nets.md`), the plan's changes (`plan-changes.md`), the crossings
  (`crossings.md`), run times and step independence (`run-times.md`) and bench notes
  (`benches-rw.md`).
- `layout/tobline_core.py`: the drawn core (klayout.db; `make gds` writes build/gds/), with its
  configurations `signoff/tobline_bitcell.toml`, `signoff/tobline_lsbd.toml`,
  `signoff/tobline_core.toml`; `doc/layout.md`, `doc/tobline_core.png` and
  `doc/tobline_lsbd.png`.
- `tests/faults/`: planted faults (patches applied by the sign-off to a copy): the CLEI
  interlock removed (R1), a slow read-wordline driver (R18, aimed at read_access and at the
  model's own read access), the bitcell's Q gate contact left out of the drawing, and the
  sequencer's WWLS raised in reads.
- `tests/variants/`: circuit variants that a document's comparison rests on, applied by hand to
  a copy (their first lines say how): the wordline delay's control of doc/failures.md F25.
