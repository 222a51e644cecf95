#!/usr/bin/env python3
"""Model wake-up sweep"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "rtl"))
import seq_bench  # noqa: E402

COUNTS = range(16)
MODES = (1, 0)
PHASES = 32
WAKE = re.compile(r"^wake CNT=(\d+) MODE=([01]) phase=(\d+) ready_ns=(\S+) gain_ns=(\S+)$")


def read_wakes(text):
    """{(cnt, mode, phase): (ready_ns, gain_ns)} from the bench's wake lines."""
    wakes = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("wake "):
            continue
        match = WAKE.match(line)
        if not match:
            raise ValueError(f"line {number}: cannot read {line!r}")
        key = tuple(int(field) for field in match.group(1, 2, 3))
        if key in wakes:
            raise ValueError(f"line {number}: CNT={key[0]} MODE={key[1]} phase={key[2]} twice")
        try:
            ready, gain = float(match[4]), float(match[5])
        except ValueError:
            raise ValueError(f"line {number}: times {match[4]!r}, {match[5]!r} are not numbers") from None
        if ready < 0:
            raise ValueError(f"line {number}: no READY")
        wakes[key] = (ready, gain if gain >= 0 else None)
    return wakes


def spans(wakes, counts=COUNTS, modes=MODES, phases=PHASES):
    """Rows of (cnt, mode, ready min, ready max, gain min, gain max, least READY less gain,
    phases with READY first)."""
    rows = []
    for cnt in counts:
        for mode in modes:
            found = [wakes.get((cnt, mode, phase)) for phase in range(phases)]
            if None in found:
                missing = [phase for phase, wake in enumerate(found) if wake is None]
                raise ValueError(f"CNT={cnt} MODE={mode}: no wake at phases {missing}")
            ready = [wake[0] for wake in found]
            gain = [wake[1] for wake in found]
            if None in gain:
                rows.append((cnt, mode, min(ready), max(ready), None, None, None, None))
                continue
            margin = min(r - g for r, g in found)
            early = sum(1 for r, g in found if r < g)
            rows.append((cnt, mode, min(ready), max(ready), min(gain), max(gain), margin, early))
    return rows


def markdown(rows, failures, params_origin, phases=PHASES):
    lines = ["# Wake-up over CNT, mode and EN phase",
             "",
             "Written by `make model-sweep` (`python3 sweeps/model_sweep.py`). The figures come from the "
             "model, model/lna_model.sv with model/lna_model_tt.params, run with the sequencer's RTL in "
             "Icarus.",
             "",
             f"The parameter file's first line is `{params_origin}`.",
             "",
             f"EN rises at {phases} phases spread evenly over one 32 MHz CLK cycle, for each CNT and mode. "
             "The times run from EN's rise to READY's rise and to the last time the model's S21 entered "
             "its 1 dB band about the settled value. The column of the least time by which READY "
             "follows the gain is negative where READY came first at some phase, and the bench counts "
             "each such wake as a failure.",
             "",
             f"The self-checking bench counted {failures} failures in this sweep. {early_text(rows, phases)}",
             "",
             "| CNT | mode | EN to READY, min (ns) | max (ns) | EN to gain within 1 dB, min (ns) | max (ns) "
             "| READY after gain, least (ns) | phases with READY first |",
             "|---|---|---|---|---|---|---|---|"]
    for cnt, mode, ready_min, ready_max, gain_min, gain_max, margin, early in rows:
        name = "high" if mode else "low"
        if gain_min is None:
            lines.append(f"| {cnt} | {name} | {ready_min:.1f} | {ready_max:.1f} | not reached | "
                         "not reached | | |")
        else:
            lines.append(f"| {cnt} | {name} | {ready_min:.1f} | {ready_max:.1f} | {gain_min:.1f} | "
                         f"{gain_max:.1f} | {margin:.1f} | {early} |")
    return "\n".join(lines) + "\n"


def early_text(rows, phases=PHASES):
    early = [f"CNT {cnt} in {'high' if mode else 'low'} mode ({count} of {phases} phases)"
             for cnt, mode, *_, count in rows if count]
    missed = [f"CNT {cnt} in {'high' if mode else 'low'} mode"
              for cnt, mode, _, _, gain_min, *_ in rows if gain_min is None]
    text = ""
    if early:
        text += "READY rose before the gain was within 1 dB at " + ", ".join(early) + ". "
    if missed:
        text += "The gain did not settle within 8 CLK cycles after READY at " + ", ".join(missed) + ". "
    return text.strip() or "READY never rose before the gain was within 1 dB."


def first_line(path):
    with open(path) as f:
        return f.readline().strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model wake-up sweep")
    parser.add_argument("--out", default=os.path.join(ROOT, "build/model_sweep"))
    parser.add_argument("--table", default=os.path.join(ROOT, "doc/model_sweep.md"))
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl/lna_seq.sv"))
    parser.add_argument("--model", default=os.path.join(ROOT, "model/lna_model.sv"))
    parser.add_argument("--params", default=os.path.join(ROOT, "model/lna_model_tt.params"))
    parser.add_argument("--log", help="read this bench log instead of running the bench")
    args = parser.parse_args(argv)

    try:
        # Run the sweep, or read a log of one
        if args.log:
            print(f"model_sweep: reading {args.log}", flush=True)
            with open(args.log) as f:
                text = f.read()
        else:
            os.makedirs(args.out, exist_ok=True)
            print(f"model_sweep: {len(COUNTS)} counts, {len(MODES)} modes, {PHASES} phases "
                  f"in Icarus, work folder {args.out}", flush=True)
            text = seq_bench.model_bench(args.out, args.rtl, args.model, args.params, ["sweep"])

        # Tabulate the wakes
        wakes = read_wakes(text)
        print(f"model_sweep: {len(wakes)} wakes read", flush=True)
        _, _, failures = seq_bench.summary(text, seq_bench.MODEL_SUMMARY, "tb_seq_model")
        rows = spans(wakes)
        table = markdown(rows, failures, first_line(args.params))
    except (OSError, ValueError, seq_bench.BenchError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1

    # Write the table whatever the bench found
    with open(args.table, "w") as f:
        f.write(table)
    print(f"model_sweep: wrote {args.table}, {failures} failures", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
