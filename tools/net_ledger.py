#!/usr/bin/env python3
"""Write energy of tobline_macro by net (design review R9, R15), beside the ledger by block.

For every net of tobline_macro that switches in the write sequence of the ledger by block
(tools/gen_energy.py: checkerboard to words 0..7 and 32..39 over the inverse, then the inverse,
32 writes), one simulation of the macro in split-supply form with every net saved gives:

  C       the net's capacitance: the gate, overlap and junction charge of every device terminal
          on it, from the kit's models, plus the netlist's explicit capacitors;
  rise    its total rising swing, within the rails (an excursion past a rail is coupling, whose
          charge flows back into that rail through the device holding the net);
  coupled the part of C x rise taken while no channel to a supply or to another net conducts
          (a bump from a neighbour's edge: the neighbour's driver paid for it);
  shared  the part taken, through a conducting channel, from a neighbour falling at the same
          step (an equalizer, a stack node, an access device): no supply paid for it;
  E       VDD x (C x rise - coupled - shared) per write: the charge the net drew from a supply.
A channel conducts when |Vgs| exceeds the device's measured Vth. Each net belongs to the block
whose supply charges it (the block of its pull-up devices), or to the block it lies in.

Device capacitances are measured once per kind and size (model, W, L, ad, as, pd, ps) in one
small deck at the run's corner, as charge over swing:
  cg      gate, full swing, drain, source and body at the off rail (the channel off, then on)
  cg_off, cg_on   the same over the first and last sixth of the swing (channel off, channel on)
  cd, cs  drain (source) junction and overlap, full swing, channel off
  vth     |Vgs| of the diode-connected device at 100 nA x W/L
The sums by block go beside the energy each block's supply delivered in the same run; the gap is
short-circuit current and what the capacitance table misses (Miller coupling between two nets
switching in opposite directions, the channel charge of a device whose source and drain move).

Run by signoff as the command bench net_ledger (reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
works in $SIGNOFF_DIR):
    signoff sim signoff/tobline.toml net_ledger --corner tt --out build/net_ledger
Prints the sums by block as figures and writes net_ledger.md (the tables: by block, device
capacitances, by net, the 15 largest nets) and nets.csv (every net) to the run folder.
    python3 tools/net_ledger.py --again RUN_FOLDER
remakes the tables from that run's logs and waveforms, without simulating.
"""
import collections
import csv
import hashlib
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_energy                    # noqa: E402  the split macro, the sequence, the cell checks
import stim                          # noqa: E402
from stim import cell_ic, T_START, PERIOD   # noqa: E402

RAILS = {"0", "vss", "gnd"}
BLOCKS = {"xwl": "wldrv", "xcs": "colsel", "xrep": "lreplica", "xrd": "lread", "xwd": "driver",
          "xsa": "sense", "xarr": "array"}
SUPPLY = dict(gen_energy.LEDGER_BLOCKS)          # supply pin -> block
TOP = "xt"                                       # the macro's instance in the deck
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m[1]) * UNITS.get(m[2] or "", 1.0)


# ---------------------------------------------------------------- netlist

def cards(text):
    """Lines of a SPICE text, continuations joined, comments dropped, lower case."""
    out = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckts(*texts):
    """{name: (pins, [element cards])}; the first definition wins, as in ngspice."""
    found, cur = {}, None
    for text in texts:
        for c in cards(text):
            w = c.split()
            if w[0] == ".subckt":
                cur = (w[1], [p for p in w[2:] if "=" not in p], [])
            elif w[0] == ".ends" and cur:
                found.setdefault(cur[0], (cur[1], cur[2]))
                cur = None
            elif cur and not c.startswith("."):
                cur[2].append(c)
    return found


def flatten(lib, name, path, nets):
    """Devices and capacitors of subcircuit name, nets in ngspice's flat names.
    Yields ('m', inst, model, (d, g, s, b), params) and ('c', inst, a, b, farads)."""
    pins, body = lib[name]
    local = dict(zip(pins, nets))

    def net(n):
        if n in RAILS:
            return "0"
        return local.get(n, f"{path}.{n}" if path else n)

    for c in body:
        w = c.split()
        inst = f"{path}.{w[0]}" if path else w[0]
        if w[0][0] == "c":
            yield ("c", inst, net(w[1]), net(w[2]), number(w[3]))
        elif w[0][0] == "x":
            args = [t for t in w[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in w[1:] if "=" in t)
            sub = args[-1]
            if sub in lib:
                yield from flatten(lib, sub, inst, [net(n) for n in args[:-1]])
            elif "fet" in sub:
                yield ("m", inst, sub, tuple(net(n) for n in args[:4]),
                       {k: number(v) for k, v in params.items()})
            else:
                raise SystemExit(f"net_ledger: {inst} instantiates {sub}, which no file defines")
        elif w[0][0] != "r":            # a resistor's ends are two nets, each its own row
            raise SystemExit(f"net_ledger: element {w[0]} in {name} is not handled")


def kind(model, p):
    return (model, p["w"], p["l"], p.get("ad", 0.0), p.get("as", 0.0), p.get("pd", 0.0),
            p.get("ps", 0.0))


# ---------------------------------------------------------------- device capacitances

def device_deck(kinds, header):
    """One deck: for each kind, a gate, a drain, a source and a threshold fixture."""
    d = ["* net_ledger: device capacitances by kind, charge over swing (tools/net_ledger.py)",
         f".include {header}", ""]
    ctl = []
    for i, (model, w, l, ad, as_, pd, ps) in enumerate(kinds):
        geo = f"w={w:g} l={l:g} ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}"
        p = "pfet" in model
        on, off = ("0", "{vdd}") if p else ("{vdd}", "0")   # gate levels; rail = the off one
        ramp = f"pwl(0 {off} 1n {off} 13n {on} 30n {on})"    # 12 ns: displacement current only
        rail = off
        swing = ramp                                          # a terminal swings as a gate does
        d += [f"* kind {i}: {model} {geo}",
              f"VR{i} r{i} 0 {rail}",
              f"VG{i} g{i} 0 {ramp}",
              f"XG{i} r{i} g{i} r{i} r{i} {model} {geo}",
              f"VD{i} d{i} 0 {swing}",
              f"XD{i} d{i} r{i} r{i} r{i} {model} {geo}",
              f"VS{i} s{i} 0 {swing}",
              f"XS{i} r{i} r{i} s{i} r{i} {model} {geo}",
              f"IT{i} " + (f"t{i} 0" if p else f"0 t{i}") + f" dc {1e-7 * w / l:.4e}",
              f"XT{i} t{i} t{i} r{i} r{i} {model} {geo}"]
        for tag, src, a, b in (("qg", f"VG{i}", 1, 13), ("qgoff", f"VG{i}", 1, 3),
                               ("qgon", f"VG{i}", 11, 13), ("qd", f"VD{i}", 1, 13),
                               ("qs", f"VS{i}", 1, 13)):
            ctl.append(f"meas tran {tag}{i} integ i({src}) from={a}n to={b}n")
        ctl.append(f"meas tran vt{i} find v(t{i}) at=0.5n")
        ctl.append(f"meas tran rl{i} find v(r{i}) at=0.5n")
    d += ["Vsup vsup 0 {vdd}", ".tran 10p 20n", ".control", "run",
          "meas tran vsup find v(vsup) at=0.5n"] + ctl
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


def values(log):
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s*=\s*([-+\d.e]+)", log)}


def device_caps(kinds, header, folder, again):
    deck = os.path.join(folder, "net_ledger_devices.sp")
    if not again:
        with open(deck, "w") as f:
            f.write(device_deck(kinds, header))
    v = values(ngspice(deck, folder, "net_ledger_devices", again))
    vdd = v["vsup"]
    caps = {}
    for i, k in enumerate(kinds):
        def q(t):
            return abs(v[f"{t}{i}"])
        caps[k] = {"cg": q("qg") / vdd, "cg_off": q("qgoff") / (vdd / 6),
                   "cg_on": q("qgon") / (vdd / 6), "cd": q("qd") / vdd, "cs": q("qs") / vdd,
                   "vth": abs(v[f"vt{i}"] - v[f"rl{i}"])}
    return caps, vdd


def ngspice(deck, folder, stem, again=False):
    """Runs a deck in the folder; again: read the log of an earlier run instead."""
    log = os.path.join(folder, stem + ".log")
    code = 0
    if not again:
        with open(log, "w") as f:
            code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=f,
                                  stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    bad = [ln for ln in text.splitlines()
           if re.match(r"\s*(error|fatal)\b", ln, re.I) or "aborted" in ln
           or "Timestep too small" in ln or re.search(r"failed!?$", ln.strip())]
    if code or bad:
        print(f"net_ledger: ngspice failed on {stem} (exit {code}): "
              f"{bad[:2]}; see {log}", file=sys.stderr)
        sys.exit(1)
    return text


# ---------------------------------------------------------------- the macro's write sequence

def macro_deck(words, header, netlist, split_file, nets):
    n = len(words)
    tob, _ = gen_energy.write_sequence(words)
    t_a, t_b = T_START, T_START + PERIOD * 2 * n
    t_mid = T_START + PERIOD * n - 0.5
    sup = [s for s, _ in gen_energy.LEDGER_BLOCKS]
    d = ["* net_ledger: tobline_macro in split-supply form, the ledger's write sequence, every net",
         "* saved (tools/net_ledger.py; the sequence and checks of tools/gen_energy.py)",
         f".include {header}", f".include {netlist}",
         f".include {os.path.abspath('spice/top/tobline_array.spice')}",
         f".include {split_file}", "",
         f"{TOP.capitalize()} {gen_energy.pins('')} " + " ".join(sup) + " 0 tobline_macro_split"]
    d += [gen_energy.supply(f"V{s}", s) for s in sup] + gen_energy.dout_loads("")
    if hasattr(stim, "pin_drivers"):              # the pins driven as the ledger's are [R10]
        d += [os.path.expandvars(ln) for ln in stim.pin_drivers(tob)]
    else:
        d += tob.sources("")
    d += cell_ic(f"{TOP}.xarr", gen_energy.inverse)
    d += gen_energy.match_count("mt", TOP, words)
    save = [f"v({x})" for x in nets] + [f"i(V{s})" for s in sup] + ["v(mt)", "v(VDD_WL)"]
    d += [".save " + " ".join(save[i:i + 12]) for i in range(0, len(save), 12)]
    d += gen_energy.tran(t_b + 1.0)
    d += [".control", "run", "meas tran vsup find v(VDD_WL) at=1n"]
    for s, blk in gen_energy.LEDGER_BLOCKS:
        d += gen_energy.energy(f"meas_{blk}_fj", f"V{s}", t_a, t_b, 2 * n)
        d.append(f"print meas_{blk}_fj")
    d += gen_energy.checks("t", "mt", 4.0, t_mid, t_b + 0.5, 4 * n)
    d += ["set filetype=binary", "write net_ledger.raw", ".endc", ".end"]
    return "\n".join(d) + "\n", t_a, t_b


def read_raw(path):
    """Binary ngspice raw file: {lower-case vector name: array}."""
    with open(path, "rb") as f:
        head = b""
        while not head.endswith(b"Binary:\n"):
            head += f.readline()
        data = f.read()
    text = head.decode()
    nvar = int(re.search(r"No\. Variables:\s*(\d+)", text)[1])
    npts = int(re.search(r"No\. Points:\s*(\d+)", text)[1])
    var = re.search(r"Variables:\n(.*)Binary:", text, re.S)[1].splitlines()
    order = [ln.split()[1].lower() for ln in var if ln.strip()]
    a = np.frombuffer(data, dtype=np.float64, count=nvar * npts).reshape(npts, nvar)
    return {nm: a[:, j] for j, nm in enumerate(order)}


# ---------------------------------------------------------------- the ledger

def charge_ledger(nets, volt, cap, mos, caps, rails, supplies, pins, vdd):
    """{net: (rising swing V, charge of rises with no charging path on, charge taken from a
    falling neighbour, charge drawn from a supply)} over the window; volt is clipped to the
    rails, since an excursion beyond them is coupling whose charge flows back into the rail."""
    n = len(next(iter(volt.values()))) - 1
    path = {x: np.full(n, x in pins) for x in nets}      # a pin is charged by its source

    def level(x):                                        # after each step; rails are fixed
        return volt[x][1:] if x in volt else np.full(n, 0.0 if x == "0" else vdd)

    pairs = []
    for _, inst, model, (dn, gn, sn, bn), p in mos:
        if dn == sn or (dn in rails and sn in rails):
            continue
        vth = caps[kind(model, p)]["vth"]
        vg, va, vb = level(gn), level(dn), level(sn)
        on = (vg - np.minimum(va, vb) > vth) if "nfet" in model else \
             (np.maximum(va, vb) - vg > vth)
        for a, b in ((dn, sn), (sn, dn)):          # a channel on from a supply or a net
            if a not in rails and (b in supplies or b not in rails):
                path[a] |= on
        if dn not in rails and sn not in rails:
            pairs.append((dn, sn, on))
    dv = {x: np.diff(volt[x]) for x in nets}
    rise_q = {x: cap[x] * np.where(path[x], np.clip(dv[x], 0, None), 0.0) for x in nets}
    fall_q = {x: cap[x] * np.clip(-dv[x], 0, None) for x in nets}
    shared = dict.fromkeys(nets, 0.0)
    for a0, b0, on in pairs:                      # charge passed between two switching nets
        for a, b in ((a0, b0), (b0, a0)):
            s = np.where(on, np.minimum(rise_q[a], fall_q[b]), 0.0)
            rise_q[a] = rise_q[a] - s
            fall_q[b] = fall_q[b] - s
            shared[a] += s.sum()
    out = {}
    for x in nets:
        rise = np.clip(dv[x], 0, None)
        coupled = cap[x] * rise[~path[x]].sum()
        out[x] = (rise.sum(), coupled, shared[x], rise_q[x].sum())
    return out


def same_macro(split_text, macro_text):
    """Whether the split form is tobline_macro with its supplies joined."""
    def body(text):
        out = []
        for c in cards(text):
            c = re.sub(r"\bvdd_\w+\b", "vdd", c)
            out.append(" ".join(dict.fromkeys(c.split())) if c.startswith(".subckt") else c)
        return [c.replace("tobline_macro_split", "tobline_macro") for c in out]
    return body(split_text) == body(macro_text)


def block_of(inst):
    """The block of an element by its instance path; None for the macro's own wire capacitors."""
    parts = inst.split(".")
    return BLOCKS[re.sub(r"\d+$", "", parts[1])] if len(parts) > 2 else None


def main():
    again = len(sys.argv) == 3 and sys.argv[1] == "--again"
    if again:       # the tables again from an earlier run's folder, without simulating
        folder = os.path.abspath(sys.argv[2])
        header, netlist = (os.path.join(folder, f) for f in ("header.spice", "cells.spice"))
    else:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder) or len(sys.argv) > 1 and not again:
        raise SystemExit("net_ledger: run it as signoff's bench net_ledger (needs "
                         "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR), or --again RUN_FOLDER")
    words = gen_energy.short_words(16)

    # the macro, flattened, from the run's leaves and the committed levels above
    split_file = os.path.join(folder, "tobline_macro_split.spice")
    if again:
        split_text = open(split_file).read()
    else:
        split_text = gen_energy.split("tobline_macro_split", "tobline_lsbd", [
            "* tobline_macro_split: tobline_macro with one VDD pin a block (tools/gen_energy.py)"])
        with open(split_file, "w") as f:
            f.write(split_text)
    macro_text = open("spice/top/tobline_macro.spice").read()
    if not again and not same_macro(split_text, macro_text):
        raise SystemExit("net_ledger: spice/top/tobline_macro.spice differs from what "
                         "tools/gen_levels.py writes now: run make generated")
    texts = [open(netlist).read(), open("spice/top/tobline_array.spice").read(), split_text]
    digest = hashlib.sha256("".join(texts).encode()).hexdigest()[:12]
    lib = subckts(*texts)
    pins = lib["tobline_macro_split"][0]
    supplies = {s.lower() for s in SUPPLY}
    top_nets = [p if p not in RAILS else "0" for p in pins]
    elems = list(flatten(lib, "tobline_macro_split", TOP, top_nets))
    rails = RAILS | supplies
    mos = [e for e in elems if e[0] == "m"]
    kinds = sorted({kind(e[2], e[4]) for e in mos})

    caps, vdd = device_caps(kinds, header, folder, again)

    # capacitance per net, and the block whose supply charges it
    cap = collections.defaultdict(float)
    owner, home = {}, {}
    for e in elems:
        if e[0] == "c":
            for x in e[2:4]:
                cap[x] += e[4]
                if block_of(e[1]):
                    home.setdefault(x, block_of(e[1]))
            continue
        _, inst, model, (dn, gn, sn, bn), p = e
        k, m = caps[kind(model, p)], p.get("m", 1.0)
        for x, c in ((gn, k["cg"]), (dn, k["cd"]), (sn, k["cs"])):
            cap[x] += m * c
            home.setdefault(x, block_of(inst))
        for x, y in ((dn, sn), (sn, dn)):        # a channel from a supply charges x
            if y in supplies and x not in rails:
                owner.setdefault(x, SUPPLY[y.upper()])
    for b in range(4):
        cap[f"dout{b}"] += 10e-15                 # the bench's DOUT loads, as the ledger's
    nets = sorted(x for x in cap if x not in rails)

    deck, t_a, t_b = macro_deck(words, header, netlist, split_file, nets)
    path = os.path.join(folder, "net_ledger_macro.sp")
    if not again:
        with open(path, "w") as f:
            f.write(deck)
    log = ngspice(path, folder, "net_ledger_macro", again)
    rss = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    meas = values(log)
    raw = read_raw(os.path.join(folder, "net_ledger.raw"))
    t = raw["time"]
    win = (t >= t_a * 1e-9) & (t <= t_b * 1e-9)
    volt = {x: np.clip(raw[x if x in raw else f"v({x})"][win], 0.0, vdd) for x in nets}
    ledger = charge_ledger(nets, volt, cap, mos, caps, rails, supplies, pins, vdd)
    nw = 2 * len(words)
    rows = []
    for x in nets:
        rise, coupled, shared, q = ledger[x]
        blk = owner.get(x) or ("pins" if x in pins else home[x])
        name = x[len(TOP) + 1:] if x.startswith(TOP + ".") else x
        rows.append((name, blk, cap[x] * 1e15, rise / vdd / nw,
                     vdd * coupled / nw * 1e15, vdd * shared / nw * 1e15, vdd * q / nw * 1e15))
    sums = collections.defaultdict(float)
    for r in rows:
        sums[r[1]] += r[6]
    by_block = [(blk, sums[blk], meas[f"meas_{blk}_fj"]) for _, blk in gen_energy.LEDGER_BLOCKS]
    write_tables(folder, rows, kinds, caps, digest, vdd, by_block, sums["pins"])
    for blk, e, m in by_block:
        print(f"net_{blk}_fj = {e:.2f}")
        print(f"meas_{blk}_fj = {m:.2f}")
        print(f"gap_{blk}_fj = {m - e:.2f}")
    tot_net, tot_meas = sum(b[1] for b in by_block), sum(b[2] for b in by_block)
    print(f"net_pins_fj = {sums['pins']:.2f}")
    print(f"net_total_fj = {tot_net:.2f}")
    print(f"meas_total_fj = {tot_meas:.2f}")
    print(f"gap_total_fj = {tot_meas - tot_net:.2f}")
    print(f"gap_total_pct = {100 * (tot_meas - tot_net) / tot_meas:.2f}")
    print(f"errors = {meas['t_errors']:g}")
    print(f"flips = {meas['t_flips']:g}")
    print(f"nets_saved = {len(nets)}")
    print(f"nets_switching = {sum(r[3] >= 0.001 for r in rows)}")
    if not again:
        print(f"sim_rss_mb = {rss:.0f}")
    if meas["t_errors"] != 0:
        sys.exit("net_ledger: the macro did not write every word: the ledger is not a write's")


def group(name):
    """The name of a net in any instance of a repeated block: xwd3.g1 -> xwd*.g1, WBL3 -> WBL*."""
    parts = name.split(".")
    if len(parts) == 1:
        return re.sub(r"\d+$", "*", name)
    return ".".join([re.sub(r"\d+", "*", p) for p in parts[:-1]] + parts[-1:])


def write_tables(folder, rows, kinds, caps, digest, vdd, by_block, pins_fj):
    with open(os.path.join(folder, "nets.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["net", "block", "c_ff", "swings_per_write", "coupled_fj", "shared_fj",
                    "e_fj"])
        for r in sorted(rows, key=lambda r: -r[6]):
            w.writerow([r[0], r[1]] + [f"{v:.4f}" for v in r[2:]])
    dev = ["| Device | W um | L um | ad um2 | pd um | Gate fF | Gate, channel off fF | "
           "Gate, channel on fF | Drain fF | Source fF | Vth V |", "|---" * 11 + "|"]
    for k in kinds:
        c = caps[k]
        dev.append(f"| {k[0].replace('sky130_fd_pr__', '')} | {k[1]:g} | {k[2]:g} | {k[3]:g} | "
                   f"{k[5]:g} | " + " | ".join(f"{c[t] * 1e15:.3f}" for t in
                                               ("cg", "cg_off", "cg_on", "cd", "cs")) +
                   f" | {c['vth']:.3f} |")
    blocks = ["| Block (supply) | Capacitive sum fJ | Measured fJ | Gap fJ | Gap % |",
              "|---|---|---|---|---|"]
    for blk, e, m in by_block + [("total", sum(b[1] for b in by_block),
                                  sum(b[2] for b in by_block))]:
        pct = f"{100 * (m - e) / m:.1f}" if abs(m) > 1 else "-"
        blocks.append(f"| {blk} | {e:.1f} | {m:.1f} | {m - e:.1f} | {pct} |")
    blocks.append(f"| pins (driven from outside, in no block's supply) | {pins_fj:.1f} "
                  "| - | - | - |")
    groups = collections.defaultdict(list)
    for r in rows:
        groups[(r[1], group(r[0]))].append(r)
    nets = ["| Block | Net | Nets | C fF each | Swings a write, each | C VDD rise fJ | "
            "Coupled fJ | Shared fJ | fJ a write |", "|---" * 9 + "|"]
    rest = collections.defaultdict(lambda: [0, 0.0])
    for (blk, g), rs in sorted(groups.items(), key=lambda kv: -sum(r[6] for r in kv[1])):
        e = [sum(r[i] for r in rs) for i in (4, 5, 6)]
        if e[2] < 1.0:
            rest[blk][0] += len(rs)
            rest[blk][1] += e[2]
            continue
        gross = sum(r[2] * r[3] for r in rs) * vdd * vdd
        name = g if len(rs) > 1 else rs[0][0]
        nets.append(f"| {blk} | {name} | {len(rs)} | {np.mean([r[2] for r in rs]):.2f} | "
                    f"{np.mean([r[3] for r in rs]):.3f} | {gross:.2f} | {e[0]:.2f} | "
                    f"{e[1]:.2f} | {e[2]:.2f} |")
    for blk, (n, e) in sorted(rest.items()):
        nets.append(f"| {blk} | other nets, under 1 fJ a group | {n} | | | | | | {e:.2f} |")
    big = ["| Net | Block | C fF | Swings a write | fJ a write |", "|---|---|---|---|---|"]
    big += [f"| {r[0]} | {r[1]} | {r[2]:.2f} | {r[3]:.3f} | {r[6]:.2f} |"
            for r in sorted(rows, key=lambda r: -r[6])[:15]]
    text = [f"Netlist digest (sha256 of the leaves, the array and the split macro): {digest}",
            "", "By block", ""] + blocks + ["", "Device capacitances", ""] + dev + \
        ["", "By net (a group: the same net in each instance of a repeated block)", ""] + nets + \
        ["", "The 15 largest nets", ""] + big
    with open(os.path.join(folder, "net_ledger.md"), "w") as f:
        f.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
