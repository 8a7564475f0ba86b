#!/usr/bin/env python3
"""The bench model_read_access: the timed model's read access against the extracted critical
path, at the corner that signoff gives (third release; design review R18).

The model's read-path parameters come from short simulations of the read path's blocks, each
alone with its real load, never from the whole path that the model is compared with. Each
block deck is written into $SIGNOFF_DIR and run on the corner's models and cells
($SIGNOFF_HEADER, $SIGNOFF_NETLIST: the drawn bitcell and LSBD slice extracted, the other
blocks as schematics), one after the other, since each hands its output edge to the next:

  decoder  the pins through the kit's cells (two sky130_fd_sc_hd__inv_1 a pin, as every bench
           drives them), tobline_colsel (RWLS to RWLSI), tobline_wldrv (predecoder B and the row
           driver) and tobline_lreplica, into the cut's 16 read wordlines: row 0 is the cut's 16
           drawn cells, each on its own 8-cell LRBL, the other rows the cut's load cells.
             T_DEC_NS   RWLS pin 50 % to RWL0 50 % at the driver's output
             T_WL_NS    RWL0 at the driver to RWL at the far cell (column 15), 50 % to 50 %: the
                        cut's read wordline is met1 with no resistance (tools/gen_levels.py,
                        2 ohm a row), so it is one node and this is 0 by measurement; the bench
                        follows the cut if a resistance is ever added there
  local    the far cell's read wordline driven by a ramp of the decoder's 20-80 % rise time,
           through the cut's column 15 top LRBL (8 drawn cells: the read cell holding 1, the
           other seven idle with their read stacks' leakage, row 7 holding 0 as in read_access)
           into tobline_lread's LD NAND; LD carries the GRBL stack, the LSBD slice's data select
           and its 6 um of wire.
             T_LRBL_NS  RWL 50 % at the far cell to LD 50 % (rising)
  global   the group's four tobline_lread (columns 12 to 15) with their LRBLs driven by a ramp of
           the local deck's LRBL 20-80 % fall time, so that LD comes from its real NAND under its
           real load; only column 15's GRBL stack is enabled (RDEC3); GRBL3 carries the four
           stacks, 12.5 um of wire and tobline_sense, whose precharge is off; DOUT3 drives 10 fF.
             T_GRBL_NS  LD 50 % to GRBL 50 % (falling)
             T_SENSE_NS GRBL 50 % to DOUT 50 % (rising)

Each boundary is the 50 % point of the net between two blocks, and each block after the first
sees that net with the slope that the block before it gave (a linear ramp of the same 20-80 %
time, or the real driving stage), so the five delays add up to the path. The sum can still
differ from the whole path: a ramp is not the real edge's shape (the row driver's slow tail on
RWL, a bitline that slows as its stack leaves saturation); the sense stage is a high-trip
inverter, so DOUT can cross 50 % while GRBL is still above it, and T_SENSE_NS may be small or
negative; each block runs with the lines it does not drive held or idle (the other rows' LRBLs,
RDEC and the GRBL precharge at their read levels), where the whole path has them moving at the
same time. The sum came out 0.6 to 2.8 % short of the path at the five corners (2026-12-23); at
ss_cold the local block gave 1.22 ns where the path itself takes 1.37 ns from RWL to LD, the
largest part of it: the ramp reaches the top of its swing before the real wordline does.

The model: tests/model/tobline_model_read_tb.sv with rtl/tobline_model.sv in Icarus
(iverilog -g2012), the five parameters set with -P; it prints the model's own read access, RWLS
rise to DOUT rise (model_access_ns), held by the project's row model_access at 10 ns.

The path: benches/read_access.sp, the critical read on the cut, as the bench read_access runs it
(RWLS 50 % to DOUT 50 %, the farthest cell, access_ns) on the same header and cells.

Prints t_dec_ns t_wl_ns t_lrbl_ns t_grbl_ns t_sense_ns (the model's parameters), block_sum_ns,
rwl_rise_ns and lrbl_fall_ns (the slopes handed on, 20-80 %), model_access_ns, model_read_ok,
path_access_ns, path_read1_ok and error_pct = 100 * |model - path| / path. Exits non-zero when
a simulation fails, a figure or an edge is missing, or the model does not compile or read.

Run by signoff as the command bench model_read_access, from the project's root:
    signoff sim signoff/tobline.toml model_read_access --corner tt --out build/NAME
--model FILE compiles another model file in place of rtl/tobline_model.sv.
"""
import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stim import Stimulus, T_STROBE, pin_drivers, DRIVER, DRIVER_INCLUDE  # noqa: E402
from gen_rw import A_FAR, A_HELD, crossing, ic_cells, save_wrap, run_head  # noqa: E402
from gen_levels import (C_STROBE, C_REPOUT, C_ROWLINE, C_GROUP, C_LD,  # noqa: E402
                        CUT_ROW, CUT_COL, ROWS, COLS)
from energy_vs_writeback import run as spice_run, VALUE  # noqa: E402
from net_ledger import subckts  # noqa: E402

MODEL = "rtl/tobline_model.sv"
MODEL_TB = "tests/model/tobline_model_read_tb.sv"
MODEL_TOP = "tobline_model_read_tb"
PATH_DECK = "benches/read_access.sp"
CUT = "spice/top/tobline_cut.spice"
C_DOUT = "10f"          # DOUT drives 10 fF (architecture)
GROUP = CUT_COL // 4    # the far cell's bit, its GRBL and sense stage
POS = CUT_COL % 4       # its column position: RDEC<POS>, SEL<POS>
# ns after a block's input edge in which its output must cross, so that a slow corner's block
# or a planted slow driver still resolves: the read wordline's 80 % point came 40 ns after RWLS
# at ss_cold with the read-wordline driver's pMOS ten times too long
WINDOW = {"decoder": 100.0, "local": 40.0, "global": 40.0}
PARAMS = ("t_dec_ns", "t_wl_ns", "t_lrbl_ns", "t_grbl_ns", "t_sense_ns")


def fail(msg):
    print(f"model_read_access: {msg}", file=sys.stderr)
    sys.exit(1)


class Cells:
    """Subcircuit ports from the corner's cells and the cut, so that every instance connects
    by port name, whatever the port order (an unconnected port is an error)."""

    def __init__(self, *paths):
        self.ports = {n: p for n, (p, _) in subckts(*(open(f).read() for f in paths)).items()}

    def inst(self, name, cell, **nets):
        ports = self.ports.get(cell.lower())
        if ports is None:
            fail(f"no subcircuit {cell} in the bench's cells")
        missing = [p for p in ports if p not in {k.lower() for k in nets}]
        if missing:
            fail(f"{name} ({cell}): ports {missing} not connected")
        low = {k.lower(): v for k, v in nets.items()}
        return f"{name} {' '.join(low[p] for p in ports)} {cell}"


def cut_nets(**override):
    """The cut's ports, each on the top-level net of its own name unless overridden."""
    nets = {}
    for c in range(COLS):
        for p in ("WBL", "WBLB", "LRBLT", "LRBLB"):
            nets[f"{p}{c}"] = f"{p}{c}"
    for r in range(ROWS):
        nets[f"WWL{r}"] = f"WWL{r}"
        nets[f"RWL{r}"] = f"RWL{r}"
    nets.update(VDDA="VDDA", VSS="0")
    nets.update(override)
    return nets


def far_rwl():
    """The far cell's read-wordline node as the cut connects it: the top-level net when it is
    the cut's port, else the cut's inner node (xarr.<node>)."""
    ports, cards = subckts(open(CUT).read())["tobline_cut"]
    for c in cards:
        w = c.split()
        if w[0] == f"xr{CUT_ROW}c{CUT_COL}":
            node = w[5]
            return node if node in ports else f"xarr.{node}"
    fail(f"the cut has no cell xr{CUT_ROW}c{CUT_COL}")


def read_cells():
    """The cut's drawn cells (row 0, column 15) as benches/read_access.sp sets them: every cell
    holds 1 but the word A_HELD (row 7), whose bit 3 is column 15."""
    row, ca = A_HELD >> 2, A_HELD & 3
    return [(r, c, int(r != row or c % 4 != ca)) for r in range(ROWS) for c in range(COLS)
            if r == CUT_ROW or c == CUT_COL]


def head(title, cut=True):
    """A block deck's first lines; the corner's header and cells go first when it runs
    (energy_vs_writeback.deck_for_run)."""
    out = [title, "* Written by tools/model_read_access.py into the run folder."]
    if cut:
        out.append(f".include {os.path.abspath(CUT)}")
    out += ["VDD VDD 0 {vdd}", "VDDA VDDA 0 {vdd}", "VWB WB 0 {vdd}"]
    return out


def ramp(name, node, t50, t2080, rise=True):
    """A linear 0-to-VDD ramp (or VDD-to-0) through 50 % at t50 with the given 20-80 % time."""
    full = t2080 / 0.6
    a, b = ("0", "{vdd}") if rise else ("{vdd}", "0")
    return (f"V{name} {node} 0 pwl(0 {a} {t50 - full / 2:.4f}n {a} {t50 + full / 2:.4f}n {b})")


def echo(names):
    return [f'echo "{n} = $&{n}"' for n in names]


def times(names):
    """Measured crossings (s) to ns, for echo."""
    return [f"let {n}_ns = 1e9*{n}" for n in names]


# ---------------------------------------------------------------------------- block decks

def decoder_deck(cells):
    """RWLS pin to RWL0 at the driver and at the far cell."""
    s = Stimulus(start=1.0)
    t0 = s.t0()
    s.address(A_FAR, t0)
    for pin in ("RWLS", "RDE"):      # the read's strobes, held high for the window
        s.set(pin, 1, t0 + T_STROBE)
    ts = t0 + T_STROBE - 0.1
    t_end = ts + WINDOW["decoder"]
    L = head("Tobline model_read_access, decoder block: RWLS to the read wordline")
    L += pin_drivers(s, include=False)       # the kit's cell comes with the bench's cells
    # the column select and the decoder joined as in the macro (tools/gen_levels.py): each port
    # on the net of its name, but for these
    nets = {p: p for p in cells.ports["tobline_colsel"]}
    nets.update({f"rde{k}": f"RDEC{k}" for k in range(4)}, vss="0")
    L.append(cells.inst("Xcs", "tobline_colsel", **nets))
    wl = {p: p for p in cells.ports["tobline_wldrv"]}
    wl.update(wwls="WWLSI", rwls="RWLSI", vss="0")
    L.append(cells.inst("Xwl", "tobline_wldrv", **wl))
    L.append(cells.inst("Xrep", "tobline_lreplica", PCHB="PCHBR", RWLR="RWLRW", LDR="LDR",
                        VDD="VDD", VSS="0"))
    # the cut as the wordlines' load; the write bitlines held (equalized in a read), the
    # LRBLs precharged (.ic) and left to the cells, as the read finds them
    L.append(cells.inst("Xarr", "tobline_cut",
                        **cut_nets(**{f"WBL{c}": "WB" for c in range(COLS)},
                                   **{f"WBLB{c}": "WB" for c in range(COLS)})))
    L.append("* wire loads of the macro's lines (tools/gen_levels.py)")
    for net in [f"SEL{k}" for k in range(4)] + [f"RDEC{k}" for k in range(4)] + \
            ["RDES", "CLEI", "DRNB", "PCHBT", "PCHBB"]:
        L.append(f"Cw_{net} {net} 0 {C_ROWLINE}")
    for net in ("WWLSI", "RWLSI"):
        L.append(f"Cw_{net} {net} 0 {C_STROBE}")
    for net in ("LDR", "WWLR", "RWLR"):
        L.append(f"Cw_{net} {net} 0 {C_REPOUT}")
    L += ic_cells("xarr", read_cells())
    lrbl = [f"v(lrbl{h}{c})={{vdd}}" for h in "tb" for c in range(COLS)]
    L += [".ic " + " ".join(lrbl[i:i + 8]) for i in range(0, len(lrbl), 8)]
    L.append("* power-up state of the self-timed write's latches, W and A low (stim.latch_ic)")
    L.append(".ic v(xcs.w)=0 v(xcs.wqb)={vdd} v(xcs.a)=0 v(xcs.an)={vdd}")
    far = far_rwl()
    L += save_wrap(["v(rwls)", "v(rwl0)", f"v({far})", "v(vdda)"])
    L += run_head(t_end + 1.0)   # past the window: a missed edge reads as its end
    L += crossing("trs", "v(rwls)", ts, t_end)
    L += crossing("twd", "v(rwl0)", ts, t_end)
    L += crossing("twf", f"v({far})", ts, t_end)
    L += crossing("tw2", f"(v({far}) + 0.3*vdd)", ts, t_end)   # far end at 20 %
    L += crossing("tw8", f"(v({far}) - 0.3*vdd)", ts, t_end)   # and at 80 %
    names = ["trs", "twd", "twf", "tw2", "tw8"]
    L += times(names) + echo([n + "_ns" for n in names]) + [".endc", ".end"]
    return L, [n + "_ns" for n in names], t_end


def local_deck(cells, t_in, rise2080):
    """The far cell's read wordline (a ramp) to LD through the 8-cell LRBL."""
    t_end = t_in + WINDOW["local"]
    L = head("Tobline model_read_access, local read block: RWL to LD through the LRBL")
    L.append(ramp("RWL", "RWLIN", t_in, rise2080))
    # the cut with the read row's wordline driven, the other wordlines closed; the other
    # columns' LRBLs held, column 15's top LRBL into its local read (precharge off), its bottom
    # LRBL held by its precharge as in a read of the top half
    nets = cut_nets(**{f"WBL{c}": "WB" for c in range(COLS)},
                    **{f"WBLB{c}": "WB" for c in range(COLS)},
                    **{f"WWL{r}": "0" for r in range(ROWS)},
                    **{f"RWL{r}": "0" for r in range(ROWS) if r != CUT_ROW},
                    **{f"LRBL{h}{c}": "VDD" for h in "TB" for c in range(COLS) if c != CUT_COL})
    nets[f"RWL{CUT_ROW}"] = "RWLIN"
    L.append(cells.inst("Xarr", "tobline_cut", **nets))
    c = CUT_COL
    L.append(cells.inst("Xrd", "tobline_lread", LRBLT=f"LRBLT{c}", LRBLB=f"LRBLB{c}",
                        PCHBT="VDD", PCHBB="0", RDEC="VDD", GRBL="VDD", LD="LD", VDD="VDD",
                        VSS="0"))
    # LD's loads: the LSBD slice (idle in a read: drive off, equalizer on, selected) and wire
    L.append(cells.inst("Xwd", "tobline_lsbd", WBL="WB", WBLB="WB", LD="LD", DIN="0",
                        SEL="VDD", CLEI="VDD", DRNB="VDD", VDD="VDD", VSS="0"))
    L.append(f"Cw_LD LD 0 {C_LD}")
    L += ic_cells("xarr", read_cells())
    L.append(f".ic v(lrblt{c})={{vdd}} v(lrblb{c})={{vdd}} v(ld)=0")
    L += save_wrap(["v(rwlin)", f"v(lrblt{c})", "v(ld)", "v(vdda)"])
    L += run_head(t_end + 1.0)   # past the window: a missed edge reads as its end
    ts = t_in - 1.0
    L += crossing("tri", "v(rwlin)", ts, t_end)
    L += crossing("tld", "v(ld)", ts, t_end)
    L += crossing("tb5", f"v(lrblt{c})", ts, t_end, "fall")
    L += crossing("tb8", f"(v(lrblt{c}) - 0.3*vdd)", ts, t_end, "fall")   # LRBL at 80 %
    L += crossing("tb2", f"(v(lrblt{c}) + 0.3*vdd)", ts, t_end, "fall")   # and at 20 %
    names = ["tri", "tld", "tb5", "tb8", "tb2"]
    L += times(names) + echo([n + "_ns" for n in names]) + [".endc", ".end"]
    return L, [n + "_ns" for n in names], t_end


def global_deck(cells, t_in, fall2080):
    """The group's LRBLs (a ramp) through LD and the GRBL stack to GRBL, the sense and DOUT."""
    t_end = t_in + WINDOW["global"]
    L = head("Tobline model_read_access, global read block: LD to GRBL to DOUT", cut=False)
    L.append(ramp("LRBL", "LRBLIN", t_in, fall2080, rise=False))
    for c in range(4 * GROUP, 4 * GROUP + 4):
        p = c % 4
        on = "VDD" if p == POS else "0"     # RDEC and SEL of the read's column position
        # every cell of row 0 holds 1, so the whole group's LRBLs fall; the bottom ones held
        L.append(cells.inst(f"Xrd{c}", "tobline_lread", LRBLT="LRBLIN", LRBLB="VDD",
                            PCHBT="VDD", PCHBB="0", RDEC=on, GRBL="GRBL", LD=f"LD{c}",
                            VDD="VDD", VSS="0"))
        L.append(cells.inst(f"Xwd{c}", "tobline_lsbd", WBL="WB", WBLB="WB", LD=f"LD{c}",
                            DIN="0", SEL=on, CLEI="VDD", DRNB="VDD", VDD="VDD", VSS="0"))
        L.append(f"Cw_LD{c} LD{c} 0 {C_LD}")
    L.append(cells.inst("Xsa", "tobline_sense", GRBL="GRBL", RDE="VDD", DOUT="DOUT", VDD="VDD",
                        VSS="0"))
    L.append(f"Cw_GRBL GRBL 0 {C_GROUP}")
    L.append(f"Cd DOUT 0 {C_DOUT}")
    L.append(".ic v(grbl)={vdd} v(dout)=0 " + " ".join(f"v(ld{c})=0" for c in
                                                         range(4 * GROUP, 4 * GROUP + 4)))
    L += save_wrap(["v(lrblin)", f"v(ld{CUT_COL})", "v(grbl)", "v(dout)", "v(vdda)"])
    L += run_head(t_end + 1.0)   # past the window: a missed edge reads as its end
    ts = t_in - 1.0
    L += crossing("tld", f"v(ld{CUT_COL})", ts, t_end)
    L += crossing("tgb", "v(grbl)", ts, t_end, "fall")
    L += crossing("tdo", "v(dout)", ts, t_end)
    names = ["tld", "tgb", "tdo"]
    L += times(names) + echo([n + "_ns" for n in names]) + [".endc", ".end"]
    return L, [n + "_ns" for n in names], t_end


# ---------------------------------------------------------------------------- running

def simulate(name, lines, names, sim):
    """Writes a block deck into the run folder and runs it on the corner's header and cells
    with energy_vs_writeback.run, which exits non-zero on any ngspice error or missing figure."""
    header, netlist, folder, root = sim
    src = os.path.join(folder, f"{name}_block.sp")
    with open(src, "w") as f:
        f.write("\n".join(lines) + "\n")
    return spice_run(name, src, names, header, netlist, folder, root, bench="model_read_access")


def edges(name, found, t_end, order):
    """Checks that each crossing happened inside its window (a missed edge reads as the
    window's end), and returns them in ns."""
    for n in order:
        if found[n] >= t_end - 0.05:
            fail(f"the {name} block: {n[:-3]} never crossed within {WINDOW[name]:g} ns")
    return found


def model(params, folder, model_file):
    vvp = os.path.join(folder, "model.vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp]
    cmd += [f"-P{MODEL_TOP}.{p.upper()}={params[p]:.6f}" for p in PARAMS]
    cmd += [MODEL_TB, model_file]
    log = os.path.join(folder, "model.log")
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n")
        f.flush()
        code = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT).returncode
        if code == 0:
            f.write("vvp -n " + vvp + "\n")
            f.flush()
            code = subprocess.run(["vvp", "-n", vvp], cwd=folder, stdout=f,
                                  stderr=subprocess.STDOUT).returncode
    found = {}
    for ln in open(log).read().splitlines():
        m = VALUE.match(ln.strip())
        if m:
            try:
                found[m[1]] = float(m[2])
            except ValueError:
                pass
    names = ("model_access_ns", "model_read_ok", "model_violations")
    missing = [n for n in names if n not in found]
    if code or missing:
        fail(f"the model's bench failed (exit {code}; missing {missing}); see {log}")
    if found["model_read_ok"] != 1:
        fail(f"the model did not read the word it wrote; see {log}")
    if found["model_violations"] != 0:
        fail(f"the model counted protocol violations in its bench; see {log}")
    return found


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--model", default=MODEL, help="the model's file (default: %(default)s)")
    args = ap.parse_args()
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{k}"]
                                   for k in ("HEADER", "NETLIST", "DIR"))
    except KeyError:
        raise SystemExit("model_read_access: run it as signoff's bench model_read_access "
                         "(needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")
    root = os.getcwd()
    if not os.path.exists(args.model):
        fail(f"no model file {args.model}")
    cells = Cells(netlist, CUT)
    if DRIVER not in cells.ports:
        fail(f"the bench's cells must list {DRIVER}, the pin drivers' cell ({DRIVER_INCLUDE})")

    # the decoder and the row
    sim = (header, netlist, folder, root)
    lines, names, t_end = decoder_deck(cells)
    d = edges("decoder", simulate("decoder", lines, names, sim), t_end, names)
    f = {"t_dec_ns": d["twd_ns"] - d["trs_ns"], "t_wl_ns": d["twf_ns"] - d["twd_ns"],
         "rwl_rise_ns": d["tw8_ns"] - d["tw2_ns"]}
    # the local read, from a ramp of the far cell's wordline edge
    t_in = 2.0 + f["rwl_rise_ns"]
    lines, names, t_end = local_deck(cells, t_in, f["rwl_rise_ns"])
    b = edges("local", simulate("local", lines, names, sim), t_end, names)
    f["t_lrbl_ns"] = b["tld_ns"] - b["tri_ns"]
    f["lrbl_fall_ns"] = b["tb2_ns"] - b["tb8_ns"]
    # the global read and the sense, from a ramp of the LRBL's edge
    t_in = 2.0 + f["lrbl_fall_ns"]
    lines, names, t_end = global_deck(cells, t_in, f["lrbl_fall_ns"])
    g = edges("global", simulate("global", lines, names, sim), t_end, names)
    f["t_grbl_ns"] = g["tgb_ns"] - g["tld_ns"]
    f["t_sense_ns"] = g["tdo_ns"] - g["tgb_ns"]
    f["block_sum_ns"] = sum(f[p] for p in PARAMS)

    # the model with those parameters
    m = model(f, folder, args.model)
    f["model_access_ns"] = m["model_access_ns"]
    f["model_read_ok"] = m["model_read_ok"]

    # the extracted critical path, as the bench read_access runs it
    p = spice_run("path", PATH_DECK, ["access_ns", "read1_ok"], header, netlist, folder, root,
                  bench="model_read_access")
    f["path_access_ns"] = p["access_ns"]
    f["path_read1_ok"] = p["read1_ok"]
    if f["path_access_ns"] <= 0:
        fail(f"the path's access is {f['path_access_ns']} ns; see "
             f"{os.path.join(folder, 'path.log')}")
    f["error_pct"] = 100 * abs(f["model_access_ns"] - f["path_access_ns"]) / f["path_access_ns"]
    for n in PARAMS + ("block_sum_ns", "rwl_rise_ns", "lrbl_fall_ns", "model_access_ns",
                       "model_read_ok", "path_access_ns", "path_read1_ok", "error_pct"):
        print(f"{n} = {f[n]:.6g}")


if __name__ == "__main__":
    main()
