"""Write rtl/tobline_model_corners.svh, the per-corner parameters of the timed model
(rtl/tobline_model.sv), from a sign-off's spec/values.csv.

    python3 tools/gen_model_params.py [VALUES_CSV] [-o rtl/tobline_model_corners.svh]

values.csv (signoff run or signoff sim) has one line a figure: row,where,value,unit,netlist,
where "where" starts with the corner's name. The rows read, per corner:

  model_t_dec, model_t_wl, model_t_lrbl,   the read path's stages, printed by the
  model_t_grbl, model_t_sense              model_read_access bench (t_dec_ns ... t_sense_ns);
                                           without these rows, the bench's own log beside
                                           values.csv (model_read_access/CORNER/command.log)
  read_access                              RWLS to DOUT, the whole path: used only where the
                                           five stages are missing, split by SPLIT below
  write_end                                DRNI's fall after the cycle's start (half_select);
                                           T_WRITE_NS = write_end - T_STROBE (tools/stim.py:
                                           the benches raise DRN and WWLS T_STROBE into the cycle)
  leakage                                  leak_per_bit_na
  write_energy (tt)                        energy_pj: E_WRITE_PJ
  power (tt)                               avg_uw at 50 MHz, reads and writes fifty-fifty: a write
                                           and a read take two cycles, so
                                           E_READ_PJ = 2 * avg_uw / 50 MHz - E_WRITE_PJ
                                           (uW / MHz = pJ)

Where a row gives several values at one corner (samples), the largest is taken: the slowest
delay, the latest end, the highest leakage. Energies are measured at tt only; every corner
carries the tt values. VDD_V is the corner's supply (signoff/tobline.limits.toml). T_PRE_NS
(RDE's fall to DOUT low: the GRBL precharge and the sense inverter) has no bench yet: it is
PRE_TT_NS, scaled at each corner by the corner's read access over tt's. A figure missing at a
corner stops the generator, unless --fill copies tt's value there (and the header lists each).
The model's defaults (rtl/tobline_model.sv) are the tt values, kept by hand: the generator lists
each default that differs (--check: and exits 1).
"""
import argparse
import csv
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stim import T_STROBE, PERIOD  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "tobline.limits.toml")
OUT = os.path.join(ROOT, "rtl", "tobline_model_corners.svh")
MODEL = os.path.join(ROOT, "rtl", "tobline_model.sv")
F_CLK_MHZ = 1e3 / PERIOD

STAGES = ["T_DEC_NS", "T_WL_NS", "T_LRBL_NS", "T_GRBL_NS", "T_SENSE_NS"]
STAGE_ROW = {"T_DEC_NS": "model_t_dec", "T_WL_NS": "model_t_wl", "T_LRBL_NS": "model_t_lrbl",
             "T_GRBL_NS": "model_t_grbl", "T_SENSE_NS": "model_t_sense"}
# Share of each stage in the read access, used only where the stages are not measured: from
# doc/plan-changes.md (C6) at ss_cold, RWLS to RWL0 2.5 ns and the real LD 1.3 ns later of the
# 5.2 ns access; the rest (GRBL and sense) split 60/40; the wordline's run to the far cell a
# small part of the decoder's share. An estimate, printed as such in the header.
SPLIT = {"T_DEC_NS": 0.44, "T_WL_NS": 0.04, "T_LRBL_NS": 0.25, "T_GRBL_NS": 0.16,
         "T_SENSE_NS": 0.11}
PRE_TT_NS = 0.30   # estimate: the GRBL precharge pMOS (0.84 um) restores ~15 fF, then the inverter
ORDER = STAGES + ["T_WRITE_NS", "T_PRE_NS", "E_WRITE_PJ", "E_READ_PJ", "LEAK_NA_PER_BIT", "VDD_V"]


def read_values(path):
    """{row: {corner: [values]}} from a values.csv."""
    rows = {}
    with open(path, newline="") as f:
        lines = [ln for ln in f if not ln.startswith("#")]
    for rec in csv.DictReader(lines):
        corner = rec["where"].split()[0].rstrip(",")
        try:
            value = float(rec["value"])
        except ValueError:
            sys.exit(f"gen_model_params: {path}: row {rec['row']} at {corner}: "
                     f"value {rec['value']!r} is not a number")
        rows.setdefault(rec["row"], {}).setdefault(corner, []).append(value)
    return rows


def stages_logged(values, corner):
    """The five stages that the bench model_read_access printed at this corner, from its run
    folder beside values.csv (SPEC/model_read_access/CORNER/command.log), or None."""
    log = os.path.join(os.path.dirname(os.path.abspath(values)), "model_read_access", corner,
                       "command.log")
    if not os.path.isfile(log):
        return None
    with open(log) as f:
        text = f.read()
    got = {}
    for s in STAGES:
        m = re.findall(rf"^{s.lower()} = ([-+0-9.eE]+)\s*$", text, re.M)
        if len(m) != 1:
            return None
        got[s] = float(m[0])
    got["_log"] = os.path.relpath(log, ROOT)
    return got


def corners_of(limits):
    with open(limits, "rb") as f:
        return [(c["name"], c["vdd"], c["temp"]) for c in tomllib.load(f)["corner"]]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("values", nargs="?",
                    default=os.path.join(ROOT, "tests", "cases", "model_values_sample.csv"))
    ap.add_argument("-o", "--out", default=OUT)
    ap.add_argument("--check", action="store_true",
                    help="exit 1 when the model's defaults differ from the tt values")
    ap.add_argument("--fill", action="store_true",
                    help="copy tt's value to a corner that lacks a figure (listed in the header)")
    args = ap.parse_args()

    rows = read_values(args.values)
    corners = corners_of(LIMITS)
    notes, filled = [], []

    def worst(row, corner):
        vals = rows.get(row, {}).get(corner)
        return max(vals) if vals else None

    def need(row, corner, what):
        v = worst(row, corner)
        if v is None and args.fill and corner != "tt":
            v = worst(row, "tt")
            if v is not None:
                filled.append(f"{what} at {corner}: tt's value (row {row} has none there)")
        if v is None:
            sys.exit(f"gen_model_params: {args.values}: no value of row {row} at {corner} "
                     f"(for {what})")
        return v

    e_write = need("write_energy", "tt", "E_WRITE_PJ")
    avg_uw = need("power", "tt", "E_READ_PJ")
    e_read = 2.0 * avg_uw / F_CLK_MHZ - e_write

    params = {}
    for name, vdd, temp in corners:
        p = {}
        logged = stages_logged(args.values, name)
        if all(worst(STAGE_ROW[s], name) is not None for s in STAGES):
            for s in STAGES:
                p[s] = worst(STAGE_ROW[s], name)
        elif logged is not None:
            notes.append(f"{name}: stages from {logged.pop('_log')}")
            p.update(logged)
        else:
            total = need("read_access", name, "the read access")
            notes.append(f"{name}: stages split from read_access {total:.4g} ns by SPLIT "
                         "(estimate; no model_t_* rows)")
            for s in STAGES:
                p[s] = total * SPLIT[s]
        p["T_WRITE_NS"] = need("write_end", name, "T_WRITE_NS") - T_STROBE
        p["LEAK_NA_PER_BIT"] = need("leakage", name, "LEAK_NA_PER_BIT")
        p["E_WRITE_PJ"] = e_write
        p["E_READ_PJ"] = e_read
        p["VDD_V"] = vdd
        params[name] = p
    t_tt = sum(params["tt"][s] for s in STAGES)
    for name, p in params.items():
        p["T_PRE_NS"] = PRE_TT_NS * sum(p[s] for s in STAGES) / t_tt

    rel = os.path.relpath(os.path.abspath(args.values), ROOT)
    out = []
    out.append("// tobline_model_corners.svh: per-corner parameters of tobline_model.")
    out.append(f"// Generated by tools/gen_model_params.py from {rel}; do not edit.")
    if rel.startswith("tests/cases/"):
        out.append("// The source is the committed sample (see its first lines), not a sign-off run:")
        out.append("// run the generator on a sign-off's build/signoff/.../spec/values.csv.")
    out.append("// Times in ns, energies in pJ per operation (measured at tt, the same at every")
    out.append(f"// corner), leakage in nA a bit. E_READ_PJ = 2 * power.avg_uw / {F_CLK_MHZ:g} MHz"
               f" - E_WRITE_PJ = 2 * {avg_uw:g} / {F_CLK_MHZ:g} - {e_write:g}.")
    out.append(f"// T_WRITE_NS = write_end - {T_STROBE:g} ns (the strobes' rise in the benches).")
    out.append(f"// T_PRE_NS: an estimate ({PRE_TT_NS:g} ns at tt, scaled with the read access);"
               " no bench measures it yet.")
    for n in notes + filled:
        out.append(f"// {n}")
    out.append("// Use: tobline_model #(`TOBLINE_MODEL_SS_COLD) u_mem (...); the defaults are tt.")
    out.append("`ifndef TOBLINE_MODEL_CORNERS_SVH")
    out.append("`define TOBLINE_MODEL_CORNERS_SVH")
    for name, vdd, temp in corners:
        p = params[name]
        tag = name.upper()
        out.append("")
        out.append(f"// {name}: {vdd:g} V, {temp:g} C; read access "
                   f"{sum(p[s] for s in STAGES):.4f} ns")
        for k in ORDER:
            out.append(f"`define TOBLINE_MODEL_{tag}_{k} {p[k]:.6g}")
        args_list = ", ".join(f".{k}(`TOBLINE_MODEL_{tag}_{k})" for k in ORDER)
        out.append(f"`define TOBLINE_MODEL_{tag} {args_list}")
    out.append("")
    out.append("`endif")
    with open(args.out, "w") as f:
        f.write("\n".join(out) + "\n")
    print(f"gen_model_params: wrote {os.path.relpath(args.out, ROOT)} "
          f"({len(corners)} corners)")

    # the model's defaults are the tt values (rtl/tobline_model.sv, by hand)
    with open(MODEL) as f:
        text = f.read()
    differ = []
    for k in ORDER:
        m = re.search(rf"parameter real {k}\s*=\s*([-+0-9.eE]+)", text)
        want = float(f"{params['tt'][k]:.6g}")
        if not m or abs(float(m.group(1)) - want) > 1e-9 * max(1.0, abs(want)):
            differ.append(f"{k} = {m.group(1) if m else 'missing'} in the model, tt {want:.6g}")
    for d in differ:
        print(f"gen_model_params: default differs: {d}", file=sys.stderr)
    if differ and args.check:
        sys.exit(1)


if __name__ == "__main__":
    main()
