# Crossings of the specification's ranges beside the locked corners

The locked corners pair a slow process with low supply and cold, a fast one with high supply and
hot. The specification's ranges (1.14 to 1.32 V, 0 to 70 C) also allow the three crossings
below. Each block's short bench was run once at each, outside CI, with nominal devices, on the
third release's circuits (the clear included, the drawn bitcell and slice extracted): interlock
(the half_select deck, nominal: every leaf of the write on the cut), read_access (the read path,
on the cut), leakage (the array and the macro idle) and powerup (the whole macro through the
clear). Runs cross_ss_cold_vdd_1.32, cross_ff_hot_vdd_1.14 and cross_ss_cold_temp_70:
`signoff sim signoff/tobline.toml interlock read_access leakage powerup --corner C --at X`,
commit 63232b2, 2026-12-24.

The IP uses no kit resistor or capacitor (its capacitors are ideal wire loads in the schematic,
the wordline's poly is a resistance of the level above, and the transistors are nfet_01v8 and
pfet_01v8 alone), so no passive crossing (res or cap against process) applies beyond the res and
cap settings that each named corner carries.

| Crossing | Corner and setting | flips | dip % VDDA | ldr_margin ns | wwl_to_drn ns | write_done ns | write_end ns | ld_to_wwl ns | wwl_to_eq ns |
|---|---|---|---|---|---|---|---|---|---|
| slow process, 1.32 V, 0 C | ss_cold, --at vdd=1.32 | 0 | 94.3 | 0.89 | 0.41 | 1.03 | 9.38 | 2.50 | 2.00 |
| fast process, 1.14 V, 70 C | ff_hot, --at vdd=1.14 | 0 | 96.9 | 0.48 | 0.15 | 0.66 | 7.42 | 1.90 | 3.51 |
| slow process, 1.14 V, 70 C | ss_cold, --at temp=70 | 0 | 95.5 | 1.46 | 0.57 | 1.21 | 12.78 | 3.79 | 1.47 |

| Crossing | access ns | leak_per_bit nA | settle_pct % | macro_idle nA | state_errors | powerup errors | release_idle ns |
|---|---|---|---|---|---|---|---|
| slow process, 1.32 V, 0 C | 2.66 | 2.21e-5 | 0.26 | 0.089 | 0 | 0 | 1.05 |
| fast process, 1.14 V, 70 C | 2.13 | 8.35e-3 | 0.0010 | 787.7 | 0 | 0 | 0.78 |
| slow process, 1.14 V, 70 C | 3.87 | 1.08e-3 | 0.0036 | 18.2 | 0 | 0 | 1.41 |

Every figure meets its row's limit (or, for the project's own rows, is above 0) at the three
crossings with nominal devices, so no crossing became a row of its own. The thinnest is
wwl_to_drn at the fast process and 1.14 V (0.15 ns), as thin as at fs_hot, where the locked
corners judge it over 40 samples. Mismatch was not run at the crossings, nor write_margin (the
specification sets it at 1.14 V, 0 C, every process), nor the pattern and energy benches.
