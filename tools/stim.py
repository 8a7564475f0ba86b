"""Pin stimulus for the Tobline benches: timed piecewise-linear sources that follow the plan's
timing table at 50 MHz (architecture, Timing), standing in for the access sequencer.

A cycle starts at the clock's rising edge t0 and lasts 20 ns:
  write: RA, CA, DIN at t0; CLE falls at t0 and rises at t0+10; RWLS, DRN, WWLS 1.5 to 10; RDE low
  read:  RA, CA at t0; CLE high; RWLS and RDE 1.5 to 10; DRN, WWLS low
"""

PERIOD = 20.0     # ns, 50 MHz
T_STROBE = 1.5    # ns after t0: strobes rise (decoder settle)
T_FALL = 10.0     # ns after t0: falling clock edge, strobes fall, CLE rises
T_EDGE = 0.1      # ns, every pin edge
T_SAMPLE = 9.8    # ns after t0: DOUT sampled, before the latch at the falling edge
T_START = 5.0     # ns of idle before the first cycle

PINS = ["RA0", "RA1", "RA2", "RA3", "CA0", "CA1", "DIN0", "DIN1", "DIN2", "DIN3",
        "CLE", "DRN", "RDE", "WWLS", "RWLS"]


class Stimulus:
    """Collects pin levels (0/1) against time and writes ngspice PWL sources."""

    def __init__(self):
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

    def t0(self, k=None):
        return T_START + PERIOD * (self.cycles if k is None else k)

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

    def sources(self, suffix=""):
        """ngspice lines: one PWL source a pin, levels 0 and {vdd}."""
        out = []
        for pin in PINS:
            start = 1 if pin == "CLE" else 0
            pts = [("0", "{vdd}" if start else "0")]
            for t, old, new in self.events[pin]:
                pts.append((f"{t:.3f}n", "{vdd}" if old else "0"))
                pts.append((f"{t + T_EDGE:.3f}n", "{vdd}" if new else "0"))
            words = [f"{t} {v}" for t, v in pts]
            lines = [f"V{pin}{suffix} {pin}{suffix} 0 pwl("]
            for i in range(0, len(words), 8):
                lines.append("+ " + " ".join(words[i:i + 8]))
            lines.append("+ )")
            out += lines
        return out


def checker(r, c):
    """Q of cell (row r, column c) in the checkerboard: RA0 xor the column's parity."""
    return (r ^ c) & 1


def cell_ic(prefix, value_of):
    """.ic lines that set every cell: value_of(row, col) -> 0/1 for Q."""
    out = []
    for r in range(16):
        words = []
        for c in range(16):
            q = value_of(r, c)
            words.append(f"v({prefix}.xr{r}c{c}.q)={'{vdd}' if q else '0'}")
            words.append(f"v({prefix}.xr{r}c{c}.qb)={'0' if q else '{vdd}'}")
        out.append(".ic " + " ".join(words[:16]))
        out.append(".ic " + " ".join(words[16:]))
    return out


def word_of(pattern_bit):
    """4-bit word whose bits all equal pattern_bit."""
    return 0xF if pattern_bit else 0x0
