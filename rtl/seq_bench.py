#!/usr/bin/env python3
"""Sequencer benches in Icarus"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

MODEL_SUMMARY = re.compile(r"^seq_model: (\d+) wakes, (\d+) checks, (\d+) failures$", re.M)
RESET_SUMMARY = re.compile(r"^seq_reset: (\d+) samples, (\d+) unknown$", re.M)
SHOWN_FAILURES = 20


class BenchError(Exception):
    pass


def run(command, log_path, cwd=None):
    """Run a tool, keep its output in log_path, and return the output."""
    try:
        done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, check=False)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    with open(log_path, "w") as log:
        log.write(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.strip().splitlines()[-5:])
        raise BenchError(f"{os.path.basename(command[0])} exited with {done.returncode}, "
                         f"see {log_path}:\n{tail}")
    return done.stdout


def build(out_dir, name, sources, defines=()):
    """Compile sources into out_dir/name.vvp."""
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"{source} is missing")
    os.makedirs(out_dir, exist_ok=True)
    image = os.path.join(os.path.abspath(out_dir), name + ".vvp")
    command = ["iverilog", "-g2012", "-Wall", "-o", image]
    command += [f"-D{define}" for define in defines] + list(sources)
    run(command, os.path.join(out_dir, name + ".build.log"))
    return image


def simulate(out_dir, name, image, plusargs=()):
    """Run an image in out_dir and return its output."""
    command = ["vvp", "-n", os.path.abspath(image)] + [f"+{plusarg}" for plusarg in plusargs]
    return run(command, os.path.join(out_dir, name + ".log"), cwd=out_dir)


def summary(text, pattern, bench):
    """The numbers of the one summary line that pattern matches."""
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{bench}: {len(found)} summary lines, want 1")
    return [int(number) for number in found[0]]


def model_bench(out_dir, rtl, model, params, plusargs=()):
    """Build and run the bench around the model; return its output."""
    define = 'LNA_PARAMS="%s"' % os.path.abspath(params)
    if not os.path.isfile(params):
        raise BenchError(f"{params} is missing")
    image = build(out_dir, "tb_seq_model",
                  [rtl, model, os.path.join(ROOT, "tests/rtl/tb_seq_model.sv")], [define])
    return simulate(out_dir, "tb_seq_model", image, plusargs)


def reset_test(out_dir, rtl):
    """Build and run the reset test; return its output."""
    image = build(out_dir, "tb_seq_reset", [rtl, os.path.join(ROOT, "tests/rtl/tb_seq_reset.sv")])
    return simulate(out_dir, "tb_seq_reset", image)


def show(text, prefix):
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    for line in lines[:SHOWN_FAILURES]:
        print("  " + line)
    if len(lines) > SHOWN_FAILURES:
        print(f"  and {len(lines) - SHOWN_FAILURES} more")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer benches in Icarus")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl/lna_seq.sv"))
    parser.add_argument("--model", default=os.path.join(ROOT, "model/lna_model.sv"))
    parser.add_argument("--params", default=os.path.join(ROOT, "model/lna_model_tt.params"))
    args = parser.parse_args(argv)
    if not args.out:
        print("seq_bench: no work folder (--out or $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)

    try:
        # Run the bench around the model
        print(f"seq_bench: sequencer {args.rtl} with the model, parameters {args.params}", flush=True)
        text = model_bench(args.out, args.rtl, args.model, args.params)
        wakes, checks, failures = summary(text, MODEL_SUMMARY, "tb_seq_model")
        print(f"seq_bench: {wakes} wakes, {checks} checks", flush=True)
        show(text, "FAIL")

        # Run the reset test
        print("seq_bench: reset test", flush=True)
        text = reset_test(args.out, args.rtl)
        samples, unknown = summary(text, RESET_SUMMARY, "tb_seq_reset")
        print(f"seq_bench: {samples} output samples after reset", flush=True)
        show(text, "UNKNOWN")
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
