# Crossings of the specification's ranges beside the locked corners

The locked corners pair a slow process with low supply and cold, a fast one with high supply and
hot. The specification's ranges (1.14 to 1.32 V, 0 to 70 C) also allow the crossings below. Each
block's shortest bench was run once at each, outside CI, with nominal devices, on the netlist of
commit a00fd41 (the second release's circuits, before the pins were driven by standard cells):
half_select (every leaf of the write: wordline driver, column select, LSBD, local read, replica,
bitcell; on the cut), read_access (the read path to the sense stage; whole macro) and
write_margin (the bitcell). Runs: `signoff sim build/lead/trial.toml hs ra wm --corner C --at X
--samples 0`, a trial configuration of the lead's that includes signoff/tobline.toml and names
copies of the half_select and read_access decks of commit 635583b (not committed), 2026-12-23.

The IP uses no kit resistor or capacitor (its capacitors are ideal wire loads in the schematic,
and the transistors are nfet_01v8 and pfet_01v8 alone), so no passive crossing (res or cap
against process) applies beyond the res and cap settings that each named corner carries.

| Crossing | Corner and setting | flips | dip % VDDA | ldr_margin ns | wwl_to_drn ns | access ns | write margin mV |
|---|---|---|---|---|---|---|---|
| slow process, 1.32 V, 0 C | ss_cold, --at vdd=1.32 | 0 | 94.9 | 0.46 | 1.20 | 2.40 | 477 |
| fast process, 1.14 V, 70 C | ff_hot, --at vdd=1.14 | 0 | 98.7 | 0.22 | 1.01 | 1.89 | 442 |
| slow process, 1.14 V, 70 C | ss_cold, --at temp=70 | 0 | 98.9 | 0.73 | 1.84 | 3.45 | 384 |

The leakage bench (tools/gen_leakage.py, pins through the kit's cells) at the same crossings,
on commit a00fd41's circuits with the benches of the working tree that became commit 614b8cc
(`signoff sim signoff/tobline.toml leakage --corner C --at X`, 2026-12-23):

| Crossing | leak_per_bit nA | settle_pct % | macro_idle nA | state_errors |
|---|---|---|---|---|
| slow process, 1.32 V, 0 C | 1.89e-5 | 0.011 | 0.085 | 0 |
| fast process, 1.14 V, 70 C | 8.38e-3 | 0.0012 | 774.7 | 0 |
| slow process, 1.14 V, 70 C | 1.07e-3 | 5.1e-5 | 17.8 | 0 |

Every figure meets its row's limit (or, for the project's own rows, is above 0) at the three
crossings with nominal devices, so no crossing became a row of its own. Mismatch was not run at
the crossings; the locked corners carry it.

## Again on the final circuits (self-timed write, drawn bitcell and slice extracted)

`signoff sim signoff/tobline.toml half_select read_access --corner C --at X --samples 0`,
commit 365ba2a plus the redrawn slice, runs cross_x1 to cross_x3, 2026-12-23 (nominal devices):

| Crossing | flips | dip % VDDA | ldr_margin ns | wwl_to_drn ns | write_done ns | write_end ns | access ns |
|---|---|---|---|---|---|---|---|
| slow process, 1.32 V, 0 C | 0 | 92.7 | 0.89 | 0.65 | 1.05 | 9.24 | 2.65 |
| fast process, 1.14 V, 70 C | 0 | 96.6 | 0.48 | 0.41 | 0.66 | 7.31 | 2.12 |
| slow process, 1.14 V, 70 C | 0 | 94.9 | 1.46 | 0.92 | 1.21 | 12.63 | 3.86 |

Every figure meets its row at the three crossings; write_margin and leakage were not run again.
