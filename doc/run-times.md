# Run times of the sign-off benches

The plan's simulation budget (architecture, Benches; design review R8, R13, R17): the whole
`.ci/run` at most 180 core-minutes of simulation and at most 40 minutes on 8 cores; a pattern
run at most 7 minutes at one corner on one thread; a half-select sample at most 15 s; a
write-margin sample at most 3 s; one macro in memory at a time in every deck, so that 8
workers fit in 24 GB.

## How each figure was taken

Each run is `signoff sim signoff/tobline.toml BENCH --corner C --out build/pins/NAME`, one
ngspice thread, with the decks as the generators write them on 2026-12-23 (pins through the
kit's cells, tools/stim.py). Wall time is signoff's whole run (netlist, model load,
simulation, measures); peak memory is the ngspice process's VmHWM, read every 2 s. The
machine was never quiet: the other sessions of the project ran 3 to 9 ngspice processes
beside these, so the times are upper bounds, up to three times the quiet figure (run o_base
below spent 31 ms a Newton iteration, against 10 ms in cb_tt on the same deck kind an hour
earlier). Runs are named by their --out folder.

| Run | Bench, corner | Wall | Peak memory | Result |
|---|---|---|---|---|
| ra_tt2 | read_access, tt | 73 s | 2.65 GB | access_ns 2.485 (ideal pins, run ra_old_tt on the same netlist: 2.402, 75 s) |
| cb_tt | checkerboard, tt (133 cycles) | 522 s | 2.65 GB | errors 0 of 264 bits; 50,700 Newton iterations, 8,239 time points |
| inv_tt | inverse, tt (133 cycles) | 536 s | 2.65 GB | errors 0 of 264 bits |
| hs_tt | half_select, tt, nominal | 26 s | 1.19 GB | flips 0, dip_pct 97.4 (ideal pins, hs_old_tt: 18 s, 97.4) |
| hs_ss | half_select, ss_cold, nominal | 22 s | 1.18 GB | flips 8, wwl_opened 0 (ideal pins, hs_old_ss: the same, see below) |
| pw_tt | power, tt (16 writes, 16 reads) | 343 s | 2.57 GB | avg_uw 45.6, read_errors 0 |
| ewb_tt | energy_vs_writeback, tt (two macros, 32 writes) | 1,738 s | 5.09 GB | e_tobline_fj 1,132.6, e_ref_fj 1,657.5, saving_pct 31.7, errors 0 (working tree of 05:54, not the snapshot below) |
| et32 | Tobline alone, the 32-write sequence, tt | 336 s | 2.65 GB | 1,201.3 fJ a write (VDD 1,177.8, VDDA 23.43), errors 0, flips 128 |
| et128 | Tobline alone, the 128-write sequence, tt | 1,045 s | 2.65 GB | 1,206.7 fJ a write (VDD 1,183.0, VDDA 23.67), errors 0, flips 512 |

The 32-write sequence (rows 0, 1, 8, 9: checkerboard to 16 words, then the inverse) gives
0.45 % less energy a write than the 128-write sequence over all 64 words in address order, on
the same netlist: runs et32 and et128 were made from one copy of spice/ and benches/ref/ taken
at 05:27 (build/pins/snap), with single-macro decks built from tools/gen_energy.py's own
pieces (build/pins/mk_single.py). The energy decks therefore run 32 writes. The same check of
the write-back reference (the denominator of saving_pct) was not run.

Not run here: write_energy and energy_ledger as committed (two macros, 5.3 GB each, more than
the memory this work could take on the shared machine), write_margin, leakage (its generator is being rewritten), and any
corner but tt and ss_cold.

## Runs in the whole sign-off

| Bench | Runs | Time a run | Core-minutes |
|---|---|---|---|
| checkerboard | 5 corners | 8.7 min (cb_tt, loaded) | 44 |
| inverse | 5 corners | 8.9 min (inv_tt, loaded) | 45 |
| half_select (rows half_select and half_select_rwl_early share the samples) | 5 corners x 40 samples = 200 | 0.4 min (hs_tt, loaded) | 88 |
| interlock (the half_select deck, nominal) | 5 corners, and 5 more for the fault no_clei_interlock | 0.4 min | 4 |
| write_margin | 5 corners x 40 samples = 200 | not measured here (about 1 s in the first release's run A) | about 4 |
| read_access | 5 corners | 1.2 min (ra_tt2) | 6 |
| leakage | 5 corners | not measured here | - |
| write_energy | 1 (tt) | not measured; the same two-macro deck shape as energy_vs_writeback | about 29 |
| energy_vs_writeback | 1 (tt) | 29 min (ewb_tt, loaded) | 29 |
| power | 1 (tt) | 5.7 min (pw_tt, loaded) | 6 |
| Sum | | | about 255, loaded, leakage left out |

The sum is over the budget's 180 core-minutes on a loaded machine; quiet figures are needed
before the budget can be judged met or not. The two energy decks, each with both macros in
one circuit, are the largest single item (about 58 core-minutes here) and the reason the
Makefile still gives signoff one worker per 5.5 GB.

## What is and is not met

- Pattern runs: 133 cycles (tools/gen_benches.py), with every single stuck or bridged address
  bit and every swapped pair of data bits still caught (checked on a behavioural model of the
  sequence). 8.7 and 8.9 minutes loaded, against at most 7: not shown met.
- Half-select sample: 22 to 26 s loaded, against at most 15 s: not shown met. The pin drivers
  add 30 nodes and, on the cut, an operating point that needs gmin stepping despite the
  drivers' .ic (hs_tt's log); the ideal-pin deck took 18 to 20 s at the same time.
- One macro in memory at a time: not met by write_energy, energy_vs_writeback and
  energy_ledger. The plan's means, an `.if` on a parameter chosen by `alterparam` and
  `reset`, fails in ngspice 45 with the kit's models as signoff includes them: a deck with any
  `.if` keeps the unused models (ngspice removes unused models only when there is no `.if`),
  and the kit's resistor and capacitor model cards then name parameters that the typical
  rescap files do not define (rrdl, rcrdlcon, cp1f, cl1f, ... 45 names, then tol_rdl and the
  *sw names): "Undefined parameter [rrdl]", fatal. Seen on a five-line deck with `.if (1)`
  around one resistor beside one nfet_01v8 (and on write_energy, run we_tt). Without `.if`,
  a deck cannot choose between two macros, and `remcirc` then `source` would need the second
  circuit to carry the corner's models, which only signoff supplies. The way that keeps to
  signoff's rules is a command bench that runs the two single-macro decks one after the
  other through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it needs a change of the bench entries
  in signoff/tobline.toml.
- half_select at ss_cold with nominal devices fails on the working tree of 2026-12-23 (WWL0
  never opens) with ideal pins as well as with the drivers (runs hs_old_ss, hs_ss): a change
  of the circuits under way, not of the pins.

## After these runs

- write_energy now holds Tobline alone (one macro, 2.6 GB); the static reference moved to the
  bench static_reference, which no row reads, so the sign-off run leaves it out. Run
  `signoff sim signoff/tobline.toml write_energy --corner tt --out build/lead/we_tt`
  (2026-12-23, loaded machine): energy_pj 1.131, errors 0.
- Run C, `signoff run signoff/tobline.toml -j 7` on commit 614b8cc (2026-12-23, with one other
  ngspice run beside it at its start): the rows' simulations took 2,256 s (37.6 min) of wall
  time on 7 workers, the planted faults 202 s; energy_vs_writeback (two macros) was the last
  run to end, at about 29 minutes of its own.
