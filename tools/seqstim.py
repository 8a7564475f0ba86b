#!/usr/bin/env python3
"""Pin stimulus through the access sequencer, for the pattern benches.

In place of tools/stim.py's timed pin sources, a bench drives the macro through the
sequencer's gate netlist (spice/top/tobline_seq_gates.spice, tools/gen_seq_spice.py): a clock,
a reset, and the command inputs CEN, WEN, A and D as PWL sources that change T_SETUP before
each rising edge. The sequencer's instance Xseq has a supply of its own, VDDS = {vdd}, so that
its energy is not the macro's, and drives the macro's pin nets RA0..RA3 CA0 CA1 DIN0..DIN3 CLE
DRN RDE WWLS RWLS CLR; it reads DOUT0..DOUT3 and gives Q0..Q3.

Timing: CLK (50 MHz, 0.1 ns edges) rises at T_FIRST + k * PERIOD. RST_N is low for the first
`reset_cycles` rising edges and rises in the low half before the next; by the sequencer's
power-up rule CLR falls at the second rising edge after that, whose cycle is idle, and the
commands are sampled at the edges after it, one a cycle.

    lines, samples, t_end = seq_stimulus([("w", 5, 0xA), ("r", 5), ("idle",)])

subckt names the gate netlist: tobline_seq_gates (synthesised) or tobline_seq_routed.
`lines` are ngspice lines (sources, the supply and Xseq; the deck includes the gate netlist
and the kit's cells). `samples` lists (time_s, address, expected bits or None, command index)
for every read: Q is sampled 8 ns after the falling edge that loads it; the expected bits come
from the writes before it in the list, or from `contents` (address -> word) for words written
otherwise, or None. `t_end` is the end of the last command's cycle.
"""

PERIOD = 20e-9       # 50 MHz
EDGE = 0.1e-9        # clock and input edges
T_FIRST = 10e-9      # first rising edge of CLK
T_SETUP = 10e-9      # inputs change this long before the rising edge that samples them: at the
                     # falling edge, as the sequencer's constraint has them (flow/constraint.sdc:
                     # valid at most half a cycle after the edge before), since its command
                     # latches need the low half at ss_cold (doc/plan-changes.md, C8)
T_QSAMPLE = 8e-9     # Q sampled this long after the falling edge that loads it

SEQ_PORTS = (["CLK", "RST_N", "CEN", "WEN"] + [f"A{i}" for i in range(6)]
             + [f"D{i}" for i in range(4)] + [f"DOUT{i}" for i in range(4)]
             + [f"RA{i}" for i in range(4)] + ["CA0", "CA1"] + [f"DIN{i}" for i in range(4)]
             + ["CLE", "DRN", "RDE", "WWLS", "RWLS", "CLR"] + [f"Q{i}" for i in range(4)])


def edge_time(k):
    """Time of the k-th rising edge of CLK (k = 0 the first), mid-edge."""
    return T_FIRST + k * PERIOD + EDGE / 2


def first_command_edge(reset_cycles):
    """Index of the rising edge that samples the first command."""
    return reset_cycles + 2


def _pwl(name, node, events, vdd):
    """A PWL source from (time, level) events, level 0/1, starting at the first level."""
    pts = [f"0 {'{' + vdd + '}' if events[0][1] else '0'}"]
    level = events[0][1]
    for t, lv in events[1:]:
        if lv == level:
            continue
        a, b = t - EDGE / 2, t + EDGE / 2
        va = "{" + vdd + "}" if level else "0"
        vb = "{" + vdd + "}" if lv else "0"
        pts.append(f"{a * 1e9:.4f}n {va} {b * 1e9:.4f}n {vb}")
        level = lv
    body = " ".join(pts)
    return f"V{name} {node} 0 PWL({body})"


def seq_stimulus(commands, reset_cycles=2, vdd="vdd", contents=None, subckt="tobline_seq_gates"):
    """ngspice lines driving the sequencer through `commands`; see the module's text."""
    k0 = first_command_edge(reset_cycles)
    n = len(commands)
    t_end = edge_time(k0 + n) + EDGE
    # Idle inputs until the first command: CEN high, WEN high, A and D low.
    cen, wen = [(0.0, 1)], [(0.0, 1)]
    a = [[(0.0, 0)] for _ in range(6)]
    d = [[(0.0, 0)] for _ in range(4)]
    mem = dict(contents or {})
    samples = []
    for i, cmd in enumerate(commands):
        t_edge = edge_time(k0 + i)
        t = t_edge - T_SETUP
        op = cmd[0]
        if op == "idle":
            cen.append((t, 1))
            continue
        if op not in ("w", "r"):
            raise ValueError(f"unknown command {cmd!r}")
        addr = cmd[1]
        if not 0 <= addr < 64:
            raise ValueError(f"address out of range in {cmd!r}")
        cen.append((t, 0))
        wen.append((t, 0 if op == "w" else 1))
        for b in range(6):
            a[b].append((t, (addr >> b) & 1))
        if op == "w":
            data = cmd[2]
            for b in range(4):
                d[b].append((t, (data >> b) & 1))
            mem[addr] = data
        else:
            samples.append((t_edge + PERIOD / 2 + T_QSAMPLE, addr, mem.get(addr), i))
    t_rst = edge_time(reset_cycles) - PERIOD / 4          # RST_N rises in a low half
    lines = [
        "* Access sequencer (tools/seqstim.py): clock, reset, commands, supply, instance",
        "VDDS vdds 0 {" + vdd + "}",
        f"VCLK CLK 0 PULSE(0 {{{vdd}}} {T_FIRST * 1e9:.4f}n {EDGE * 1e9:.4f}n "
        f"{EDGE * 1e9:.4f}n {(PERIOD / 2 - EDGE) * 1e9:.4f}n {PERIOD * 1e9:.4f}n)",
        _pwl("RSTN", "RST_N", [(0.0, 0), (t_rst, 1)], vdd),
        _pwl("CEN", "CEN", cen, vdd),
        _pwl("WEN", "WEN", wen, vdd),
    ]
    lines += [_pwl(f"A{b}", f"A{b}", a[b], vdd) for b in range(6)]
    lines += [_pwl(f"D{b}", f"D{b}", d[b], vdd) for b in range(4)]
    lines += ["Xseq " + " ".join(SEQ_PORTS[:16]),
              "+ " + " ".join(SEQ_PORTS[16:]) + f" vdds 0 {subckt}"]
    return lines, samples, t_end


if __name__ == "__main__":
    lines, samples, t_end = seq_stimulus([("w", 5, 0xA), ("r", 5), ("idle",), ("r", 9)])
    print("\n".join(lines))
    for s in samples:
        print(f"* sample Q at {s[0] * 1e9:.2f} ns: address {s[1]}, expected {s[2]}")
    print(f"* end {t_end * 1e9:.2f} ns")
