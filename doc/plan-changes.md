# Changes to the plan, second release

The plan (architecture, all sections) stands except where this page changes it. Each change
answers a finding of the first release's review: write energy (design review R9, R15) and the
self-timing's margin under mismatch (R12). Changes C2, C4 and C5 change how the write times
itself and when the read ends, so they are reviewed before they are built (doc/design_review.rst
keeps the findings of that review).

## C1. Every net longer than a cell gets its wire load (R9: an honest schematic)

Wire at about 0.2 fF/um, from the planned cell of 5.5 um x 2.7 um and the floorplan:

| Net | Length | Load |
|---|---|---|
| predecoder A lines PA0..PA3 (each reaches 4 rows spread over the whole driver column) | 16 rows x 2.7 um + the strip, about 50 um | 10 fF each |
| predecoder B lines PBW0..3, PBR0..3 (each reaches its 4 adjacent rows) | about 11 um | 2.2 fF each |
| strobes WWLSI, RWLSI from the strip's left end into the driver | about 25 um | 5 fF each |
| LD of each column (local read to its LSBD slice, across the strip) | about 6 um | 1.2 fF each |
| replica outputs LDR, WWLR, RWLR into the interlock logic | about 10 um | 2 fF each |

The lines already loaded (bitlines and wordlines per cell, the strip's 88 um lines, GRBL, DIN)
keep their loads.

## C2. The read ends once the LSBD drives

RWLSI = RWLS and not DRNI (the last stage of the RWLS chain in tobline_colsel becomes a NOR2
of the inverted strobe and DRNI). In a write, the read wordline closes as soon as DRNI rises,
before the write wordline opens; a selected cell that flips from 0 to 1 then no longer
discharges its LRBL, and its LD, local gates and GRBL stack do not swing again (71 fJ a write
in the review's ledger). LD stays valid after RWL closes, since the LRBL precharge stays off
while DRNI or WWLR is high (POFF, unchanged) and a discharged LRBL only floats (its precharge
pMOS and the off read stacks leak a few mV in the 8 ns of a write at ff_hot). In a read, DRNI
stays low and RWL is as before. The replica read row follows RWLSI, so RWLR falls too; LDR stays
high for the same reason as LD.

Consequence: a real LD that is still low when DRNI rises is never corrected (before, a late LD
still rose and the LSBD swapped sides). The replica's margin (C5) is therefore what protects a
half-selected cell holding 1.

## C3. One GRBL stack a column, gated by LD

tobline_lread: LD = NAND(LRBLT, LRBLB), already the datum read, gates one GRBL pull-down stack
(LD, RDEC) in place of two local inverters and two stacks (one per half). The local inverters no
longer swing in every write (the review's ledger: 38 fJ a write with the second stack). LD now
drives the stack's gate and the LSBD's data select; its NAND keeps a pMOS-strong pull-up, so a
falling LRBL raises LD early (read access target unchanged: 5 ns at ss_cold).

## C4. Address mapping: the row bits are the low ones

The sequencer (and every bench) maps A[3:0] to RA[3:0] and A[5:4] to CA[1:0]. Bit i of a word
still sits in column 4i + CA. Sequential addresses walk the rows, so the column select SEL0..3
(88 um lines with 4 LSBD slices each) and RDE's decode move once in 16 words, not on every
write; the predecoder A lines move instead (10 fF each with C1). The macro's pins and the
cell-to-column mapping do not change; only the order in which a line of pixels visits the
words does.

## C5. Self-timing with margin under mismatch (R12)

- LDR: the replica's LRBL is sensed at a low trip point (a skewed inverter, weak pMOS, trip
  near 0.3 VDD) where every real LD is sensed by a NAND2 with a strong pull-up (trip near
  0.6 VDD). The replica thus moves about 1.7 times the charge of a real LRBL before LDR rises,
  under the same process, voltage and temperature; its stack is two 0.84/0.30 devices (sigma(Vt)
  about 19 mV against 55 mV for the cell's 0.42/0.15), so its own mismatch is a third of a real
  column's. The replica LRBL keeps the wire and drains of a real one (no extra wire capacitor).
- WWLR: the replica write row's far-end buffer is skewed so that its falling output edge is slow
  (a long-gate pMOS in the first inverter), so WWLR falls after the slowest real far-end WWL,
  and DRNI (held by WWLR) falls after the wordline has closed.
- Rows of the project (R12): half_select prints ldr_margin_ns (LDR rise after the slowest real
  LD) and wwl_to_drn_ns (WWL0 fall to DRNI fall); each must be more than 0 in each of the 40
  samples at every corner.

## Budget after these changes (estimate, to be measured)

From the first release's 1,149 fJ: C1 adds about 30 fJ; C2 saves about 70 fJ; C3 about 35 fJ;
C4 about 40 fJ (two SEL lines with their slice gates against two PA lines); C5 about 10 fJ
(a lighter replica LRBL). About 1,035 fJ: the LSBD's data select and enables, the cell's width
(row wire) and the column select's drivers are the next items (architecture, Budgets).
