# Tobline: 256-bit 8T SRAM line buffer, SKY130 — datasheet

Third release. Every figure names the run that made it; run J is `bash .ci/run` on a clean clone
of commit 2d76e50, 2026-12-24 (the README's run-time table gives its times), and run I the same
on commit 3ec7e9c, before plan change C8 and the wordline delay of doc/failures.md F25; other
runs are `signoff sim signoff/tobline.toml` runs named where they are used. "Extracted" means
the drawn bitcell and LSBD slice simulated with their extracted capacitance, the other blocks as
schematics with estimated wire loads (signoff's table says "met on the schematic" for such a
bench); "transistors" means the same netlist where the specification asks for transistors.

## 1. Description

Tobline is a 16 x 16 bit (64 words of 4 bits) 8T SRAM macro for the pixel path of a CMOS image
sensor, made for low write energy. A write does not drive every write bitline of the row full
swing, as the usual write-back assist does: the write bitlines float, are equalized without
precharge, and a low-swing bitline driver (LSBD) with nMOS pull-ups restores each half-selected
column to VDD - Vtn from the row's own read, while read enable stays low during writes (after "A
40-nm 0.5-V 12.9-pJ/Access 8T SRAM Using Low-Power Disturb Mitigation Technique", Kobe
University). The macro orders each write itself (LD valid, LSBD drive, write wordline, end from
a replica write row), so its pins need only the simple strobes of section 5. Blocks: bitcell
array (two halves of 8 rows about a middle strip), NAND-inverter wordline driver, column select
with the write's interlocks and self-timing, one LSBD slice and one local read a column, a
skewed-inverter sense stage a group of four columns. The access sequencer `tobline_seq`
(rtl/tobline_seq.sv, sky130_fd_sc_hd) makes the strobes from a clock and a command.

The IP holds no feedback amplifier and no self-biased block (no bias generator, reference or
regulator), so no stability, loop-gain or start-up run applies. Its only loops are digital
latches, whose power-up state the clear defines (section 4).

## 2. Pins

| Pin | Direction | Function |
|---|---|---|
| RA0..RA3 | in | row address (word address A[5:2]) |
| CA0, CA1 | in | column address (A[1:0]); bit i of a word sits in column 4i + CA |
| DIN0..DIN3 | in | write data; DIN = 1 writes Q = 1 |
| CLE | in | equalize enable: high equalizes the write bitline pairs once a write is over; low in a write's access half |
| DRN | in | driver strobe of a write |
| WWLS | in | write wordline strobe |
| RWLS | in | read wordline strobe (reads, and the read before a write) |
| RDE | in | read enable: global bitline precharge off and sense on |
| CLR | in | clear, active high: holds the write latches low, every write wordline closed and the equalize off |
| DOUT0..DOUT3 | out | read data (0 outside a read); drives 10 fF |
| VDD | supply | periphery, 1.2 V |
| VDDA | supply | bitcell array (tied to VDD on the chip) |
| VSS | ground | |

Every input loads its driver with at most 10 fF. The benches drive every pin from the kit's
sky130_fd_sc_hd cells (two inv_1 a pin from timed sources, or the sequencer's synthesised
netlist in the function benches).

Sequencer `tobline_seq`: CLK (50 MHz, 50 % duty), RST_N (asynchronous, active low), CEN (active
low: an access), WEN (active low: a write), A[5:0], D[3:0] and DOUT[3:0] in; RA, CA, DIN, CLE,
DRN, RDE, WWLS, RWLS, CLR and Q[3:0] out.

## 3. Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| VDD, VDDA | 1.14 V | 1.2 V | 1.32 V |
| Temperature | 0 C | 27 C | 70 C |
| Clock | | 50 MHz, 50 % duty | |

Corners simulated: tt (1.2 V, 27 C); ss_cold (1.14 V, 0 C, res and cap high); ff_hot (1.32 V,
70 C, res and cap low); sf_cold (1.14 V, 0 C); fs_hot (1.32 V, 70 C). The crossings of the
ranges (slow process at 1.32 V or 70 C, fast at 1.14 V) are in doc/crossings.md.

## 4. Power-up and reset

- Hold CLR high (the sequencer: RST_N low) from power-up for at least one clock cycle with the
  supplies up. The macro's write latches then sit low and every write wordline is closed,
  whatever state the supplies' rise left them in (design review R21; doc/failures.md, F20): the
  bench powerup starts from the state the operating point gives with CLR low (W at 0.976 V
  at ss_cold, run J) and raises CLR 1 ns in.
- Release CLR at a rising clock edge. The sequencer does this itself: CLR falls at the second
  rising edge after RST_N rises, and the cycle that begins there is idle whatever the command:
  the commands on the pins at that edge and before it are dropped. Commands are accepted from
  the next rising edge.
- The macro is idle (equalizing, CLEI high) at most 1.92 ns after CLR falls, at the slowest
  corner (powerup.release_idle_ns, run J), well inside that idle cycle.
- A clear on the CLR pin in the middle of a write, with RA, CA and DIN held, loses only the
  word being written, and the equalize waits for the clear's release (design review R30; bench
  powerup, row powerup_clear, run J). A reset of the sequencer in the middle of a write is not
  such a clear: RST_N also sets RA, CA and DIN to 0 at once, and the write then lands in row 0,
  so words 0 to 3 are lost as well.
- Rules for CLR (design review Q1, Q2): it comes glitch-free from a flip-flop, is held high at
  least one clock cycle, and falls only at a rising edge with DRN, WWLS and RWLS low; the cycle
  in which it falls is idle. Released with DRN and WWLS high, the macro would start a write at
  once, which late in a cycle runs into the next one; a pulse shorter than the row's closing
  time could equalize under a row that is still open. The sequencer keeps all three rules: CLR
  is a flip-flop's output, set asynchronously by RST_N so that power-up is covered before the
  first clock, and released by the synchronised reset at a rising edge, in an idle cycle.
- What a clear leaves undefined: the array's contents (not erased; undefined after power-up),
  the word of a write that the clear cut short and, after a reset of the sequencer in the
  middle of a write, words 0 to 3, and the write bitline pairs, which float without equalize
  while CLR is high. DOUT follows RDE: low while RDE is low. The read wordlines follow RWLS,
  which the sequencer holds low in reset.

## 5. Timing

From the rising edge of CLK; 20 ns cycle; tS is the sequencer's decoder-settle delay, one
sky130_fd_sc_hd__dlymetal6s6s_1 (half of the two-cell chain's 1.05 ns at tt and 0.55 ns at
ff_hot on the kit's cell SPICE), after which the strobe flip-flops load the command that
latches held from the rising edge (plan change C8); tCQ is their clock-to-Q. At ss_cold the
strobes rise 3.63 ns after the edge (bench checkerboard_probe, run probe), on the synthesised
netlist with an ideal clock edge on CLK; the routed block's clock trees delay the strobes
further (F22).

```
CLK      ___/~~~~~~~~~~~~~~~~~~~~~~~~\__________________________/~~~~~
RA,CA,DIN ---X=======================================================X---   (held the whole cycle)
                       write cycle                         read cycle
CLE      ~~~~\________________________/~~~~~~~~~~~~~~  ~~~~~~~~~~~~~~~~~~~~   (high)
RWLS     _____/~~~~~~~~~~~~~~~~~~~~~~~\______________  __/~~~~~~~~~~~~~~\____
DRN,WWLS _____/~~~~~~~~~~~~~~~~~~~~~~~\______________  ______________________ (low)
RDE      ____________________________________________  __/~~~~~~~~~~~~~~\____
DOUT     ____________________________________________  ______/~~~~~~~~~~\____ (a stored 1)
             |tS|                     |10 ns                    Q latched at 10 ns
```

| Signal | Write cycle | Read cycle | Idle |
|---|---|---|---|
| RA, CA | from the rising edge, held through the cycle | the same | unchanged |
| DIN | from the rising edge, held through the cycle | unchanged | unchanged |
| CLE | falls at the rising edge, rises at the falling edge (10 ns) | high | high |
| RWLS | tS + tCQ to 10 ns | tS + tCQ to 10 ns | low |
| DRN, WWLS | tS + tCQ to 10 ns, straight from flip-flops | low | low |
| RDE | low | tS + tCQ to 10 ns | low |
| Q (sequencer) | held | DOUT latched at the falling edge | held |

Sequencer inputs: CEN, WEN, A and D valid from the falling edge before the rising edge that
samples them (at most half a cycle after the edge before, flow/constraint.sdc) and held 0.5 ns
after it: at ss_cold the command's path through the decode, two hold buffers and the open
command latch takes most of the low half (a command 5 ns before the edge missed the latches
in a first try of plan change C8, not committed).

Rules: RA, CA and DIN are held for the whole cycle. With the strobes 1.5 ns after the edge the
self-timed write ends by 18.92 ns into the cycle at ss_cold (half_select.write_end_ns, run J;
row write_end at most 19 ns); the sequencer raises them 3.63 ns after the edge there (run
probe), and its writes at ss_cold can end after the 20 ns cycle. DRN and WWLS must come
glitch-free straight from flip-flops: a 300 ps pulse on both in a read writes the word at the
hot corners (design review P7; benches/review_cases.sp, run J); the sequencer's flow checks it
(sequencer_flow.strobe_gates = 0, run J). The macro's read access is 5.21 ns at ss_cold from
RWLS; with tS and the strobe flip-flop's clock-to-Q the data reaches the sequencer's Q flops
1.80 ns before their clock falls there (run probe); with the two-cell delay of the first
sequencer DOUT came 0.25 ns after it (run probe_old), and the pattern benches read words of 1s
as 0 at ss_cold (doc/failures.md, F23). The macro itself needs no lead of the address over the
strobes: its read wordline strobe follows RWLS by three gate delays more than the row address
takes to its predecoder, and the write waits for the replica read.

## 6. Results

Run J unless named otherwise (`bash .ci/run` on a clean clone of commit 2d76e50). "Limit" is
the specification's (locked) or the project's.

| Figure | Limit | Value | Corner | Netlist |
|---|---|---|---|---|
| Write energy per 4-bit word (the rows' sequence) | at most 1.0 pJ | 1.378 pJ (**not met**) | tt | extracted cells |
| Write energy, fixed-seed random order | | 1.343 pJ | tt | extracted cells (run ds_energy, commit 63232b2: before the two inverters of F25) |
| Read energy per word (from power and write energy: 2 x power / 50 MHz - write energy) | | 0.707 pJ | tt | extracted cells |
| Saving against the write-back reference | at least 35 % | 22.44 % (**not met**; section 7) | tt | extracted cells |
| Average power, reads and writes fifty-fifty, 50 MHz | at most 100 uW | 52.14 uW | tt | extracted cells |
| Read access, RWLS to DOUT (the cut's critical path) | at most 10 ns | 5.213 ns; 2.612 tt, 1.443 ff_hot, 4.180 sf_cold, 1.940 fs_hot | ss_cold | extracted cells |
| Timed model's read access against the path | at most 15 % | 2.85 % worst; model 5.064 ns at ss_cold | five corners | extracted cells |
| Write margin, mean - 3 sigma, 40 samples | at least 100 mV | 251.6 mV (fs); 309.6 ss, 339.4 tt, 367.6 ff, 442.6 sf | 1.14 V, 0 C | extracted bitcell |
| Half-select, 40 samples a corner | 0 flips | 0 | five corners | extracted cells |
| Lowest half-selected high node, mean - 3 sigma | at least 60 % (project) | 72.79 % at ss_cold; 73.18 % sf_cold; 87.6 % or more elsewhere | five corners | extracted cells |
| Leakage per bit | at most 1.0 nA | 0.0097 nA; 1.4e-5 nA at ss_cold | ff_hot | transistors |
| Function: checkerboard, inverse through the sequencer | 0 bits | 0; 0 | five corners | extracted cells, the sequencer's synthesised netlist |
| The read's margin at the sequencer's Q flip-flops: DOUT's rise before Q's clock falls | | 1.80 ns (RWLS 3.63 ns, DOUT 9.00 ns, Q's clock 10.80 ns after the rising edge); before C8 -0.25 ns (run probe_old, doc/failures.md F23) | ss_cold | extracted cells (bench checkerboard_probe, run probe), the synthesised netlist with an ideal clock edge on CLK; the routed block's clock trees delay the strobes further (F22) |
| Power-up through the clear | 0 errors (project) | 0; release to idle 1.92 ns at most | five corners | extracted cells |
| Self-timed write's end (DRNI's fall in the cycle) | at most 19 ns (project) | 18.92 ns with the strobes 1.5 ns after the edge; after the 20 ns cycle at ss_cold with the sequencer's strobes | ss_cold | extracted cells |
| Sequencer: setup, hold slack at 50 MHz, 5 % derate | at least 0 ns | 0.295 ns, 0.175 ns | ss_n40C_1v28, ff_n40C_1v56 | routed block |
| Sequencer: routing violations; RTL bench failures | 0; 0 | 0; 0 | | routed block; RTL |

Plots (made by `make plots`, doc/plots.py, from run J's build folder, its values and its
samples' logs, and run sweep_we, `signoff sim signoff/tobline.toml write_energy --corner tt
--at vdd=1.14,1.2,1.26,1.32` on commit 2d76e50: 1.246, 1.378, 1.542 and 1.710 pJ):

![Write energy against supply](plot_write_energy.png)
![Read access at each corner](plot_read_access.png)
![Write margin over the mismatch samples](plot_write_margin.png)
![Lowest half-selected high node over the mismatch samples](plot_dip.png)

## 7. Energy against the write-back and static drivers

At tt, 32 writes, one macro a deck, the drawn cells extracted. The comparison sets Tobline's
extracted LSBD slice against the write-back reference's driver as a schematic without internal
wire (its driver is not drawn), so Tobline alone pays its drawn tracks: the figure is
conservative and favours the reference (design review R26).

Energy per write cycle (access and restore half), fJ, 0 errors in every run; "saving" is
100 x (1 - E_Tobline / E_reference):

| Order | Tobline | Write-back reference | Static full-swing driver (RDE low, no precharge) | Saving against write-back | Against the static driver |
|---|---|---|---|---|---|
| address order: checkerboard to 16 words, then the inverse (the rows' sequence) | 1,370.0 | 1,769.5 | 1,227.8 | 22.6 % | -11.6 % (Tobline spends more) |
| fixed-seed random addresses and data (seed 20261223) | 1,342.8 | 1,764.2 | 1,355.0 | 23.9 % | 0.9 % |
| address order, run J (commit 2d76e50, with the two inverters of doc/failures.md F25) | 1,378.3 | 1,777.1 | not run | 22.4 % | |

Runs: Tobline in address order is run I's write_energy (1,370.0 fJ); the others are run
ds_energy, `signoff sim signoff/tobline.toml write_energy_random writeback_reference_random
static_reference_random static_reference_alone writeback_reference --corner tt`, commit 63232b2
(the circuits of run I). The specification's row energy_vs_writeback (at least 35 %) is not met
(signoff/pending). The static driver leaves each half-selected column where the last write drove
it: in address order, four writes to one row with the same half-selected data, its lines hardly
move, while Tobline equalizes and re-drives every pair each write; in random order its lines
swing full and Tobline is level with it. The fourth release's same-row burst is aimed at the
address order (design review R20).

## 8. The timed model

rtl/tobline_model.sv is a timed SystemVerilog model of the macro for chip simulation, with the
macro's pins, the clear included. Its read access is the sum of its five stage delays, decoder,
wordline, local read bitline, global bitline and sense; its energy is a write's and a read's
energy per operation plus the array's leakage per bit. rtl/tobline_model_corners.svh (written by
tools/gen_model_params.py from a sign-off's values) gives each corner's parameters. The model's
read access agrees with the extracted critical path within 2.85 % at every corner (row
model_read_access, limit 15 %, run J). Energy parameters are the tt figures at every corner
(write_energy and power are specified at tt only).

## 9. Layout

![The drawn core: rows 0-7, the LSBD row, rows 8-15](tobline_core.png)

The bitcell (3.135 x 3.12 um) and the LSBD slice (13.56 um tall on the cell's pitch) are drawn
by layout/tobline_core.py and pass Magic DRC and netgen LVS, alone and as the 16 x 16 core
(signoff/tobline_bitcell.toml, tobline_lsbd.toml, tobline_core.toml; doc/layout.md). The
wordline driver, column select, local read, replicas and sense stages are not drawn.

## 10. Open items and what was not run

The open list (signoff/pending) holds, each with its figure, attempts and reason: write_energy
and energy_vs_writeback (the fourth release's same-row burst, column enables and leaner slice,
design review R20); the sequencer as routed (F22); a bench that moves the address with the
strobes over the mismatch samples (design review S2); the undrawn blocks (extracted); the burst
and the address mapping (fourth release); and the run budget.

Not run: the macro's release of CLR with its strobes high, CLR pulses shorter than a cycle and
other landings of a mid-write clear (design review Q1, Q2, Q5); mismatch at the crossings; the
routed sequencer of plan change C8 on the inverse pattern (the checkerboard through it: 0 bits
wrong at four corners, 24 at sf_cold, open as sequencer_routed); the sequencer's
command inputs later than the falling edge before the rising edge that samples them (the
block's constraint; section 5). The timed model's T_PRE_NS (RDE's fall to DOUT low) is an
estimate that no bench measures, and its energies are the tt figures at every corner.
