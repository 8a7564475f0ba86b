# Tobline write energy by net

Write energy of the Tobline macro net by net, beside the ledger by block of the energy ledger
document (design review R9 and R15: the redesign is aimed by a per-net ledger, and each change
is judged by the ledger before and after it). At tt, 1.2 V, 27 C, on the schematic (transistors
and the wire-load capacitors of `tools/gen_levels.py`). The tables are written by
`tools/net_ledger.py`, run by signoff as the bench `net_ledger`.

**Rerun (one command):**
`signoff sim signoff/tobline.toml net_ledger --corner tt --out build/net_ledger` (about 4 min, one
thread, 2.7 GB). The tables are then in `build/net_ledger/spec/net_ledger/tt/net_ledger.md` and
every net in `nets.csv` beside it; `python3 tools/net_ledger.py --again RUN_FOLDER` remakes them
from a run's logs and waveforms without simulating. The tool reads the leaves as signoff hands
them over and stops if `spice/top/tobline_macro.spice` is not what `tools/gen_levels.py` writes
now, so it follows the circuit as it changes.

## How it is measured

- **Sequence.** The one of the ledger by block (`tools/gen_energy.py`): the cells start in the
  inverse checkerboard; the checkerboard is written to the 16 words of rows 0, 1, 8 and 9
  (words 0..7 and 32..39) in address order, then the inverse to the same words: 32 writes, every
  cell of those words flipping twice. Pins from `tools/stim.py` at 50 MHz through its kit pin
  drivers (design review R10); DOUT drives 10 fF.
- **One simulation.** `tobline_macro` in split-supply form (one VDD pin a block, the form of the
  ledger by block, built by `tools/gen_energy.py` from the same macro writer), with every one of
  its 1,413 nets saved. The same run measures each block's supply energy over whole cycles (the
  ledger by block) and counts the cells written (0 errors, 128 flips), so the capacitive sums
  and the measured energies come from the same waveforms.
- **Capacitance of a net.** The sum over every device terminal on the net of that terminal's
  capacitance (below, times the device's `m`), plus the netlist's explicit capacitors and the
  bench's DOUT loads. Every capacitance is taken to a fixed node.
- **Device capacitances.** Measured once per device kind and size (model, W, L, ad, as, pd, ps
  as the leaves give them) in one ngspice deck at the run's corner, as charge over swing: the
  charge a ramp source delivers over a 12 ns full swing, divided by the swing. Gate: drain,
  source and body at the off rail (ground for nfet, VDD for pfet), so the full swing takes the
  channel from off to on; "channel off" and "channel on" are the same over the first and the last
  sixth of the swing. Drain and source: the other terminals at the off rail, channel off
  (junction, overlap and fringe). Vth: |Vgs| of the diode-connected device at 100 nA x W/L.
- **Swing.** The rising swing of each net, summed over the accepted time steps of the 32 writes
  (from the first write's clock edge to the end of the last), within the rails: an excursion
  past a rail is coupling, whose charge flows back into that rail through the device that holds
  the net. "Swings a write" is that sum over VDD and over the 32 writes.
- **Energy.** Charge drawn from a supply, times VDD, per write:
  E = VDD x (C x rise - coupled - shared) / 32, where
  - *coupled* is C x the rise taken while no channel from a supply or from another net conducts
    (a bump from a neighbour's edge, which the neighbour's driver paid for), and
  - *shared* is the charge taken, through a conducting channel, from a neighbour that falls at
    the same time step (the equalizer, a stack node, an access device, a read stack): no supply
    pays for it, and the neighbour's own recovery, if any, is counted on the neighbour.
  A channel conducts when |Vgs| exceeds the device's measured Vth.
- **Block of a net.** The block whose supply charges it, i.e. the block of the devices that
  connect it to a supply; a net with none (a stack node) belongs to the block it lies in. The
  macro's input pins are charged by the pin drivers on their own supply, which no block's
  supply counts, and stand apart.
- **Gap.** A block's measured supply energy less its capacitive sum: short-circuit current,
  disturb current, and what the capacitance table misses (Miller coupling between two nets that
  switch in opposite directions, which costs more than two grounded capacitors; the channel
  charge of a device whose source and drain both move).

## Run

`signoff sim signoff/tobline.toml net_ledger --corner tt --out build/h_nl/run3`, 2026-12-23,
3 min 52 s wall on one thread (beside other runs), ngspice peak 2,740 MB (`sim_rss_mb`). Leaves
and macro levels of commit 635583b ("Wire loads on every net longer than a cell"); pin drivers
from the working tree's `tools/stim.py` of that day; netlist digest baea38063d2f (at the head of the
tool's tables: sha256 of the leaves, the array and the split macro, first 12 digits). Cells: 0 errors,
128 flips. Nets saved 1,413; nets that switch (at least 0.001 swings a write) 804.
Run at tt only; the other corners were not run.

## By block, against the measured ledger

"Measured" is each block's supply energy in the same run, the ledger by block's measure on the
present netlist. The energy ledger document's own figures (1,151.6 fJ) predate the wire loads on
every net longer than a cell and the pin drivers, and are not comparable with these.

| Block (supply) | Capacitive sum fJ | Measured fJ | Gap fJ | Gap % |
|---|---|---|---|---|
| wldrv | 256.9 | 259.3 | 2.4 | 0.9 |
| colsel | 338.1 | 345.7 | 7.6 | 2.2 |
| lreplica | 35.3 | 36.8 | 1.5 | 4.2 |
| lread | 239.2 | 237.6 | -1.7 | -0.7 |
| driver | 288.5 | 298.4 | 9.9 | 3.3 |
| sense | 0.0 | 0.0 | -0.0 | - |
| array | 19.8 | 23.4 | 3.6 | 15.5 |
| total | 1177.8 | 1201.3 | 23.4 | 2.0 |
| pins (driven from outside, in no block's supply) | 39.5 | - | - | - |

The capacitive sums account for 98 % of the measured write energy: 1,177.8 of 1,201.3 fJ a
write. The gap, 23.4 fJ, is where R9 put short-circuit and disturb (35 fJ budgeted). It is
largest in the LSBD row (9.9 fJ) and the column select (7.6 fJ), whose gates and line drivers
carry short-circuit current, and in the array (3.6 fJ, 15 % of its small figure: the disturb
current that the ledger by block describes, the half-selected cells' high nodes feeding the
VDD - Vtn bitlines through their access devices while WWL is open, restored from VDDA). The
local read's sum is 1.7 fJ over its measured energy (0.7 %), the size of the error of the
grounded-capacitor model.

## Device capacitances (measured, tt, 27 C)

| Device | W um | L um | ad um2 | pd um | Gate fF | Gate, channel off fF | Gate, channel on fF | Drain fF | Source fF | Vth V |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 | 0.1218 | 1.42 | 0.482 | 0.363 | 0.627 | 0.343 | 0.410 | 0.644 |
| nfet_01v8 | 0.42 | 0.3 | 0.1218 | 1.42 | 0.831 | 0.496 | 1.123 | 0.343 | 0.404 | 0.567 |
| nfet_01v8 | 0.64 | 0.15 | 0.1856 | 1.86 | 0.731 | 0.554 | 0.955 | 0.510 | 0.574 | 0.637 |
| nfet_01v8 | 0.65 | 0.15 | 0.1885 | 1.88 | 0.743 | 0.562 | 0.970 | 0.516 | 0.575 | 0.636 |
| nfet_01v8 | 0.84 | 0.15 | 0.2436 | 2.26 | 0.964 | 0.727 | 1.253 | 0.661 | 0.671 | 0.636 |
| nfet_01v8 | 1 | 0.15 | 0.29 | 2.58 | 1.143 | 0.866 | 1.480 | 0.783 | 0.787 | 0.638 |
| pfet_01v8 | 0.42 | 0.15 | 0.1218 | 1.42 | 0.398 | 0.259 | 0.582 | 0.266 | 0.311 | 0.673 |
| pfet_01v8 | 0.42 | 0.5 | 0.1218 | 1.42 | 0.857 | 0.557 | 1.496 | 0.266 | 0.313 | 0.854 |
| pfet_01v8 | 0.42 | 1 | 0.1218 | 1.42 | 1.520 | 1.026 | 2.810 | 0.266 | 0.310 | 0.891 |
| pfet_01v8 | 0.5 | 0.15 | 0.145 | 1.58 | 0.485 | 0.320 | 0.692 | 0.307 | 0.342 | 0.659 |
| pfet_01v8 | 0.63 | 0.15 | 0.1827 | 1.84 | 0.620 | 0.417 | 0.869 | 0.372 | 0.418 | 0.650 |
| pfet_01v8 | 0.84 | 0.15 | 0.2436 | 2.26 | 0.826 | 0.572 | 1.161 | 0.480 | 0.518 | 0.650 |
| pfet_01v8 | 1.26 | 0.15 | 0.3654 | 3.1 | 1.229 | 0.860 | 1.745 | 0.692 | 0.700 | 0.663 |
| pfet_01v8 | 1.68 | 0.15 | 0.4872 | 3.94 | 1.614 | 1.134 | 2.251 | 0.905 | 0.912 | 0.673 |
| pfet_01v8 | 2 | 0.15 | 0.58 | 4.58 | 1.893 | 1.343 | 2.690 | 1.068 | 1.076 | 0.677 |
| pfet_01v8 | 2.5 | 0.15 | 0.725 | 5.58 | 2.339 | 1.670 | 3.285 | 1.321 | 1.324 | 0.682 |

The access device's drain, 0.34 fF, is the figure the bitcell's sizing comment uses. The 0.15 um
gates cost about 1.15 fF/um of width for nfet and 0.95 fF/um for pfet over a full swing; a
drain 0.8 fF/um for nfet and 0.5 to 0.65 fF/um for pfet.

## By net

One row a net, or a group: the same net in each instance of a repeated block (`xwd*.g1`: G1 of
the 16 LSBD slices; `wbl*`: the 16 write bitlines), with the capacitance and swing of one member
and the energy of all. "C VDD rise" is C x VDD x rise before the coupled and shared parts are
taken off. Groups under 1 fJ a write are summed by block at the end.

| Block | Net | Nets | C fF each | Swings a write, each | C VDD rise fJ | Coupled fJ | Shared fJ | fJ a write |
|---|---|---|---|---|---|---|---|---|
| colsel | drnb | 1 | 54.70 | 1.007 | 79.34 | 0.10 | 0.00 | 79.24 |
| lread | lrblt* | 16 | 10.02 | 0.326 | 75.26 | 0.01 | 0.02 | 75.23 |
| lread | lrblb* | 16 | 10.02 | 0.319 | 73.77 | 0.01 | 0.02 | 73.74 |
| wldrv | wwl* | 16 | 46.29 | 0.066 | 70.42 | 3.67 | 0.00 | 66.75 |
| lread | ld* | 16 | 3.38 | 0.767 | 59.77 | 0.00 | 0.00 | 59.77 |
| driver | wbl* | 16 | 15.87 | 0.314 | 114.80 | 1.55 | 55.99 | 57.26 |
| driver | wblb* | 16 | 15.93 | 0.310 | 113.93 | 1.57 | 55.62 | 56.75 |
| colsel | sel* | 4 | 32.88 | 0.247 | 46.68 | 0.57 | 0.00 | 46.11 |
| driver | xwd*.xb | 16 | 3.20 | 0.599 | 44.17 | 0.13 | 1.23 | 42.81 |
| wldrv | rwl* | 16 | 26.89 | 0.067 | 41.64 | 2.04 | 0.00 | 39.60 |
| colsel | clei | 1 | 27.16 | 1.007 | 39.37 | 0.11 | 0.00 | 39.25 |
| driver | xwd*.g1 | 16 | 2.90 | 0.557 | 37.19 | 3.44 | 1.00 | 32.76 |
| driver | xwd*.g0 | 16 | 2.90 | 0.572 | 38.24 | 4.42 | 1.15 | 32.67 |
| driver | xwd*.x | 16 | 1.71 | 0.649 | 25.59 | 1.28 | 0.00 | 24.31 |
| lreplica | xrep.lrblr | 1 | 14.42 | 1.002 | 20.81 | 0.00 | 0.00 | 20.81 |
| pins | din* | 4 | 7.92 | 0.413 | 18.86 | 0.00 | 0.00 | 18.86 |
| colsel | pchbt | 1 | 25.82 | 0.509 | 18.91 | 0.19 | 0.00 | 18.72 |
| colsel | pchbb | 1 | 25.82 | 0.508 | 18.90 | 0.18 | 0.00 | 18.72 |
| wldrv | xwl.wwlrl | 1 | 12.86 | 1.011 | 18.72 | 0.10 | 0.00 | 18.63 |
| colsel | rwlsi | 1 | 12.52 | 1.030 | 18.57 | 0.39 | 0.00 | 18.18 |
| colsel | wwlsi | 1 | 12.52 | 1.022 | 18.43 | 0.36 | 0.00 | 18.07 |
| lread | xrd*.nt | 16 | 1.79 | 0.354 | 14.59 | 0.52 | 0.00 | 14.07 |
| lread | xrd*.nb | 16 | 1.79 | 0.353 | 14.52 | 0.45 | 0.00 | 14.07 |
| colsel | drni | 1 | 9.01 | 1.072 | 13.91 | 0.72 | 0.00 | 13.19 |
| wldrv | xwl.rwlrl | 1 | 8.08 | 1.100 | 12.80 | 1.04 | 0.00 | 11.76 |
| wldrv | wwlr | 1 | 7.55 | 1.134 | 12.33 | 1.07 | 0.00 | 11.26 |
| array | xarr.xr*c*.q | 256 | 3.27 | 0.009 | 11.03 | 0.09 | 0.71 | 10.24 |
| driver | xwd*.selb | 16 | 1.49 | 0.256 | 8.78 | 0.10 | 0.00 | 8.68 |
| array | xarr.xr*c*.qb | 256 | 2.79 | 0.009 | 9.39 | 0.07 | 0.74 | 8.58 |
| colsel | xcs.poff | 1 | 5.06 | 1.194 | 8.70 | 0.14 | 0.00 | 8.55 |
| wldrv | xwl.xw*.n | 16 | 4.68 | 0.074 | 7.95 | 0.00 | 0.00 | 7.95 |
| pins | ca* | 2 | 6.97 | 0.392 | 7.88 | 0.00 | 0.00 | 7.88 |
| wldrv | rwlr | 1 | 5.02 | 1.073 | 7.75 | 0.22 | 0.00 | 7.53 |
| wldrv | xwl.xr*.n | 16 | 3.67 | 0.080 | 6.73 | 0.00 | 0.00 | 6.72 |
| wldrv | xwl.pbw2 | 1 | 8.85 | 0.574 | 7.32 | 0.68 | 0.00 | 6.64 |
| wldrv | xwl.pbw0 | 1 | 8.85 | 0.574 | 7.31 | 0.68 | 0.00 | 6.63 |
| colsel | xcs.drb | 1 | 3.77 | 1.262 | 6.86 | 0.11 | 0.13 | 6.62 |
| lreplica | ldr | 1 | 4.27 | 1.060 | 6.52 | 0.16 | 0.00 | 6.36 |
| driver | xwd*.p0b | 16 | 1.70 | 0.162 | 6.34 | 0.00 | 0.00 | 6.34 |
| driver | xwd*.p1b | 16 | 1.70 | 0.161 | 6.30 | 0.00 | 0.00 | 6.30 |
| driver | xwd*.g0m | 16 | 0.79 | 0.375 | 6.83 | 0.69 | 0.07 | 6.07 |
| wldrv | xwl.pbr0 | 1 | 7.92 | 0.575 | 6.56 | 0.59 | 0.00 | 5.97 |
| wldrv | xwl.pbr2 | 1 | 7.92 | 0.576 | 6.56 | 0.59 | 0.00 | 5.97 |
| wldrv | xwl.xpbr*.n | 4 | 3.42 | 0.277 | 5.45 | 0.00 | 0.00 | 5.45 |
| colsel | xcs.cqb | 1 | 3.75 | 1.125 | 6.07 | 0.66 | 0.00 | 5.42 |
| wldrv | xwl.xpbw*.n | 4 | 3.42 | 0.271 | 5.35 | 0.00 | 0.00 | 5.35 |
| wldrv | xwl.xrpr.n | 1 | 3.42 | 1.062 | 5.23 | 0.00 | 0.00 | 5.22 |
| wldrv | xwl.xrpw.n | 1 | 3.42 | 1.018 | 5.01 | 0.00 | 0.00 | 5.01 |
| driver | xwd*.ax | 16 | 1.15 | 0.181 | 4.81 | 0.12 | 0.11 | 4.58 |
| colsel | xcs.c0b | 1 | 6.58 | 0.472 | 4.48 | 0.01 | 0.00 | 4.46 |
| pins | rwls | 1 | 2.81 | 1.079 | 4.37 | 0.00 | 0.00 | 4.37 |
| driver | xwd*.ay2 | 16 | 0.75 | 0.336 | 5.82 | 1.30 | 0.16 | 4.37 |
| colsel | xcs.cq | 1 | 2.82 | 1.091 | 4.43 | 0.04 | 0.09 | 4.30 |
| wldrv | xwl.pa1 | 1 | 21.17 | 0.139 | 4.23 | 0.03 | 0.00 | 4.20 |
| colsel | xcs.po1 | 1 | 2.73 | 1.318 | 5.18 | 0.79 | 0.26 | 4.13 |
| colsel | xcs.wn | 1 | 2.36 | 1.200 | 4.07 | 0.00 | 0.00 | 4.07 |
| colsel | xcs.po2 | 1 | 2.73 | 1.135 | 4.46 | 0.37 | 0.28 | 3.80 |
| colsel | xcs.ptn | 1 | 4.29 | 0.593 | 3.66 | 0.00 | 0.01 | 3.65 |
| colsel | xcs.pbn | 1 | 4.29 | 0.591 | 3.65 | 0.00 | 0.01 | 3.64 |
| colsel | xcs.clb | 1 | 2.43 | 1.165 | 4.07 | 0.46 | 0.00 | 3.61 |
| lreplica | xrep.lx | 1 | 2.40 | 1.027 | 3.56 | 0.00 | 0.00 | 3.56 |
| wldrv | xwl.xrpw2.n | 1 | 1.98 | 1.224 | 3.48 | 0.00 | 0.00 | 3.48 |
| wldrv | xwl.pbrr | 1 | 2.08 | 1.155 | 3.46 | 0.11 | 0.00 | 3.35 |
| wldrv | xwl.wwlrb | 1 | 2.02 | 1.251 | 3.64 | 0.32 | 0.00 | 3.32 |
| wldrv | xwl.rwlrb | 1 | 2.02 | 1.323 | 3.85 | 0.54 | 0.00 | 3.31 |
| wldrv | xwl.xrpr2.n | 1 | 1.84 | 1.230 | 3.26 | 0.00 | 0.00 | 3.26 |
| wldrv | xwl.pa0 | 1 | 21.17 | 0.108 | 3.29 | 0.03 | 0.00 | 3.26 |
| lreplica | xrep.lxb | 1 | 1.82 | 1.397 | 3.65 | 0.39 | 0.00 | 3.26 |
| wldrv | xwl.pbwr | 1 | 2.08 | 1.076 | 3.23 | 0.05 | 0.00 | 3.17 |
| driver | xwd*.g1m | 16 | 0.79 | 0.216 | 3.93 | 0.70 | 0.12 | 3.11 |
| colsel | xcs.wd2 | 1 | 1.82 | 1.282 | 3.35 | 0.25 | 0.00 | 3.10 |
| colsel | xcs.rd3 | 1 | 1.82 | 1.459 | 3.82 | 0.73 | 0.00 | 3.08 |
| colsel | xcs.rd2 | 1 | 1.82 | 1.415 | 3.70 | 0.79 | 0.00 | 2.91 |
| colsel | xcs.wd1 | 1 | 1.82 | 1.390 | 3.64 | 0.78 | 0.00 | 2.86 |
| colsel | xcs.rd1 | 1 | 1.82 | 1.131 | 2.96 | 0.22 | 0.00 | 2.74 |
| colsel | xcs.prb | 1 | 1.82 | 1.081 | 2.83 | 0.19 | 0.00 | 2.63 |
| pins | drn | 1 | 1.56 | 1.153 | 2.58 | 0.00 | 0.00 | 2.58 |
| lread | xrd*.lm | 16 | 0.75 | 0.296 | 5.14 | 2.53 | 0.27 | 2.34 |
| pins | wwls | 1 | 1.35 | 1.159 | 2.25 | 0.00 | 0.00 | 2.25 |
| colsel | xcs.c1b | 1 | 6.58 | 0.222 | 2.11 | 0.02 | 0.00 | 2.09 |
| colsel | pchbr | 1 | 1.11 | 1.323 | 2.12 | 0.19 | 0.00 | 1.93 |
| pins | ra* | 4 | 5.57 | 0.056 | 1.78 | 0.00 | 0.00 | 1.78 |
| pins | cle | 1 | 1.10 | 1.117 | 1.77 | 0.00 | 0.00 | 1.77 |
| colsel | xcs.xpo*.x | 2 | 1.39 | 0.496 | 1.99 | 0.19 | 0.18 | 1.62 |
| colsel | xcs.s0n | 1 | 3.21 | 0.282 | 1.31 | 0.00 | 0.00 | 1.30 |
| colsel | xcs.s1n | 1 | 3.21 | 0.281 | 1.30 | 0.00 | 0.00 | 1.30 |
| colsel | xcs.s2n | 1 | 3.21 | 0.272 | 1.26 | 0.00 | 0.00 | 1.26 |
| lreplica | xrep.nr | 1 | 0.82 | 1.095 | 1.30 | 0.04 | 0.00 | 1.25 |
| colsel | xcs.dx | 1 | 1.52 | 0.585 | 1.28 | 0.00 | 0.04 | 1.23 |
| colsel | xcs.s3n | 1 | 3.21 | 0.266 | 1.23 | 0.00 | 0.00 | 1.23 |
| driver | xwd*.ay1 | 16 | 0.75 | 0.122 | 2.11 | 0.52 | 0.43 | 1.15 |
| wldrv | xwl.xpa*.n | 4 | 3.00 | 0.062 | 1.07 | 0.00 | 0.00 | 1.07 |
| wldrv | xwl.xpbr*.m1 | 4 | 1.33 | 0.159 | 1.22 | 0.16 | 0.02 | 1.04 |
| wldrv | xwl.xpbr*.m2 | 4 | 1.33 | 0.177 | 1.36 | 0.28 | 0.05 | 1.02 |
| wldrv | xwl.xpbw*.m1 | 4 | 1.33 | 0.158 | 1.21 | 0.19 | 0.02 | 1.01 |
| colsel | xcs.qx | 1 | 1.39 | 0.589 | 1.18 | 0.18 | 0.00 | 1.00 |
| array | other nets, under 1 fJ a group | 256 | | | | | | 0.97 |
| colsel | other nets, under 1 fJ a group | 30 | | | | | | 4.09 |
| driver | other nets, under 1 fJ a group | 32 | | | | | | 1.37 |
| lread | other nets, under 1 fJ a group | 32 | | | | | | 0.00 |
| lreplica | other nets, under 1 fJ a group | 3 | | | | | | 0.01 |
| pins | other nets, under 1 fJ a group | 1 | | | | | | 0.00 |
| sense | other nets, under 1 fJ a group | 8 | | | | | | 0.01 |
| wldrv | other nets, under 1 fJ a group | 56 | | | | | | 8.94 |

## The 15 largest nets

| Net | Block | C fF | Swings a write | fJ a write |
|---|---|---|---|---|
| drnb | colsel | 54.70 | 1.007 | 79.24 |
| clei | colsel | 27.16 | 1.007 | 39.25 |
| xrep.lrblr | lreplica | 14.42 | 1.002 | 20.81 |
| pchbt | colsel | 25.82 | 0.509 | 18.72 |
| pchbb | colsel | 25.82 | 0.508 | 18.72 |
| xwl.wwlrl | wldrv | 12.86 | 1.011 | 18.63 |
| rwlsi | colsel | 12.52 | 1.030 | 18.18 |
| wwlsi | colsel | 12.52 | 1.022 | 18.07 |
| wwl8 | wldrv | 46.29 | 0.257 | 16.69 |
| wwl9 | wldrv | 46.29 | 0.257 | 16.69 |
| wwl0 | wldrv | 46.29 | 0.257 | 16.69 |
| wwl1 | wldrv | 46.29 | 0.257 | 16.68 |
| drni | colsel | 9.01 | 1.072 | 13.19 |
| sel2 | colsel | 32.88 | 0.255 | 11.90 |
| sel1 | colsel | 32.88 | 0.254 | 11.90 |

## Reading the ledger

By item (sums of the net table, fJ a write; 1,217 with the pins):

| Item | fJ | Nets |
|---|---|---|
| Read before write: LRBLs | 149.0 | 32 LRBLs, each 10.0 fF, 0.32 swings a write: the row's read discharges the LRBL of every column whose cell holds a 1, in the whole row, selected or not |
| Self-timing | 123.7 | replica rows (WWLRL 18.6, RWLRL 11.8, their buffers and far ends WWLR 11.3, RWLR 7.5), replica local read (LRBLR 20.8, LDR 6.4, all of tobline_lreplica 35.3), PCHBR |
| Write bitlines | 114.0 | WBL and WBLB: 229 fJ of C x VDD x rise, of which 112 fJ is the equalizer passing charge from one line of a pair to the other (the shared column), not drawn from a supply |
| Wordlines | 106.3 | WWL 66.8 (46.3 fF each; 3.7 fJ of bumps on the closed rows taken off as coupled), RWL 39.6 |
| Strip lines DRNB and DRNI | 92.4 | DRNB alone 79.2: 54.7 fF (32 NOR2 inputs and 17.6 fF of wire), once a write |
| LSBD data select (X, XB, SELB, AX, AY) | 85.9 | XB and X swing 0.6 a write in all 16 slices |
| LSBD enables G1, G0 and their stack nodes | 74.6 | each about 0.56 swings a write in all 16 slices |
| Other column-select logic | 82.1 | interlock gates, strobe delay chains, address complements |
| Row decoder and predecode | 66.6 | row NAND nodes, PA and PB lines |
| LD | 59.8 | 16 LDs, 0.77 swings a write: every column's LD follows its read |
| SEL | 46.1 | 32.9 fF each, 0.25 swings a write each: a column address change every write in address order |
| Pins | 39.5 | DIN 18.9, CA 7.9, strobes; on the pin drivers' supply |
| CLEI | 39.3 | 27.2 fF, once a write |
| PCHBT, PCHBB | 37.4 | 25.8 fF each, every other write each |
| WWLSI, RWLSI | 36.2 | 12.5 fF each, once a write |
| Local inverters, GRBL stacks | 30.5 | NT, NB of all 16 columns |
| Array (VDDA) | 19.8 | cell nodes of the flipping and disturbed cells |
| LSBD pMOS select (P1B, P0B) | 14.0 | |

- The lines that swing once a write whatever the data (DRNB, CLEI, WWLSI, RWLSI, DRNI, PCHB,
  the replicas) are 330 fJ together; DRNB and CLEI, two lines across the strip, are 118 fJ.
- The equalizer works as planned: half the write bitlines' C x VDD x rise is charge the pair
  passes between its lines.

## What this ledger does not cover

- Only tt, 1.2 V, 27 C, on the schematic; no extracted netlist exists yet.
- Capacitances are to fixed nodes. Coupling between two switching nets is counted on each as
  if to ground, which undercounts two nets switching in opposite directions (Miller) and
  overcounts two moving together; the gap holds the net effect.
- The conduction test uses Vth at zero source-body bias; a source follower's tail (the LSBD's
  nMOS pull-ups near VDD - Vtn) may be judged off a little early, and its last millivolts
  counted as coupled.
- The pin drivers' own nets and supply are outside the macro and not in the ledger.
