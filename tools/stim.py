"""Pin stimulus for the Tobline benches: timed piecewise-linear sources that follow the plan's
timing table at 50 MHz (architecture, Timing), standing in for the access sequencer.

A cycle starts at the clock's rising edge t0 and lasts 20 ns:
  write: RA, CA, DIN at t0; CLE falls at t0 and rises at t0+10; RWLS, DRN, WWLS 1.5 to 10; RDE low
  read:  RA, CA at t0; CLE high; RWLS and RDE 1.5 to 10; DRN, WWLS low

The sources are the timing reference; the macro's pins never see them. pin_drivers() puts a
kit standard-cell driver between each source and its pin, on its own supply (design review
R10): every bench calls it, so that all of them drive the pins alike.
"""

PERIOD = 20.0     # ns, 50 MHz
T_STROBE = 1.5    # ns after t0: strobes rise (decoder settle)
T_FALL = 10.0     # ns after t0: falling clock edge, strobes fall, CLE rises
T_EDGE = 0.1      # ns, every pin edge
T_SAMPLE = 9.8    # ns after t0: DOUT sampled, before the latch at the falling edge
T_START = 5.0     # ns of idle before the first cycle

# the macro's input pins in its port order; CLR is the clear (design review R21), low in use
PINS = ["RA0", "RA1", "RA2", "RA3", "CA0", "CA1", "DIN0", "DIN1", "DIN2", "DIN3",
        "CLE", "DRN", "RDE", "WWLS", "RWLS", "CLR"]
OUTS = ["DOUT0", "DOUT1", "DOUT2", "DOUT3"]


def macro_pins(suffix=""):
    """The macro's signal pins in port order (inputs, then DOUT), each with suffix."""
    return " ".join(p + suffix for p in PINS + OUTS)


class Stimulus:
    """Collects pin levels (0/1) against time and writes ngspice PWL sources."""

    def __init__(self, start=T_START):
        self.start = start             # ns of idle before the first cycle
        self.events = {p: [] for p in PINS}
        self.level = {p: 0 for p in PINS}
        self.level["CLE"] = 1          # idle: equalizers on
        self.samples = []              # (time ns, bit, expected) for reads
        self.cycles = 0

    def set(self, pin, value, t):
        value = int(bool(value))
        if self.level[pin] != value:
            self.events[pin].append((t, self.level[pin], value))
            self.level[pin] = value

    def level0(self):
        """Each pin's level at t = 0, before its first event."""
        return {p: (ev[0][1] if ev else self.level[p]) for p, ev in self.events.items()}

    def t0(self, k=None):
        return self.start + PERIOD * (self.cycles if k is None else k)

    def address(self, addr, t):
        for b in range(4):
            self.set(f"RA{b}", (addr >> (2 + b)) & 1, t)
        for b in range(2):
            self.set(f"CA{b}", (addr >> b) & 1, t)

    def write(self, addr, data, skew=None):
        """One write cycle. skew maps a strobe pin to (rise, fall) times after t0 that replace
        the table's, e.g. {"RWLS": (1.5, 9.0)}; cle=(fall, rise) likewise."""
        t0 = self.t0()
        edges = {"RWLS": (T_STROBE, T_FALL), "DRN": (T_STROBE, T_FALL),
                 "WWLS": (T_STROBE, T_FALL), "CLE": (0.0, T_FALL)}
        edges.update(skew or {})
        self.address(addr, t0)
        for b in range(4):
            self.set(f"DIN{b}", (data >> b) & 1, t0)
        self.set("CLE", 0, t0 + edges["CLE"][0])
        self.set("CLE", 1, t0 + edges["CLE"][1])
        for pin in ("RWLS", "DRN", "WWLS"):
            self.set(pin, 1, t0 + edges[pin][0])
            self.set(pin, 0, t0 + edges[pin][1])
        self.cycles += 1

    def read(self, addr, expect=None):
        t0 = self.t0()
        self.address(addr, t0)
        for pin in ("RWLS", "RDE"):
            self.set(pin, 1, t0 + T_STROBE)
            self.set(pin, 0, t0 + T_FALL)
        if expect is not None:
            for b in range(4):
                self.samples.append((t0 + T_SAMPLE, b, (expect >> b) & 1))
        self.cycles += 1

    def idle(self, n=1):
        self.cycles += n

    def stop(self):
        return self.t0() + 1.0

    def sources(self, suffix="", node="{pin}{suffix}"):
        """ngspice lines: one PWL source a pin, levels 0 and {vdd}, into node (by default the
        pin itself; pin_drivers() puts them on the drivers' inputs)."""
        out = []
        first = self.level0()
        for pin in PINS:
            start = first[pin]
            pts = [("0", "{vdd}" if start else "0")]
            for t, old, new in self.events[pin]:
                pts.append((f"{t:.3f}n", "{vdd}" if old else "0"))
                pts.append((f"{t + T_EDGE:.3f}n", "{vdd}" if new else "0"))
            words = [f"{t} {v}" for t, v in pts]
            lines = [f"V{pin}{suffix} {node.format(pin=pin, suffix=suffix)} 0 pwl("]
            for i in range(0, len(words), 8):
                lines.append("+ " + " ".join(words[i:i + 8]))
            lines.append("+ )")
            out += lines
        return out


# ---------------------------------------------------------------- pin drivers [R10]
# Every input pin of the macro is driven the way a chip drives it: from a flop's output. In
# sky130_fd_sc_hd the output path of the D flop sky130_fd_sc_hd__dfxtp_1 is two inverters of
# nMOS 0.65/0.15 and hvt pMOS 1.00/0.15, which is the kit's sky130_fd_sc_hd__inv_1; so each pin
# gets two inv_1 in series from its timed source. That is the weakest output stage a register
# gives in this library (buf_1's is weaker still, 0.52/0.79, but no flop ends in it), and the
# macro promises at most 10 fF on each input, which it drives in 0.36 ns at tt and 1.05 ns
# (rise; 1.2 ns 20-80 % slope) at ss_cold. The drivers sit on their own supply VDDP<suffix>,
# a source at {vdd} that no energy figure counts. Every pin has the same driver, so the pins'
# edges keep the order and coincidences of the sources, each delayed alike (rise and fall
# delays differ, as they do from a flop).
DRIVER = "sky130_fd_sc_hd__inv_1"
DRIVER_INCLUDE = ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
IDLE = {p: int(p == "CLE") for p in PINS}     # idle pins: CLE high (equalizers on), all else low


def pin_drivers(drive, suffix="", include=True):
    """ngspice lines that drive the macro's input pins <PIN><suffix> (PINS) through the kit's
    cells on their own supply VDDP<suffix>.
    drive: a Stimulus (its timed sources feed the drivers' inputs), or a dict of pin levels
    0/1 for a static bench (pins left out are idle, IDLE; the inputs are tied to VDDP or 0).
    include: also the .include of the kit's cell SPICE (once a deck; signoff drops the deck's
    copy and supplies the kit's cells itself)."""
    vddp = f"VDDP{suffix}"
    out = [DRIVER_INCLUDE] if include else []
    out += [f"* pin drivers: two {DRIVER} a pin (a flop's output path), on {vddp}, not counted",
            f"{vddp} {vddp} 0 {{vdd}}"]
    if isinstance(drive, Stimulus):
        out += drive.sources(suffix, node="{pin}{suffix}_s")
        first = {p: f"{p}{suffix}_s" for p in PINS}
    else:
        unknown = set(drive) - set(PINS)
        assert not unknown, f"not an input pin: {sorted(unknown)}"
        level = dict(IDLE, **{p: int(bool(v)) for p, v in drive.items()})
        first = {p: vddp if level[p] else "0" for p in PINS}
    for p in PINS:
        n = f"{p}{suffix}"
        out.append(f"X{n}_d1 {first[p]} 0 0 {vddp} {vddp} {n}_b {DRIVER}")
        out.append(f"X{n}_d2 {n}_b 0 0 {vddp} {vddp} {n} {DRIVER}")
    # the drivers' nodes at their t = 0 levels for the operating point, as the pins stood with
    # ideal sources: without them Newton starts the 30 driver nodes at 0 V and falls back on
    # gmin stepping, which took longer than read_access's whole transient
    start = drive.level0() if isinstance(drive, Stimulus) else level
    ic = []
    for p in PINS:
        hi, lo = ("{vdd}", "0") if start[p] else ("0", "{vdd}")
        ic += [f"v({p}{suffix})={hi}", f"v({p}{suffix}_b)={lo}"]
    out += [".ic " + " ".join(ic[i:i + 8]) for i in range(0, len(ic), 8)]
    return out


def checker(r, c):
    """Q of cell (row r, column c) in the checkerboard: RA0 xor the column's parity."""
    return (r ^ c) & 1


def cell_ic(prefix, value_of, both=True, latches=True):
    """.ic lines that set every cell: value_of(row, col) -> 0/1 for Q. Where prefix is a
    macro's array (MACRO.xarr), the macro's self-timed write latches are set too (latch_ic).
    latches=False leaves the latches to the operating point (a bench that starts in the
    clear). both=False sets Q alone: in the operating point the cell's own inverter then sets QB, to
    the same state. Each .ic node costs the transient's operating point a pass over every node of
    the circuit in each Newton iteration (ngspice's handling of .ic, ZeroNoncurRow), so Q and
    QB of 256 cells took 27 s of the full macro's run at tt and Q alone 11 s (doc/run-times.md,
    runs o1 and o6). The one-macro benches set Q alone; the leakage bench, whose settled figure
    moved by 3 % at ss_cold with Q alone, and the two-macro decks outside the sign-off keep
    both."""
    out = latch_ic(prefix[:-len(".xarr")]) if latches and prefix.endswith(".xarr") else []
    for r in range(16):
        words = []
        for c in range(16):
            q = value_of(r, c)
            words.append(f"v({prefix}.xr{r}c{c}.q)={'{vdd}' if q else '0'}")
            if both:
                words.append(f"v({prefix}.xr{r}c{c}.qb)={'0' if q else '{vdd}'}")
        out += [".ic " + " ".join(words[i:i + 16]) for i in range(0, len(words), 16)]
    return out


def latch_ic(macro):
    """.ic line for the power-up state of the self-timed write's latches in tobline_colsel
    (instance xcs of the macro instance given): W and A low (doc/plan-changes.md, C6;
    doc/failures.md, F12: their loop has a mid-rail operating point of its own)."""
    x = f"{macro}.xcs"
    return [f".ic v({x}.w)=0 v({x}.wqb)={{vdd}} v({x}.a)=0 v({x}.an)={{vdd}}"]


def word_of(pattern_bit):
    """4-bit word whose bits all equal pattern_bit."""
    return 0xF if pattern_bit else 0x0
