# Run times of the sign-off benches

The plan's simulation budget (architecture, Benches; design review R8, R13, R17): CI may run on
2 cores within 120 minutes, so the whole `.ci/run` is at most 180 core-minutes of simulation and
at most 40 minutes on this 8-core machine; a pattern run at most 7 minutes at one corner on one
thread; a half-select sample at most 15 s; a write-margin sample at most 3 s; one macro in
memory at a time in every deck, so that 8 workers fit in 24 GB.

## What was changed for the budget (2026-12-23)

1. **energy_vs_writeback holds one macro at a time.** It was one deck with Tobline and the
   write-back reference in one circuit (5.1 GB, 27 minutes in run C), because an ngspice `.if`
   that could choose one macro a run is fatal with the kit's models (doc/failures.md, F10). It
   is now a command bench, `python3 tools/energy_vs_writeback.py`: it runs
   benches/write_energy.sp (Tobline alone) and then benches/writeback_reference.sp (the
   reference alone, written by tools/gen_energy.py), each on the corner's models and cells
   from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and prints the figures the one-circuit deck
   printed (e_vdd_fj, e_vdda_fj, e_tobline_fj, errors, tob_errors, tob_flips, e_ref_vdd_fj,
   e_ref_vdda_fj, e_ref_fj, ref_errors, ref_flips, saving_pct). It exits non-zero when either
   run has an ngspice error, a failed measure or a missing figure. Each run takes 2.63 GB, and
   the two together took 6 to 7 minutes at tt, against 27 minutes for the one circuit.
   The reference deck is also the bench writeback_reference (no row reads it).
2. **Cells set by .ic on Q alone.** In ngspice each .ic node costs the transient's operating
   point a walk over every node of the circuit in every Newton iteration (ZeroNoncurRow in
   ngspice's matrix load; `perf record` on the checkerboard deck put 70 % of the operating
   point's time in that loop). With Q and QB of all 256 cells set, the full macro's
   operating point took 27 to 36 s at tt; with Q alone 11 to 13 s (runs o1 and o6 below). The
   cell's own inverter sets QB in the operating point, to the same state. The one-macro decks
   (checkerboard, inverse, write_energy, writeback_reference, power, read_access, half_select)
   now set Q alone. The leakage bench keeps both: with Q alone its runs took 41 to 70 s in
   place of 76 to 123 s, but its settled leakage moved by 3.0 % at ss_cold (below), so it keeps
   the state its figures were measured from. static_reference and energy_ledger, which hold two
   macros and stay out of the sign-off, keep both too.
3. **Workers.** The Makefile gives signoff one worker per 2.7 GB, no more than the cores: 8 on
   this machine (23.5 GiB). While energy_vs_writeback held two macros it kept 5.3 GB for that
   deck and gave one worker per 2.7 GB of the rest, 7 here (doc/failures.md, F8).
4. **half_select's first write 1 ns after the operating point**, not 5 ns (tools/gen_rw.py,
   HS_START; tools/stim.py's Stimulus takes the start). The operating point is the idle state,
   so nothing moves before the pins do; the run has 467 time points in place of 507 and 4 %
   fewer Newton iterations (runs a and b of build/budget/hscmp, back to back: 2,016 against
   2,107).

Tried and not adopted, on the first 405 ns (20 cycles) of the checkerboard deck, each run by
ngspice with signoff's start-up file (`ngspice -b` on copies of signoff's run.sp in
build/budget/pat): Gear integration (+18 % time, more rejected steps); bypass off (+11 %); a
2 ns largest step (no gain: the pin edges set the steps); abstol 1e-10 with vntol 1e-5 (8.6 %
less transient time than the same deck run beside it, 2 % fewer iterations). The last, on the
whole checkerboard deck at tt (run cbtol_tt, beside cb_tt_q2, the committed deck, started
together): 492 against 508 s, 3.2 %, 47,682 against 48,648 iterations, the same counts, DOUT
samples up to 6.3 mV apart. A loosened tolerance for 3 % was left out.

## Agreement before and after, at tt

Each changed deck was run at tt after the change and compared with run C (`signoff run
signoff/tobline.toml -j 7` on commit 614b8cc, 2026-12-23), whose circuits and decks are those
of commit b006340 on which these changes were made (`git diff 614b8cc b006340` touches no file
under spice/ or benches/). ngspice is deterministic here: cb_tt_base, the old checkerboard
deck rerun today, printed run C's figures to the last digit, and write_energy printed
1131.489285 fJ in both.

| Bench (after) | Run after | Figures against run C |
|---|---|---|
| energy_vs_writeback, both cells' nodes set | ewb_cmd_tt | e_tobline_fj 1131.489 (run C 1132.638, -0.10 %), e_ref_fj 1657.237 (1657.475, -0.014 %), saving_pct 31.724 (31.665), e_vdd_fj 1107.458 (1107.817, -0.03 %), e_ref_vdd_fj 1644.381 (1643.787, +0.04 %); e_vdda_fj 24.031 (24.822, **-3.2 %**), e_ref_vdda_fj 12.856 (13.688, **-6.1 %**); errors, tob_errors, ref_errors 0, tob_flips and ref_flips 128 in both |
| energy_vs_writeback, Q alone | ewb_tt_q | e_tobline_fj 1131.489 (-0.00007 % from ewb_cmd_tt), e_ref_fj 1657.235, saving_pct 31.724; counts equal |
| checkerboard | cb_tt_q | errors, pattern_errors, address_errors 0, bits_read 264, equal; the 264 DOUT samples within 0.91 mV |
| inverse | inv_tt_q | the same counts, equal; DOUT samples within 0.91 mV |
| read_access | ra_tt_q | access_ns 2.38911 (2.38909, +0.001 %); read0_max_mv, the four flags equal |
| power | pw_tt_q | avg_uw 45.6149 equal, p_vdda_uw +0.002 %, read_errors 0 |
| half_select, nominal | hs_tt_q and hs_{ss_cold,ff_hot,sf_cold,fs_hot}_q | against run C's interlock runs (the same deck, nominal) at all five corners: counts equal, every time within 0.034 %, dip equal |
| half_select, samples 1 to 3 at tt and at ss_cold | hs_tt_s3q, hs_ss_s3q | against run C's samples of the same seeds: counts equal, times within 0.56 % (ldr_margin_ns of tt sample 3, -0.06499 against -0.06536 ns), dip equal |
| half_select with the 1 ns start, nominal at the five corners, and all 40 samples at tt and at ss_cold | hs_*_st, hs40_tt, hs40_ss_cold | counts equal in every run, times within 0.034 % (nominal) and 0.63 % (samples; the largest is ldr_margin_ns of tt sample 3, -0.06540 against -0.06499 ns), dip within 0.009 % |
| leakage with Q alone (tried, not kept) | lk_tt_q, lk_fs_q, lkc_ss_cold, lkc_ff_hot, lkc_sf_cold | leak_per_bit_na -0.36 % at tt, +2.98 % at ss_cold (1.10755e-5 to 1.14057e-5 nA), +0.16 % at sf_cold, equal within 0.001 % at ff_hot and fs_hot; macro_idle_na within 0.11 %; state_errors 0; the settle figures moved at their noise level (macro_settle_pct 0.015 to 0.033 % at ss_cold, against at most 5 %). Not within the agreement asked, so the leakage deck is unchanged |
| leakage, as committed (unchanged) | lkb_tt, lkb_fs_hot | every figure equal to run C's |

The parts from VDDA in energy_vs_writeback do not agree within 0.5 %: 0.79 fJ and 0.83 fJ a
write less with each macro alone. The judged figures (the two totals and saving_pct) agree
within 0.1 %. The array's supply carries 2 % (Tobline) and 0.8 % (reference) of the energy in
short pulses, and its integral depends on where the time points fall: in one circuit the two
macros shared the union of their time points. The Tobline run is the write_energy deck itself,
so e_tobline_fj now equals write_energy's energy_pj to every digit (run C: 1131.489 and
1132.638).

### The energy decks' time step (found here, not changed)

The energy decks run `.tran 1n`, so no step is longer than 1 ns. The same decks with a shorter
largest step (`.tran 1n 646.0n 0 T`, copies in build/budget/fine*, run as scratch benches) give:

| Largest step | Tobline e_tobline_fj (VDD, VDDA) | Wall | Reference e_ref_fj (VDD, VDDA) | Wall | saving_pct | Runs |
|---|---|---|---|---|---|---|
| 1 ns (committed) | 1131.49 (1107.46, 24.03) | 214 s | 1657.24 (1644.38, 12.86) | 189 s | 31.72 | ewb_tt_q |
| 0.25 ns | 1122.2 (1095.6, 26.66) | 216 s | 1622.8 (1607.8, 14.98) | 227 s | 30.85 | tobfine_tt, reffine_tt |
| 0.1 ns | 1112.2 (1084.5, 27.65) | 364 s | 1610.9 (1596.3, 14.57) | 318 s | 30.96 | tobfine2_tt, reffine2_tt |
| 0.05 ns | 1119.2 (1091.4, 27.74) | 597 s | not run | | | tobfine3_tt |

Tobline's energy per write moves by up to 1.7 % with the largest step (1131.5, 1122.2, 1112.2,
then 1119.2 fJ), not steadily, and the reference's by 2.8 % from 1 ns to 0.1 ns; the part from
VDDA rises from 24.0 to 27.7 fJ. The one-circuit deck of run C sat on the same 1 ns grid. So
the judged figures write_energy and energy_vs_writeback carry a time-step uncertainty of about
2 % and about one point, larger than the agreement asked of this work (which kept the 1 ns
step, so that the figures did not move); choosing the step, and whether reltol rather than the
step is what moves the figure, is for the lead, with the cost in the table.

## The 32-write sequence against the 128-write one

| Macro | 32 writes (rows 0, 1, 8, 9) | 128 writes (all 64 words, address order) | 32 against 128 | Runs |
|---|---|---|---|---|
| write-back reference (the saving's denominator) | e_ref_fj 1657.237 (VDD 1644.381, VDDA 12.856) | 1661.840 (VDD 1648.927, VDDA 12.913), ref_errors 0, ref_flips 512 | -0.28 % | ewb_cmd_tt; ref128_tt |
| Tobline, this netlist | e_tobline_fj 1131.489 (VDD 1107.457, VDDA 24.031) | 1138.424 (VDD 1114.264, VDDA 24.160), errors 0, tob_flips 512 | -0.61 % | ewb_tt_q; tob128_tt |
| Tobline, the 05:27 working tree | 1201.3 | 1206.7 | -0.45 % | et32, et128 (earlier note) |

Both macros' 32-write figures are within 1 % of their 128-write figures (design review R13), on
one netlist and the committed 1 ns step. saving_pct is 31.72 % on 32 writes and 31.50 % on 128
writes (1 - 1138.424 / 1661.840): the short sequence reads 0.22 point high. The 128-write decks
are the committed generator's `python3 tools/gen_energy.py --words 64 --out build/budget/w64`,
run through a scratch configuration that includes signoff/tobline.toml and adds them as
benches (build/budget/ref128.toml); ref128_tt ran before the change to Q alone, tob128_tt
after it (the change moves these energies by 1e-6 of their value).

## Runs

Every run is `signoff sim signoff/tobline.toml BENCH --corner C -j 1 --out build/budget/NAME`
(the 128-write and shorter-step decks: `signoff sim build/budget/ref128.toml ...`, a scratch
configuration) on this machine (8 cores, 23.5 GiB) on 2026-12-23, one ngspice thread. Wall is signoff's whole
run (netlist, model load, simulation, measures), peak memory the largest resident set of its
children (/usr/bin/time). The machine was never quiet: the lead and another session ran 2 to 5
ngspice processes beside these, load average 2 to 7 (given with each run). The same run took
a fifth longer as the load rose (cb_tt_q, cb_tt_q2), and run C's, under 7 workers, 1.4 times
today's, so these figures are upper bounds for a quiet machine and lower bounds for a whole
sign-off.

| Run | Bench, corner | Decks | Wall | Peak | Load | Result |
|---|---|---|---|---|---|---|
| cb_tt_base | checkerboard, tt | before (Q and QB) | 432 s (7.2 min) | 2.63 GB | 3 to 5 | as run C, bit for bit |
| hs_tt_base | half_select, tt, nominal | before | 13.4 s | 1.21 GB | under 1 | as run C's interlock at tt |
| hs_tt_s2 (-j 2) | half_select, tt, 2 samples | before | 27.3 s of CPU, 13.7 s a sample | 1.21 GB | 3 | |
| ewb_cmd_tt | energy_vs_writeback, tt | command, Q and QB | 365 s (Tobline 182 s, reference 182 s) | 2.63 GB | 3 to 5 | see the agreement table |
| ref128_tt | the reference alone, 128 writes, tt | Q and QB | 699 s | 2.60 GB | 4 to 6 | e_ref_fj 1661.840, ref_errors 0, ref_flips 512 |
| tob128_tt | Tobline alone, 128 writes, tt | after | 663 s | 2.64 GB | 4 to 6 | e_tobline_fj 1138.424, errors 0, tob_flips 512 |
| ewb_tt_q | energy_vs_writeback, tt | after | 404 s (214 s, 189 s) | 2.63 GB | 5 to 7 | |
| cb_tt_q | checkerboard, tt | after | 425 s (7.1 min) | 2.63 GB | 5 to 7 | 0 errors |
| cb_tt_q2 | checkerboard, tt, again | after | 508 s (8.5 min) | 2.63 GB | 5 to 7, with the lead's three pattern runs and cbtol_tt beside | figures as cb_tt_q, to the last digit |
| inv_tt_q | inverse, tt | after | 383 s (6.4 min) | 2.63 GB | 5 to 7 | 0 errors |
| inv_ss_q | inverse, ss_cold | after | 446 s (7.4 min; run C 818 s) | 2.63 GB | 2 to 3 | 0 errors; against run C's ss_cold run, counts equal, DOUT samples within 0.06 mV |
| ra_tt_q | read_access, tt | after | 64 s | 2.63 GB | 5 to 7 | access_ns 2.389 |
| pw_tt_q | power, tt | after | 190 s | 2.63 GB | 5 to 7 | avg_uw 45.61 |
| lk_tt_q | leakage, tt | Q alone (not kept) | 48 s | 2.63 GB | 5 to 7 | 1.51e-4 nA a bit |
| lk_fs_q | leakage, fs_hot | Q alone (not kept) | 70 s (run C: 255 s) | 2.63 GB | 2 to 4 | 8.09e-4 nA a bit; gmin stepping still |
| lkc_ss_cold, lkc_ff_hot, lkc_sf_cold | leakage | Q alone (not kept) | 41, 49, 57 s | 2.63 GB | 2 to 4 | see the agreement table |
| lkb_tt, lkb_fs_hot | leakage, tt and fs_hot | as committed (Q and QB) | 76 s, 123 s (run C: 154 s, 255 s) | 2.63 GB | 2 to 4 | as run C |
| rac_ss_cold, rac_ff_hot, rac_sf_cold, rac_fs_hot | read_access | after | 64, 60, 71, 60 s (run C: 92 to 216 s) | 2.63 GB | 2 to 4 | against run C: flags equal, access_ns within 0.0013 %, read0_max_mv within 0.1 % |
| hs_*_q | half_select, nominal, tt, ss_cold, ff_hot, sf_cold, fs_hot | after | 15.6, 13.0, 16.4, 15.5, 13.2 s | 1.21 GB | 2 to 4 | as run C |
| hs_tt_s3q | half_select, tt, 3 samples | after | 36.2 s, 12.1 s a sample | 1.21 GB | about 2 | tt sample 3 no longer needs gmin stepping |
| hs_ss_s3q | half_select, ss_cold, 3 samples | after | 34.1 s, 11.4 s a sample | 1.21 GB | about 2 | |
| hs_*_st | half_select, nominal, the five corners | after, with the 1 ns start | 25.0, 26.0, 23.5, 18.7, 20.0 s | 1.21 GB | 2 to 3, with tobfine3 beside | against run C's interlock runs: counts equal, times within 0.034 % |
| hs_tt_s3st | half_select, tt, 3 samples | after, 1 ns start | 47.3 s, 15.8 s a sample | 1.21 GB | 3 to 4 | against run C's samples: counts equal, times within 0.63 % |
| hs40_tt (-j 2) | half_select, tt, 40 samples | after, 1 ns start | 372 s, 18.6 s a sample | 1.21 GB each | about 5 (the lead's three pattern runs beside) | against run C's 40 samples: counts equal, times within 0.63 %, dip within 0.003 %; 6 of 40 samples need gmin stepping (run C: 9) |
| hs40_ss_cold (-j 2) | half_select, ss_cold, 40 samples | after, 1 ns start | 342 s, 17.1 s a sample | 1.21 GB each | about 5 | against run C: counts equal, times within 0.50 %, dip within 0.009 %; 7 of 40 need gmin stepping (run C: 9) |
| hscmp a, b | the half_select deck before and after the 1 ns start, ngspice alone, back to back | | 16.2 s, 14.7 s (ngspice's analysis 12.8 s, 11.9 s) | | about 3 | |

Operating point of the checkerboard deck alone (the transient run to 2 ns; ngspice's own
rusage, run back to back): o1 with Q and QB set, 35.6 s of analysis, 42.5 s wall; o6 with Q
alone, 13.3 s of analysis, 19.8 s wall. On 20 cycles of that deck, v0 (Q and QB) took 96 s and
w0 (Q alone) 75 s.

## Runs in the whole sign-off

Time a run: run C's per-run wall (7 workers on this machine, each run beside six others; taken
from the run folders' file times), and today's figure of the changed deck (at tt unless the
column says otherwise; one run beside 2 to 5 others), which stands for every corner (in run C the pattern runs at other corners took
0.96 to 1.43 times the tt run, read_access and leakage 0.47 to 1.66 times). Core-minutes: runs
times the time a run.

| Bench | Runs | Run C, a run | Run C, core-min | Today, a run | Today, core-min |
|---|---|---|---|---|---|
| checkerboard (133 cycles) | 5 | 575 to 652 s | 50.2 | 425 s | 35.4 |
| inverse (133 cycles) | 5 | 571 to 818 s | 54.2 | 383 s | 31.9 |
| half_select samples (rows half_select, half_select_rwl_early, ldr_margin, wwl_before_drni) | 200 | 15.6 to 20.7 s (corner means) | 61.6 | 17.9 s (hs40_tt, hs40_ss_cold; 11.4 to 12.1 s beside 2 runs) | 59.7 |
| interlock, and its planted fault no_clei_interlock | 5 + 5 | 14 to 26 s | 3.0 | 13 to 16 s | 2.4 |
| write_margin samples | 200 | 0.8 s | 2.6 | not rerun (deck unchanged) | 2.6 |
| read_access, and its planted fault slow_rwl_driver | 5 + 5 | 92 to 216 s | 19.9 | 60 to 71 s (all five corners) | 10.7 |
| leakage | 5 | 85 to 255 s | 12.0 | 76 s (tt), 123 s (fs_hot); the other corners scaled as in run C | 5.9 |
| write_energy | 1 | 266 s | 4.4 | 214 s (the Tobline part of ewb_tt_q) | 3.6 |
| energy_vs_writeback | 1 | 1,626 s (two macros) | 27.1 | 404 s (one macro, then the other) | 6.7 |
| power | 1 | 254 s | 4.2 | 190 s | 3.2 |
| **sum** | 438 | | **239** | | **162** |

- **180 core-minutes:** about 162 core-minutes from today's runs, each beside 2 to 7 other
  processes, against 239 measured in run C. Met on that estimate; not measured by a whole run.
  Under the sign-off's own 8 workers each run is slower: on the same decks run C's tt runs
  took 1.39 (checkerboard, 602 against 432 s) and 1.46 times (write_energy, 266 against 182 s)
  today's, and its half-select samples at tt 1.1 times (20.6 against 18.6 s), which puts the
  sum near 200. Not shown met under full load.
- **40 minutes on this machine:** not measured; no whole sign-off ran with these decks (this
  work may run at most two ngspice processes at a time). 162 to 200 core-minutes over 8
  workers is 20 to 25 minutes, and the longest single run (a pattern run, 14 minutes at most
  in run C) ends within that. Run C, with the 27-minute two-macro deck and 7 workers, took
  37.6 minutes of row simulation and 3.4 of planted faults.
- **A pattern run at most 7 minutes:** not met. Inverse 6.4 minutes at tt and checkerboard
  7.1 minutes at tt, both beside 4 to 6 other runs; inverse 7.4 minutes at ss_cold beside 2 or
  3; the same checkerboard run 8.5 minutes beside five other macro runs (cb_tt_q2); run C's,
  under 7 workers, 9.5 to 13.6 minutes. Each run spends about 10 s loading and 11
  to 13 s in its operating point; the rest is 48,600 to 49,100 Newton iterations over 7,700 to
  8,200 time points, at 6 iterations a point, set by the pin edges and the macro's own events
  (a longer largest step gains nothing, see above).
- **A half-select sample at most 15 s:** 11.4 to 12.1 s a sample beside 2 other runs, 17.1 to
  18.6 s beside 4 or 5 (hs40_tt, hs40_ss_cold), 13.7 s before the changes on a near-quiet
  machine; run C's corner means 15.6 to 20.7 s under 7 workers. Met on a lightly loaded
  machine; not under the load of a whole sign-off. Of a sample's time about 2.4 s is loading
  the kit's models, 1.5 s the operating point (more in the 6 to 7 of 40 samples that fall back
  on gmin stepping) and the rest 460 steps of at most 0.1 ns, which the crossing measures need
  (a 0.2 ns step moved them by up to 5.7 %, run t_0.2n in build/budget/prof).
- **A write-margin sample at most 3 s:** 0.8 s in run C. Met.
- **One macro in memory at a time:** met by every bench of the sign-off; each run measured
  here peaked at 2.63 GB (the cut at 1.21 GB). static_reference and energy_ledger, outside
  the sign-off, still hold two macros (5.3 GB).

## Not finished

- No whole sign-off run with these decks. Run at every corner: read_access, the nominal
  half-select deck and leakage (Q alone); at tt and ss_cold: inverse and the 40 half-select
  samples; at tt only: checkerboard, power and the energy benches.
- The leakage bench with Q alone (41 to 70 s a run) moved its settled leakage by 3 % at
  ss_cold, where the bench's own note already puts the gmin floor's effect at 24 %; it was not
  kept, and whether the figure or the time matters more is the lead's choice.
- static_reference and energy_ledger still hold two macros (5.3 GB); no row reads them.

## The extracted cells, and the budget's third attempt (2026-12-23, later)

Runs on this machine with nothing else running unless said, `signoff sim ... -j 1` (folders
under build/rb, not committed).

| Run | What | Wall | Newton iterations | Result |
|---|---|---|---|---|
| cb_ext (beside cb_sch) | checkerboard, tt, the drawn cells extracted | 701 s (11.7 min) | 50,072 over 7,903 points | 0 errors |
| cb_sch (beside cb_ext) | the same, `--schematic` | 523 s (8.7 min) | 50,361 over 7,921 points | 0 errors |
| hs, tt_sample_5 rerun alone | one half-select sample on the cut | 11.4 s: 0.2 s reading, 2.8 s subcircuit expansion, 1.1 s parsing, 1.2 s operating point, 7.1 s transient (2,010 iterations, 466 points) | | |
| ra_full_tt, ra_full_ss_cold | read_access on the full macro (the committed deck of run E) | 106 s, 134 s (beside 5 cut runs) | | access_ns 2.6005, 5.205 |
| ra_cut | read_access on the cut, the five corners side by side | 38 to 41 s | | access_ns 2.6153, 5.2134 (+0.57 %, +0.16 %) |

- **The extracted cells cost a third per iteration, not more iterations.** The checkerboard
  run takes the same 50,000 Newton iterations on the extracted and the schematic cells, at
  14.0 against 10.4 ms each. On the first 400 ns of the deck (20 cycles, build/rb copies run
  by `ngspice -b` with signoff's start-up file), the matrix load took 9.7 against 6.7 ms an
  iteration and the time-step control 4.3 against 0.8 s: the 12,600 capacitors of the
  extraction (41 a bitcell, about 130 a slice). A pattern run of 133 cycles is 7.2 iterations
  a time point; 7 minutes would need some 40 % fewer iterations or cheaper ones.
- **Solver options, tried on those 20 cycles and not adopted** (transient analysis time against
  103.5 s): bypass off 112.7 s (+9 %); rshunt=1e12 96.5 s (-7 %); abstol=1e-11 93.7 s (-9 %).
  Each loosens the solution (a shunt at every node, a tenfold current tolerance) for less
  than a tenth of the time.
- **read_access on the cut** (design review R19: the critical row and column as drawn cells,
  the others as their extracted port capacitances). The read row and the farthest column are
  whole, with that column's read-stack leakage; the figures move by at most 0.6 % (the cut's
  slowest bit is bit 0, 0.016 ns slower than bit 3, where the full macro's was bit 3). Each of
  the ten runs (five corners and the planted fault's) falls from about 110 to 40 s.
- **A pitfall met on the way:** without signoff's start-up file (`set num_threads=1`,
  `ngbehavior=hsa`, `ng_nomodcheck`), ngspice spent 35 s expanding the cut's subcircuits in
  place of 2.8 s, and the full macro's 230 s (beside three other runs); runs outside signoff
  must use that file.

Run G (the README's run-time table) is the whole `.ci/run` with these decks; its table comes from
`python3 tools/run_times.py`, which reads each run folder's start and end.
