# Review table

Each finding of the design review of the plan (R1 to R8), and each case of the second review of
the plan, with the bench, row or run that covers it and its status. Rows named `tobline:...`
are in `signoff/tobline.toml` and its locked limits; "run" names a `signoff sim` or
`signoff run` of this project. Every figure is on the schematic: the layout is not drawn yet.

| Finding | Fix in the design | Covered by | Status |
|---|---|---|---|
| R1 The write's end could equalize under an open wordline | tobline_colsel: DRNI = (DRN and LDR) or WWLR; CLEI = CLE and not DRNI and not WWLR; WWLSI = WWLS and DRNI; replica row drivers give WWLR | half_select: the first write moves CLE, RWLS, DRN and WWLS to one instant, at all five corners with 40 mismatch samples (row half_select); bench interlock, nominal, at all five corners (project row interlock_dip, at least 75 % of VDDA); planted fault tests/faults/no_clei_interlock.patch must fail interlock_dip | built; run A (`bash .ci/run` on a clean clone, 2026-12-22): half_select 0 flips in 200 samples, interlock_dip 94.3 % at worst, and the fault check passed (the planted patch failed interlock_dip). By hand before it was configured, the patch took the worst high node to 35 %, 16 % and 75 % of VDD at tt, ss_cold and fs_hot (`signoff sim ... half_select --samples 0` on a patched copy) |
| R2 DRN could rise before LD was valid | tobline_lreplica (always reads 1, twice the LRBL wire) gives LDR; DRNI needs LDR | half_select at all corners, 40 samples, with DRN and WWLS raised with RWLS; it prints ldr_margin_ns, LDR after the slowest real LD | built; nominal ldr_margin_ns 0.19 ns at ff_hot (the least) to 1.02 ns at ss_cold (`signoff sim ... half_select --corner C --samples 0`, 2026-12-22). With mismatch (run A, 200 samples) LDR rose before the slowest real LD in 5 samples (worst by 1.05 ns, ss_cold) and WWL closed after DRNI fell in 4 (sf_cold); no cell flipped. Open: signoff/pending, replica_margin |
| R3 The read had to fit the access half, not the 10 ns row | design target 5 ns at ss_cold; no slow stages in the strobe path | read_access at every corner (row read_access); the function benches driven by the sequencer's synthesised netlist at 1.14 V | read_access built; the sequencer is not built (third release), so its netlist-driven benches stand in signoff/pending |
| R4 The saving against write-back was diluted by common energy | strobes gate one predecoder (tobline_wldrv); LRBL precharge per array half (tobline_colsel, PCHBT/PCHBB); one-nMOS equalizer chosen by the ledger; quarter-size replica rows | energy_vs_writeback prints both macros' energy per supply pin (row energy_vs_writeback); energy_ledger bench and doc/energy.md | built; figures in README and doc/energy.md |
| R5 Write energy's ledger left out whole items | as R4; a complete measured ledger | write_energy prints energy from VDD and VDDA (row write_energy); doc/energy.md | built; the row's figure is on the schematic and stands in signoff/pending while unmet |
| R6 Write margin was budgeted at typical with minimum devices | access 0.42/0.30 (sigma(Vt) of a 0.84/0.15), pull-up 0.42/0.50; the write-limiting process in this kit is fs (doc/failures.md, F3) | write_margin, 40 samples at every process at 1.14 V, 0 C, prints mean and sigma (row write_margin) | built |
| R7 Leakage counted the periphery and budgeted the wrong path | VDDA feeds the bitcells alone; long pull-up gates | leakage: the idle array, LRBLs held by a source, WBL pairs floating, cells written; (I(VDDA) + I(LRBL)) / 256; also the macro's idle current (row leakage) | built |
| R8 One function bench over both patterns would not fit the run budget | one bench and row per pattern; only DOUT saved; KLU and bypass; reltol 3e-3 in the two logic-level decks (doc/failures.md, F2) | checkerboard and inverse at all five corners (rows function_checkerboard, function_inverse); run times in README | built; 11 to 14 min a run alone, 13 to 17 min inside the 8-worker run A; the whole run A 33 min |
| Second review, case 1: LRBL precharge could start while WWL is open | precharge held off while RWLS, RWLR, WWLR or DRNI is high, for both PCHB lines and the replica's (new colsel output PCHBR) | half_select's second write drops RWLS 1 ns before WWLS and DRN (project row half_select_rwl_early, 40 samples, five corners; interlock_dip nominal) | held for the plan; fixed |
| Second review, case 2: the function benches pass aliased addresses or swapped data bits | checkerboard adds D = RA to all 64 words, read back; inverse adds D = {CA, not CA}; counted in errors | rows function_checkerboard, function_inverse (address_errors printed beside pattern_errors) | held for the plan; fixed |
