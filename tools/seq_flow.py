#!/usr/bin/env python3
"""Synthesis, place and route of the access sequencer tobline_seq, and its sign-off figures.

Runs the kit's stock ORFS flow (sky130hd; Yosys with its slang front end) on rtl/tobline_seq.sv
with flow/config.mk and flow/constraint.sdc, into build/seq_flow/ (emptied first), then times
the routed block at each flow corner in an OpenROAD session of its own (flow/seq_report.tcl),
checks its structure (flow/seq_check.tcl) and counts the routing's violations from the flow's
reports. Prints "name = number" lines:

  setup_slack_ns, hold_slack_ns   worst over both corners (ss_n40C_1v28, ff_n40C_1v56)
  violations                      DRC markers + antenna violations + unrouted nets
  strobe_gates                    strobe pins (DRN, WWLS, RWLS, RDE, CLE) not driven straight
                                  by a flip-flop's Q (design review P7)
  cells, area_um2                 logic cells (no fill, tap or decap) and their area
  and the per-corner figures.

Exits non-zero when the flow fails or a report is missing or cannot be read.
Usage: python3 tools/seq_flow.py [--no-flow]   (--no-flow: figures of the last run only)
"""
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "seq_flow")
SUB = os.path.join("sky130hd", "tobline_seq", "base")
RESULTS = os.path.join(BUILD, "results", SUB)
REPORTS = os.path.join(BUILD, "reports", SUB)
LOGS = os.path.join(BUILD, "logs", SUB)
CORNERS = {"slow": "ss_n40C_1v28", "fast": "ff_n40C_1v56"}
NUM_CORES = "2"


def fail(msg):
    print(f"seq_flow: {msg}", file=sys.stderr)
    sys.exit(1)


def env_dir(name):
    val = os.environ.get(name)
    if not val or not os.path.isdir(val):
        fail(f"{name} is not set to a folder")
    return val


def run(cmd, env, log):
    with open(log, "w") as f:
        return subprocess.run(cmd, env=env, stdout=f, stderr=subprocess.STDOUT).returncode


def figures(text, what):
    out = {}
    for m in re.finditer(r"^(\w+) = (-?[0-9.]+(?:e-?\d+)?)\s*$", text, re.M):
        out[m.group(1)] = float(m.group(2))
    if not out:
        fail(f"no figures from {what}")
    return out


def openroad(script, env, log):
    with open(log, "w") as f:
        p = subprocess.run(["openroad", "-exit", "-no_init", script], env=env,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        f.write(p.stdout)
    if p.returncode != 0 or "Error" in p.stdout:
        fail(f"{os.path.basename(script)} failed, see {log}")
    return p.stdout


def main():
    flow_home = env_dir("FLOW_HOME")
    pdk_root = env_dir("PDK_ROOT")
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=NUM_CORES)
    t0 = time.time()
    if "--no-flow" not in sys.argv:
        shutil.rmtree(BUILD, ignore_errors=True)
        os.makedirs(BUILD)
        rc = run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                  f"WORK_HOME={BUILD}", f"NUM_CORES={NUM_CORES}"],
                 env, os.path.join(BUILD, "flow.log"))
        if rc != 0:
            fail(f"the flow stopped (exit {rc}), see {BUILD}/flow.log")
    flow_s = time.time() - t0

    # Timing, one corner a session.
    lib_dir = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    figs = {}
    for name, lib in CORNERS.items():
        e = dict(env, SEQ_CORNER=name, SEQ_RESULTS=RESULTS,
                 SEQ_SDC=os.path.join(ROOT, "flow", "constraint.sdc"),
                 SEQ_LIB=os.path.join(lib_dir, f"sky130_fd_sc_hd__{lib}.lib"))
        out = openroad(os.path.join(ROOT, "flow", "seq_report.tcl"), e,
                       os.path.join(BUILD, f"report_{name}.log"))
        figs.update(figures(out, f"the {name} timing"))
    for key in ("setup_slack_ns", "hold_slack_ns"):
        vals = [figs.get(f"{c}_{key}") for c in CORNERS]
        if None in vals:
            fail(f"{key} missing at a corner")
        figs[key] = min(vals)

    # Structure: strobe drivers, the chain, unrouted nets, cells.
    out = openroad(os.path.join(ROOT, "flow", "seq_check.tcl"), dict(env, SEQ_RESULTS=RESULTS),
                   os.path.join(BUILD, "check.log"))
    figs.update(figures(out, "the structure check"))
    for key in ("cells", "area_um2", "strobe_gates", "chain_cells", "unrouted_nets"):
        if key not in figs:
            fail(f"{key} missing from the structure check")

    # DRC markers of the detailed router's last report (present, empty when clean).
    drc_rpt = os.path.join(REPORTS, "5_route_drc.rpt")
    if not os.path.isfile(drc_rpt):
        fail(f"{drc_rpt} missing")
    with open(drc_rpt) as f:
        drc = sum(1 for line in f if line.lstrip().lower().startswith("violation type"))
    # Antenna violations: the last check_antennas of the routing step (nets and pins).
    route_log = os.path.join(LOGS, "5_2_route.log")
    if not os.path.isfile(route_log):
        fail(f"{route_log} missing")
    text = open(route_log).read()
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", text)
    drt_drc = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)
    if not nets or not pins or not drt_drc:
        fail(f"no antenna or DRC count in {route_log}")
    antenna = int(nets[-1]) + int(pins[-1])
    drc = max(drc, int(drt_drc[-1]))
    figs["drc_markers"] = drc
    figs["antenna_violations"] = antenna
    figs["violations"] = drc + antenna + int(figs["unrouted_nets"])
    figs["flow_s"] = round(flow_s)

    order = ["setup_slack_ns", "hold_slack_ns", "violations", "strobe_gates", "cells", "area_um2",
             "drc_markers", "antenna_violations", "unrouted_nets", "chain_cells"]
    order += sorted(k for k in figs if k.startswith(tuple(CORNERS)))
    order += ["flow_s"]
    for k in order:
        v = figs[k]
        print(f"{k} = {v:.3f}" if k.endswith("_ns") else f"{k} = {v:.1f}" if k == "area_um2"
              else f"{k} = {int(v)}")


if __name__ == "__main__":
    main()
