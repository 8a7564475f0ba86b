#!/usr/bin/env python3
"""The bench energy_vs_writeback: Tobline's write energy against the write-back reference's,
one macro in memory at a time (design review R13, R17).

Runs two plain decks written by tools/gen_energy.py, one after the other, each on the corner's
models and cells as signoff gives them ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), in $SIGNOFF_DIR:
  benches/write_energy.sp          Tobline alone (tobline_macro, supplies VDDT and VDDAT)
  benches/writeback_reference.sp   the write-back reference alone (tobline_refmacro, VDDR, VDDAR)
Both decks run the same write sequence from the same .ic under the same load, so the saving
is theirs: saving_pct = 100 * (1 - e_tobline_fj / e_ref_fj). The two macros used to share one
circuit (5.3 GB in ngspice, 29 minutes); apart, each takes 2.6 GB, and the two runs take less
time than the one, since each takes only its own time steps (doc/run-times.md has the runs).

Prints, as the one-circuit deck did: e_vdd_fj e_vdda_fj e_tobline_fj errors tob_errors
tob_flips (Tobline), e_ref_vdd_fj e_ref_vdda_fj e_ref_fj ref_errors ref_flips (the reference)
and saving_pct; errors counts Tobline's cells that missed their data, ref_errors the
reference's. Exits non-zero when either simulation fails or a figure is missing.

Run by signoff as the command bench energy_vs_writeback, from the project's root:
    signoff sim signoff/tobline.toml energy_vs_writeback --corner tt --out build/NAME
"""
import os
import re
import subprocess
import sys
import time

DECKS = (("tobline", "benches/write_energy.sp",
          ("e_vdd_fj", "e_vdda_fj", "e_tobline_fj", "errors", "tob_errors", "tob_flips")),
         ("reference", "benches/writeback_reference.sp",
          ("e_ref_vdd_fj", "e_ref_vdda_fj", "e_ref_fj", "ref_errors", "ref_flips")))
CELLS = "sky130_fd_sc_hd.spice"    # the kit's cell library, which the decks include for the pin
                                   # drivers; $SIGNOFF_NETLIST holds the cells the bench names
VALUE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# lines that void a run: ngspice's errors, an aborted or stalled transient, a failed measure
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"^Undefined parameter|Unable to open input file|^\s*\.?meas\w*\s.*failed!")


def deck_for_run(path, header, netlist, root):
    """The committed deck with the corner's header and cells first, its own includes of the
    project's files made absolute, and its copy of the kit's cell library left out when the
    netlist already holds the pin drivers' cell."""
    has_cells = "sky130_fd_sc_hd__inv_1" in open(netlist).read().lower()
    lines = open(path).read().splitlines()
    out = [lines[0], f"* run by tools/energy_vs_writeback.py from {path}",
           f".include {header}", f".include {netlist}"]
    for ln in lines[1:]:
        words = ln.split()
        if words[:1] == [".include"]:
            target = os.path.expandvars(words[1])
            if target.endswith(CELLS) and has_cells:
                continue
            ln = f".include {os.path.join(root, target)}"
        out.append(ln)
    return "\n".join(out) + "\n"


def run(name, path, names, header, netlist, folder, root, bench="energy_vs_writeback"):
    """Runs one deck (deck_for_run) with ngspice in folder and returns its figures names; exits
    non-zero, naming bench, on an ngspice error, a failed measure or a missing figure."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(deck_for_run(path, header, netlist, root))
    log = os.path.join(folder, f"{name}.log")
    start = time.time()
    with open(log, "w") as f:
        code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=f,
                              stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    bad = [ln.strip() for ln in text.splitlines() if FAILED.search(ln)]
    found = {}
    for ln in text.splitlines():
        m = VALUE.match(ln.strip())
        if m:
            try:
                found[m[1]] = float(m[2])
            except ValueError:
                pass
    missing = [n for n in names if n not in found]
    if code or bad or missing:
        print(f"{bench}: the {name} run failed (ngspice exit {code}; "
              f"{bad[:3]}; missing {missing}); see {log}", file=sys.stderr)
        sys.exit(1)
    print(f"* {name}: {path}, {time.time() - start:.0f} s of wall time", file=sys.stderr)
    return {n: found[n] for n in names}


def main():
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{k}"] for k in ("HEADER", "NETLIST", "DIR"))
    except KeyError:
        raise SystemExit("energy_vs_writeback: run it as signoff's bench energy_vs_writeback "
                         "(needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")
    root = os.getcwd()
    figs = {}
    for name, path, names in DECKS:          # one after the other: one macro in memory
        figs |= run(name, path, names, header, netlist, folder, root)
    figs["saving_pct"] = 100 * (1 - figs["e_tobline_fj"] / figs["e_ref_fj"])
    for n in ("e_vdd_fj", "e_vdda_fj", "e_tobline_fj", "errors", "tob_errors", "tob_flips",
              "e_ref_vdd_fj", "e_ref_vdda_fj", "e_ref_fj", "ref_errors", "ref_flips",
              "saving_pct"):
        print(f"{n} = {figs[n]:.10g}")


if __name__ == "__main__":
    main()
