"""Run the sequencer's self-checking bench (tests/seq/tb_tobline_seq.sv) on every vector file
tests/cases/seq_*.txt, with Icarus Verilog, and print the totals as figures:

    failures = N        failed checks, all runs (row sequencer_bench: 0)
    checks = N          checks made
    cases = N, runs = N, cycles = N, reads_checked = N, resets = N

    python3 tools/seq_tb.py [CASE ...]

The bench is compiled (iverilog -g2012) with rtl/tobline_seq.sv and the macro model
rtl/tobline_model.sv twice: the model at tt (its defaults) and at ss_cold, the slowest corner
(rtl/tobline_model_corners.svh), whose self-timed write runs into the restore half. Each case
is one vvp run with each. The work goes to $SIGNOFF_DIR (a sign-off run) or build/seq: the
compiled benches and one log a run. Exits non-zero, with no figures, when a compile fails, a
run ends without its totals, or a run made no check.
"""
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["tests/seq/tb_tobline_seq.sv", "rtl/tobline_seq.sv", "rtl/tobline_model.sv"]
COUNTS = ["checks", "failures", "cycles", "reads_checked", "resets"]
# the macro model's corner: iverilog defines for the bench
MACROS = {"tt": [], "ss_cold": ["-D", "TB_MACRO_SS_COLD"]}


def fail(msg):
    print(f"seq_tb: {msg}", file=sys.stderr)
    sys.exit(1)


def compile_bench(macro, defines, work):
    vvp_file = os.path.join(work, f"tb_tobline_seq_{macro}.vvp")
    cmd = ["iverilog", "-g2012", "-I", "rtl"] + defines + ["-o", vvp_file] + SOURCES
    r = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(work, f"compile_{macro}.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0:
        sys.stderr.write(r.stdout + r.stderr)
        fail(f"compile failed (exit {r.returncode}), macro model at {macro}")
    return vvp_file


def run_case(case, macro, vvp_file, work):
    """One vvp run: its counts, or a failure of the runner."""
    name = f"{os.path.splitext(os.path.basename(case))[0]}_{macro}"
    r = subprocess.run(["vvp", "-n", vvp_file, f"+cases={case}"], capture_output=True,
                       text=True)
    log = os.path.join(work, f"{name}.log")
    with open(log, "w") as f:
        f.write(r.stdout + r.stderr)
    where = os.path.relpath(log, ROOT)
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr:
        fail(f"{case}, macro at {macro}: vvp failed (exit {r.returncode}); see {where}")
    got = {}
    for k in COUNTS:
        m = re.findall(rf"^{k} = (\d+)$", r.stdout, re.M)
        if len(m) != 1:
            fail(f"{case}, macro at {macro}: the run printed no single '{k} = N'; see {where}")
        got[k] = int(m[0])
    if got["checks"] == 0:
        fail(f"{case}, macro at {macro}: nothing was checked; see {where}")
    print(f"seq_tb: {case}, macro at {macro}: {got['checks']} checks, {got['failures']} "
          f"failures, {got['cycles']} cycles", file=sys.stderr)
    for ln in r.stdout.splitlines():
        if ln.startswith("FAIL"):
            print(f"seq_tb: {name}: {ln}", file=sys.stderr)
    return got


def main():
    os.chdir(ROOT)
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seq")
    os.makedirs(work, exist_ok=True)
    cases = sys.argv[1:] or sorted(glob.glob("tests/cases/seq_*.txt"))
    if not cases:
        fail("no vector files tests/cases/seq_*.txt")
    for src in SOURCES + cases:
        if not os.path.isfile(src):
            fail(f"missing {src}")

    total = {k: 0 for k in COUNTS}
    runs = 0
    for macro, defines in MACROS.items():
        vvp_file = compile_bench(macro, defines, work)
        for case in cases:
            got = run_case(case, macro, vvp_file, work)
            for k in COUNTS:
                total[k] += got[k]
            runs += 1

    print(f"cases = {len(cases)}")
    print(f"runs = {runs}")
    for k in COUNTS:
        print(f"{k} = {total[k]}")


if __name__ == "__main__":
    main()
