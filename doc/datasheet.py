#!/usr/bin/env python3
"""Datasheet from a CI run"""
import argparse
import csv
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from doc.corners import read_rows, table  # noqa: E402
from sweeps.mcstats import read_values  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
CONFIGS = ("lna", "lna_die", "lna_drawn", "lna_fingers")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "": 1.0}
# Finger-by-finger RF rows, against which the tightest margin is named
RF_ROWS = {"s21_high_fingers": "high-mode S21", "s21_low_fingers": "low-mode S21", "s11_fingers": "S11",
           "nf_high_fingers": "high-mode NF"}


class DatasheetError(Exception):
    pass


def need_file(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    return path


def figures(path):
    """`name = number` lines of a log, a repeated name adding its values."""
    found = {}
    for line in open(need_file(path)):
        match = FIGURE.match(line)
        if match:
            try:
                found.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                pass
    return found


def need(found, name, path):
    if name not in found:
        raise DatasheetError(f"{path}: no figure {name}")
    return found[name]


def net_caps(path):
    """Total capacitance on each net of an extracted netlist, in F, names lowercased."""
    total = {}
    for line in open(need_file(path)):
        if not line.startswith("C"):
            continue
        words = line.split()
        match = re.fullmatch(r"([-+\d.eE]+)([a-zA-Z]?)", words[3])
        if not match or match[2].lower() not in UNITS:
            raise DatasheetError(f"{path}: unread capacitor {line.strip()!r}")
        value = float(match[1]) * UNITS[match[2].lower()]
        for net in (words[1].lower(), words[2].lower()):
            total[net] = total.get(net, 0.0) + value
    return total


def least_margin(values, rows):
    """(row, worst value, corner, margin) of the rows with the least margin to their limit."""
    best = None
    for spec in rows:
        name = spec["name"]
        if name not in values:
            continue
        for where, found in values[name].items():
            for value in found:
                margin = min(value - spec["min"] if "min" in spec else float("inf"),
                             spec["max"] - value if "max" in spec else float("inf"))
                if best is None or margin < best[3]:
                    best = (name, value, where, margin)
    if best is None:
        raise DatasheetError("no finger-by-finger RF row in the run")
    return best


def config_table(run, name):
    config = os.path.join(ROOT, "signoff", f"{name}.toml")
    return table(read_values(need_file(f"{run}/{name}/spec/values.csv")), read_rows(config, ROOT))


def mc_tables(path):
    """{"merged": {row: cells}, "fingers": {row: cells}} from doc/mc.md's two tables."""
    tables, section = {}, None
    for line in open(need_file(path)):
        if line.startswith("## "):
            section = "fingers" if "finger by finger" in line.lower() else "merged"
            tables.setdefault(section, {})
        elif line.startswith("| ") and section and not line.startswith("| row"):
            cells = [cell.strip() for cell in line.split("|")]
            if len(cells) != 10:
                raise DatasheetError(f"{path}: unread row {line.strip()!r}")
            tables[section][cells[1].split()[0]] = cells
    for section, keys in (("merged", ("s21_high", "s21_low", "s11", "mode_ratio", "core_high", "power_high_dc0")),
                          ("fingers", ("s21_high", "s21_low", "s11", "core_high", "core_low", "power_high_dc0"))):
        missing = [k for k in keys if k not in tables.get(section, {})]
        if missing:
            raise DatasheetError(f"{path}: the {section} table has no row {' '.join(missing)}")
    return tables


def run_commit(path):
    """The commit that a sweep's table names in its header ("on commit X")."""
    match = re.search(r"on commit ([0-9a-f]{7,40}(?:-dirty)?)\b", open(need_file(path)).read())
    if not match:
        raise DatasheetError(f"{path}: no commit in its header")
    return match.group(1)


def spread(cells):
    """Sigma over mean of a table row, in per cent."""
    return f"{100 * float(cells[6]) / float(cells[5]):.1f}%"


def spread_power(cells):
    mean, sigma = float(cells[5]), float(cells[6])
    return (f"{mean:.2f} mW mean, σ {sigma:.3f} mW, {cells[4]} mW at most, {mean + 3 * sigma:.2f} mW at three "
            "sigma")


def fill(run_root, commit, sweep_commit):
    run = os.path.join(run_root, "build", "signoff")
    text = open(os.path.join(ROOT, "doc", "datasheet_template.md")).read()

    # Verdicts and the corner tables
    reports = {name: json.load(open(need_file(f"{run}/{name}/report.json"))) for name in CONFIGS}
    failed = [name for name, report in reports.items() if report["verdict"] != "PASS"]
    if failed:
        raise DatasheetError(f"the run did not sign off {', '.join(failed)}")
    values = {"VERDICTS": "SIGNOFF PASS for all four configurations", "COMMIT": commit,
              "SWEEP_COMMIT": sweep_commit}
    for key, name in (("LNA_TABLE", "lna"), ("DIE_TABLE", "lna_die"), ("DRAWN_TABLE", "lna_drawn"),
                      ("FINGERS_TABLE", "lna_fingers")):
        values[key] = config_table(run, name)

    # Mismatch samples and faults of the whole circuit
    samples = {}
    for row in csv.DictReader(open(need_file(f"{run}/lna/spec/values.csv"))):
        if "sample" in row["where"]:
            samples.setdefault(row["row"], []).append(float(row["value"]))
    s21, ratio = samples.get("s21_high_mismatch"), samples.get("mode_ratio_mismatch")
    if not s21 or not ratio:
        raise DatasheetError("the run holds no mismatch samples")
    if reports["lna"]["checks"]["faults"]["status"] != "pass":
        raise DatasheetError("the planted faults were not all caught")
    values["LNA_EXTRA"] = (f"Mismatch in the same run ({len(s21)} fixed-seed samples at tt): high-mode S21 "
                           f"{min(s21):.2f}–{max(s21):.2f} dB, mode ratio {min(ratio):.3f}–{max(ratio):.3f}. The "
                           "planted faults (replica finger width, start-up branch open, the model's power, the count "
                           "compare) each failed their row.")

    # S-parameters per corner, merged
    lines = ["| corner | S21 high / low (dB) | S11 high / low (dB) | S22 high / low (dB) | S12 high / low (dB) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        path = f"{run}/lna/spec/sparam/{corner}/run.log"
        found = figures(path)
        s11 = need(found, "s11_db", path)
        cells = [f"{need(found, f'{k}_high_db', path)[0]:.2f} / {need(found, f'{k}_low_db', path)[0]:.2f}"
                 for k in ("s21", "s22", "s12")]
        lines.append(f"| {corner} | {cells[0]} | {s11[0]:.2f} / {s11[1]:.2f} | {cells[1]} | {cells[2]} |")
    values["SPARAM_TABLE"] = "\n".join(lines)

    # Supply current and low-mode noise
    current = {c: figures(f"{run}/lna/spec/current/{c}/run.log") for c in CORNERS}
    current0 = {c: figures(f"{run}/lna/spec/current/{c}_rdc_0/run.log") for c in CORNERS}
    noise = {c: figures(f"{run}/lna/spec/noise/{c}/run.log") for c in CORNERS}

    def three(found, name, unit):
        return ", ".join(f"{found[c][name][0]:.2f} {unit} ({c})" for c in ("tt", "ss_cold", "ff_hot"))

    values["CURRENT_TEXT"] = (
        "Supply current in the same run (`current`, the extracted die, merged, the gate-level sequencer on the same "
        f"supply): high mode {three(current, 'i_high_ma', 'mA')}; low mode {three(current, 'i_low_ma', 'mA')}; "
        f"power-down {current['ff_hot']['i_pd_ua'][0]:.2f} µA at ff_hot. With the inductors' DC resistance at zero, "
        f"high mode {three(current0, 'i_high_ma', 'mA')}. NF in low mode (printed, no row) is "
        f"{noise['tt']['nf_low_db'][0]:.2f} dB at tt and {noise['ss_hot']['nf_low_db'][0]:.2f} dB at ss_hot. "
        "Power-down is averaged over one CLK cycle from the forced-off operating point with CLK running, before EN "
        "rises; high and low mode over two cycles each, 340 ns after EN and 309 ns after MODE.")

    # The model beside the transistors
    lines = ["| corner | S21 high, model / transistors (dB) | S21 low, model / transistors (dB) | NF high, model (dB) "
             "| high-mode current, model (mA) | wake, model (ns) |", "|---|---|---|---|---|---|"]
    errors, gaps = [], []
    for corner in CORNERS:
        path = f"{run}/lna/spec/model/{corner}/command.log"
        m = figures(path)
        errors += need(m, "s21_err_db", path)
        gaps.append(abs(need(m, "nf_model_high_db", path)[0] - noise[corner]["nf_high_db"][0]))
        lines.append(f"| {corner} | {m['s21_model_high_db'][0]:.2f} / {m['s21_tran_high_db'][0]:.2f} | "
                     f"{m['s21_model_low_db'][0]:.2f} / {m['s21_tran_low_db'][0]:.2f} | {m['nf_model_high_db'][0]:.2f} "
                     f"| {m['idd_model_high_ma'][0]:.2f} | {m['wake_model_ns'][0]:.0f} |")
    values["MODEL_TABLE"] = "\n".join(lines)
    values["MODEL_TEXT"] = (f"The S21 error is at most {max(errors):.3f} dB (row model_s21, limit 1 dB). The model's "
                            f"noise figure, solved through the same matrix, is within {max(gaps):.2f} dB of the "
                            "transistors' .noise (noise bench) at every corner; no row compares it.")
    params = need_file(f"{run}/lna/spec/model/tt/lna_model.params")
    start = [float(line.split("=")[1].split()[0]) for line in open(params) if line.startswith("t_startup_ns")]
    if not start:
        raise DatasheetError(f"{params}: no t_startup_ns")
    values["STARTUP_MODEL"] = f"{start[0]:.1f}"

    # Mismatch and crossings from their own tables
    def doc_row(path, key):
        rows = [line for line in open(need_file(path)) if line.startswith(f"| {key}")]
        if not rows:
            raise DatasheetError(f"{path}: no row {key}")
        return [cell.strip() for cell in rows[0].split("|")]

    tables = mc_tables(os.path.join(ROOT, "doc", "mc.md"))
    values["MC_COMMIT"] = run_commit(os.path.join(ROOT, "doc", "mc.md"))
    values["CROSS_COMMIT"] = run_commit(os.path.join(ROOT, "doc", "crossings.md"))
    merged, fingers = tables["merged"], tables["fingers"]
    h, low, s11, ratio_row = (merged[k] for k in ("s21_high", "s21_low", "s11", "mode_ratio"))
    values["MC_TEXT"] = (f"high-mode S21 {h[3]}–{h[4]} dB (σ {h[6]} dB), low-mode S21 {low[3]}–{low[4]} dB, S11 "
                         f"{s11[3]} to {s11[4]} dB, mode ratio at the operating point {ratio_row[3]}–{ratio_row[4]} "
                         f"(σ {ratio_row[6]}), high-mode core current σ {spread(merged['core_high'])} of its mean, "
                         f"high-mode power at zero DC resistance {spread_power(merged['power_high_dc0'])}.")
    fh, fl = fingers["s21_high"], fingers["s21_low"]
    values["MC_FINGERS_TEXT"] = (
        f"high-mode S21 {fh[3]}–{fh[4]} dB (σ {fh[6]} dB), low-mode S21 {fl[3]}–{fl[4]} dB (σ {fl[6]} dB, "
        f"{fl[8]} of {fl[2]} samples under its {fl[7].split()[-1]} dB limit), S11 "
        f"at most {fingers['s11'][4]} dB, core current σ {spread(fingers['core_high'])} in high mode and "
        f"{spread(fingers['core_low'])} in low mode; at tt, high-mode power at zero DC resistance "
        f"{spread_power(fingers['power_high_dc0'])}.")
    cross = os.path.join(ROOT, "doc", "crossings.md")

    def worst(key):
        return doc_row(cross, key)[3]

    values["CROSS_TEXT"] = (f"S21 ≥ {worst('high-mode S21')} / {worst('low-mode S21')} dB, S11 ≤ {worst('S11')} dB, "
                            f"NF ≤ {worst('high-mode noise')} dB, μ ≥ {worst('least mu')}, start-up ≤ "
                            f"{worst('bias start-up')} ns, bias-path power-down current ≤ {worst('bias path')} µA, "
                            f"switch on-resistance ≤ {worst('fast-charge')} Ω.")

    # The tightest finger-by-finger row
    config = os.path.join(ROOT, "signoff", "lna_fingers.toml")
    name, value, where, _ = least_margin(read_values(need_file(f"{run}/lna_fingers/spec/values.csv")),
                                         [r for r in read_rows(config, ROOT) if r["name"] in RF_ROWS])
    limit = next(r for r in read_rows(config, ROOT) if r["name"] == name)
    bound = limit.get("min", limit.get("max"))
    values["TIGHT_TEXT"] = (f"its {RF_ROWS[name]} at {where} ({value:.2f} {limit.get('unit', '')} against {bound:g} {limit.get('unit', '')}) "
                            "is the least margin of any RF row (finger-by-finger table above).")

    # The die: size and pins from the run's GDS, the gate nets from its merged extraction
    gds = need_file(f"{run_root}/build/gds/lna_die.gds")
    pins = subprocess.run([os.environ.get("PYTHON_EXE", "python3"), os.path.join(ROOT, "doc", "pins.py"), gds,
                           "lna_die"], capture_output=True, text=True)
    if pins.returncode != 0:
        raise DatasheetError(f"doc/pins.py: {pins.stderr.strip()}")
    pin_table, size = pins.stdout.strip().split("\n\n")
    match = re.search(r"is ([\d.]+) um wide and ([\d.]+) um high, [\d.]+ um² \(([\d.]+) mm²\)", size)
    if not match:
        raise DatasheetError(f"doc/pins.py: unread size line {size!r}")
    area = reports["lna_die"]["figures"].get("lna_die.area_um2")
    if area is None:
        raise DatasheetError("the run's lna_die report has no lna_die.area_um2")
    values["PIN_TABLE"] = pin_table
    values["DIE_SIZE"] = (f"{float(match[1]):.0f} µm wide and {float(match[2]):.0f} µm high, {float(match[3]):.3f} mm² "
                          f"(lna_die.area_um2 in the same run: {area:.0f} µm²).")
    caps = net_caps(f"{run_root}/build/pex/lna_die.spice")
    gp, gn = caps["g_p"] * 1e15, caps["g_n"] * 1e15
    values["ASYM_TEXT"] = (f"the merged extraction gives G_P {gp:.1f} fF of wiring and G_N {gn:.1f} fF, "
                           f"{100 * (gp - gn) / gn:.1f}% apart.")

    # Fill the template
    for key, value in values.items():
        text = text.replace(f"@@{key}@@", value)
    left = sorted(set(re.findall(r"@@\w+@@", text)))
    if left:
        raise DatasheetError(f"the template keeps {' '.join(left)}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet from a CI run")
    parser.add_argument("run", help="the project folder of the CI run (holding build/signoff)")
    parser.add_argument("commit", help="the run's commit")
    parser.add_argument("sweep_commit", help="the commit of the sweeps' tables in doc/")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        text = fill(args.run, args.commit, args.sweep_commit)
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.write(text)
    print(f"datasheet: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
