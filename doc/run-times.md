# Run times and step independence of the sign-off benches

The plan's simulation budget (architecture, Benches; design review R8, R13, R17, R25): CI may
run on 2 cores within 120 minutes, so the whole `.ci/run` is at most 180 core-minutes of
simulation and at most 40 minutes on this 8-core machine; a pattern run at most 7 minutes at one
corner on one thread; a half-select sample at most 15 s; a write-margin sample at most 3 s; one
macro in memory at a time in every deck, so that 8 workers fit in 24 GB.

Every run named here is `signoff sim signoff/tobline.toml BENCH ... --out build/NAME` or
`signoff run`, on the commit given, on this machine (8 cores, 23.5 GiB), one ngspice thread a
run, with other runs beside it; times are wall times of each run from its run folder
(`python3 tools/run_times.py build/NAME`).

## Step independence (third release; design review R23)

Each deck form was run once with its step halved (benches/step/, tools/half_step.py: the
transient's step, and so its largest step, halved and nothing else changed) beside the ordinary
deck, at tt and at the corner nearest the form's limit. Tolerances, stated before the runs: a
count (errors, flips) equal; an energy or a power within 2 %; leakage within 2 %; the dip within
0.5 point of VDDA; a timing interval within 0.15 ns (the thinnest judged interval keeps more:
wwl_before_drni 0.15 ns at fs_hot over 40 samples, write_done_margin 0.28 ns). Runs step_tt and
step_ss are of commit 961e894; step_lim_ff_hot, step_lim_sf_cold and step_lim_ss_cold of the
same circuits (the powerup deck of commit 63232b2, whose changes are comments and the order of
its printed lines). The pattern form driven by the sequencer's synthesised netlist: its 1 ns
deck is run I's (commit 3ec7e9c), its half step run stepsyn (`signoff sim signoff/tobline.toml
step_checkerboard --corner ss_cold,tt`, the same decks); after its step came down to 0.5 ns
(commit 9b79525), run pat05 is the deck and run step025 its half step at ss_cold.

| Form | Corner | Figure | Ordinary | Half step | Within | Run |
|---|---|---|---|---|---|---|
| pattern (timed pin sources) | tt | errors, pattern_errors, address_errors | 0, 0, 0 | 0, 0, 0 | equal | step_tt |
| pattern (timed pin sources) | ss_cold | errors, pattern_errors, address_errors | 0, 0, 0 | 0, 0, 0 | equal | step_ss |
| pattern (sequencer, 1 ns) | tt | checkerboard errors | 0 | 0 | equal | run I, stepsyn |
| pattern (sequencer, 1 ns) | ss_cold | checkerboard errors (pattern, address) | 86 (76, 10) | 4 (0, 4) | **not equal: the step came down** | run I, stepsyn |
| pattern (sequencer, 0.5 ns, before C8) | ss_cold | checkerboard errors | 4 | 0 | **not equal** (F23: the reads ended as Q was loaded) | pat05, step025 |
| pattern (sequencer, 0.5 ns, after C8) | ss_cold | checkerboard errors | 0 | 0 | equal | J, stepc8 |
| pattern (sequencer, 0.5 ns, after C8) | tt | checkerboard errors | 0 | 0 | equal | J, stepc8 |
| energy | tt | write_energy.energy_pj | 1.3700 pJ | 1.3540 pJ | -1.17 % | step_tt |
| power | tt | power.avg_uw | 51.953 uW | 51.844 uW | -0.21 % | step_tt |
| leakage | tt | leak_per_bit_na | 1.5314e-4 | 1.5119e-4 | -1.27 % | step_tt |
| leakage | ff_hot | leak_per_bit_na | 9.6852e-3 | 9.6810e-3 | -0.04 % | step_lim_ff_hot |
| leakage | tt, ff_hot | state_errors; settle_pct | 0; 0.0248, 0.00058 % | 0; 0.0046, 0.0011 % | equal; both far under the 5 % row | step_tt, step_lim_ff_hot |
| half_select (nominal) | tt | flips, flips_skew; dip_pct | 0, 0; 95.857 | 0, 0; 95.805 | equal; -0.05 point | step_tt |
| half_select (nominal) | tt | intervals (ns): ldr_margin, wwl_to_drn, write_done, drn_to_eq, ld_to_wwl | 0.715, 0.314, 0.846, 1.983, 2.374 | 0.706, 0.306, 0.796, 2.117, 2.354 | at most 0.134 ns (drn_to_eq) | step_tt |
| half_select (nominal) | sf_cold | flips; dip_pct | 0; 95.376 | 0; 95.341 | equal; -0.04 point | step_lim_sf_cold |
| half_select (nominal) | sf_cold | intervals (ns): ldr_margin, wwl_to_drn, write_done, wwl_to_eq | 1.068, 0.932, 0.871, 2.126 | 1.072, 0.936, 0.868, 2.124 | at most 0.006 ns | step_lim_sf_cold |
| powerup | tt | errors; release_idle_ns | 0; 1.011 | 0; 0.978 | equal; 0.033 ns | step_tt |
| powerup | ss_cold | errors; release_idle_ns | 0; 1.985 | 0; 1.978 | equal; 0.007 ns | step_lim_ss_cold |

Every form meets its tolerance but one: the pattern deck driven by the sequencer, at ss_cold,
where the reads ended as the sequencer loaded Q (doc/failures.md, F23), so that the
integration's error decided bits. Its step came down to 0.5 ns (commit 9b79525), where it still
moved (run pat05 against run step025, `signoff sim signoff/tobline.toml checkerboard --corner
ss_cold` and the same deck at 0.25 ns); plan change C8 then moved the reads some 1.7 ns ahead of
Q's load, and at 0.5 ns and 0.25 ns the deck agrees at ss_cold and tt (runs J and stepc8,
`signoff sim signoff/tobline.toml step_checkerboard --corner ss_cold,tt` on commit 2d76e50). A
first try of C8 (a delay cell before each latch, the command 5 ns before the edge; not
committed, its figures withdrawn) lost the same words at both steps at ss_cold: a circuit's
failure, not the step's, mended before commit 2d76e50 (doc/plan-changes.md, C8). The energy
figure moves most (1.2 %, against a write energy 37 % over its limit and a saving 12 points
under its own): the step cannot move either energy row's verdict. The half step costs little
where pin edges set the steps (a pattern run 715 against 682 s at tt, 775 against 678 s at
ss_cold; the energy deck 278 against 269 s), and most in the powerup deck (277 against 173 s).

**The write wordline's poly in the full array (R23).** The cut (tobline_cut), on which
half_select, read_access, review_cases and model_read_access judge the write's and the read's
timing, carries each write wordline's poly (4.0 kohm across a row) at a largest step of 0.1 ns;
the full array of the pattern, energy, power, leakage and powerup decks keeps one node a row
(doc/failures.md, F19). What its absence moves: in those decks a real row's far cells open and
close with its driver, while the replica write row, which ends the write, carries the poly; so
the full array's write pulse is the cut's plus the row's RC delay at its far end, a little
longer than a real row gets. That makes the pattern decks slightly optimistic about a far cell's
write (which the cut's row write_done_margin judges instead, every sample, every corner) and
slightly pessimistic about half-select disturb and energy (a longer pulse); by how much was not
measured. The poly was not put back: F19's failure came with it at the 1 ns step, and no run
here shows a step within the CI bound at which the full array with the poly is step-independent.

## Run times of run J (third release)

Run J, `bash .ci/run` on a clean clone of commit 2d76e50, 3,427 s (57.1 minutes), 7 workers
(`python3 tools/run_times.py` on its build folder):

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

The pattern runs dominate: 21.4 to 23.8 minutes each, since they carry the sequencer's gates at
the default reltol (F21) and a 0.5 ns largest step (F23), and at 3.0 GiB each they leave room
for 7 workers only. Run I, on commit 3ec7e9c with the pattern decks at a 1 ns step, took 3,124 s
(52.1 minutes) and 343.3 core-minutes, its pattern runs 20.5 to 29.3 minutes: halving the step
cost the pattern runs little, since the pin edges and the macro's own events already set most
steps. Not met: 40 minutes, 180 core-minutes, 7 minutes a pattern run (signoff/pending,
run_budget).

## Earlier releases, in short

The second release brought the sign-off from 239 core-minutes (run C) to 227 to 252 (runs G and
H), and every deck to one macro in memory:
- energy_vs_writeback runs its two macros one after the other (tools/energy_vs_writeback.py),
  each deck on the corner's models and cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; the
  one-circuit deck had held 5.3 GB (doc/failures.md, F8, F10).
- The one-macro decks set the cells by `.ic` on Q alone: each `.ic` node costs the transient's
  operating point a pass over every node in each Newton iteration. The leakage bench keeps Q and
  QB, since its settled figure moved by 3 % at ss_cold with Q alone.
- The Makefile gives signoff one worker per 2.7 GB, no more than the cores: 8 here.
- half_select starts its first write 1 ns after the operating point.
- read_access runs on the cut (design review R19), as model_read_access's path run does.
- Solver options (Gear integration, bypass off, a 2 ns largest step, looser abstol, rshunt) were
  tried on scratch copies of the pattern deck and not adopted; those runs were not committed and
  their figures are withdrawn (design review R24). What stands: a pattern run is some 50,000
  Newton iterations, about 7 an accepted time point, set by the pin edges and the macro's own
  events, a third dearer each on the extracted cells than on the schematic (the extraction's
  12,600 capacitors); 7 minutes a run would need some 40 % fewer or cheaper iterations.

The energy decks' largest step (1 ns) was found in the second release to move write energy by up
to about 2 % on scratch copies (not committed; withdrawn); the half-step run above, of a
committed deck, measures it at 1.2 %.
