"""Model command bench."""
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_DIR = os.path.join(ROOT, "model")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

F0 = 2.44e9
RS = 50.0               # port resistance per side
LBW = 1.0e-9            # bondwire per side (benches/ports.spice)
RBW = 0.2               # bondwire loss
Q_IND = 10.0            # ind_q10
TAU_OPEN_NS = 0.5       # the switches open within one buffer edge
SIZE_KEYS = ("lg", "ls", "lcm", "ld")
# Trunks of lna_rf at the die's pins, each an element of its own with its value: (deck parameter, the P and
# N sides' instances, the value's key). The block decks take them as parameters, as they do the coils.
ELEMENTS = (("rg_r", ("XRGP", "XRGN"), "r"), ("rs_r", ("XRSP", "XRSN"), "r"))
MODES = (("high", "1"), ("low", "0"))
# The die's pins of one side: g for LG, s, d and o for RFOUT
PINS = "gsdo"
DIE_ENTRIES = tuple(row + column for row in PINS for column in PINS)
DIE_CELL = os.path.join(ROOT, "cells", "lna_die.spice")
LEAVES = ("lna_core", "bias_gen", "fast_charge", "power_down")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) =(.*)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class BenchError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    value, unit = match.groups()
    unit = unit.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if unit.startswith(suffix):
            return float(value) * SUFFIX[suffix]
    if unit:
        raise BenchError(f"unknown unit in {text!r}")
    return float(value)


SUBCKT_LINE = re.compile(r"^\.subckt\s+lna_rf(\s|$)", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")


def lna_rf_lines(path):
    """lna_rf's lines from its .subckt line to its .ends, continuation lines joined, comments dropped."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    start = next((i for i, line in enumerate(lines) if SUBCKT_LINE.match(line.strip())), None)
    if start is None:
        raise BenchError(f"{path}: no .subckt lna_rf")
    joined = []
    for line in lines[start:]:
        line = line.strip()
        if line.lower().startswith(".ends"):
            return joined
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    raise BenchError(f"{path}: lna_rf has no .ends")


def assignments(line):
    """name=value pairs of a line, the names lowercased; a name given twice fails."""
    found = {}
    for name, value in ASSIGNMENT.findall(line):
        name = name.lower()
        if name in found:
            raise BenchError(f"{name} given twice in {line!r}")
        found[name] = value
    return found


def cell_sizes(path):
    """Default coil sizes on the .subckt line of lna_rf, continuation lines included; rdc there is the
    benches' and is left out."""
    sizes = assignments(lna_rf_lines(path)[0])
    missing = [key for key in SIZE_KEYS if key not in sizes]
    if missing:
        raise BenchError(f"{path}: lna_rf lacks sizes {missing}")
    for key in SIZE_KEYS:
        spice_number(sizes[key])
    return {key: sizes[key] for key in SIZE_KEYS}


def cell_elements(path):
    """Values of lna_rf's trunk resistors, by instance name; both sides must agree."""
    instances = {}
    for line in lna_rf_lines(path)[1:]:
        instances[line.split()[0].upper()] = line
    values = {}
    for param, names, key in ELEMENTS:
        found = []
        for name in names:
            if name not in instances:
                raise BenchError(f"{path}: lna_rf has no {name}")
            value = assignments(instances[name]).get(key)
            if value is None:
                raise BenchError(f"{path}: {name} has no {key}=")
            found.append(spice_number(value))
        if found[0] != found[1]:
            raise BenchError(f"{path}: {names[0]} and {names[1]} differ ({found[0]}, {found[1]})")
        if found[0] <= 0:
            raise BenchError(f"{path}: {names[0]} is {found[0]}, not positive")
        values[param] = repr(found[0])
    return values


SUBCKT_NAME = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
EXTRACTED_MARK = re.compile(r"^\*\s*(\S+), extracted\b", re.IGNORECASE)
# The die's pins in the order that the block decks wire them
DIE_PORTS = ("VDD", "VSS", "LG_P", "LG_N", "S_P", "S_N", "S_CM", "LDC", "D_P", "D_N", "RFOUT_P", "RFOUT_N",
             "EN", "FC", "MODE_Q", "BIAS_OK")


def netlist_cells(path):
    """Subcircuits of a netlist by lowercased name: (ports, whether signoff marked it extracted with a
    comment line '* NAME, extracted ...' before it)."""
    cells = {}
    extracted = set()
    with open(path) as handle:
        lines = handle.read().splitlines()
    for index, line in enumerate(lines):
        line = line.strip()
        mark = EXTRACTED_MARK.match(line)
        if mark:
            extracted.add(mark.group(1).lower())
        match = SUBCKT_NAME.match(line)
        if not match:
            continue
        header = match.group(2)
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            header += " " + following[1:]
        words = header.split()
        ports = [word for word in words if "=" not in word and word.lower() != "params:"]
        name = match.group(1).lower()
        if name in cells:
            raise BenchError(f"{path}: .subckt {name} defined twice")
        cells[name] = (ports, name in extracted)
    return cells


def die_source(netlist):
    """The die of the block runs: the netlist's lna_die when it defines one, else cells/lna_die.spice around
    the netlist's leaves. Returns (files to include after the netlist, words for the parameter file)."""
    cells = netlist_cells(netlist)
    if "lna_die" in cells:
        ports, extracted = cells["lna_die"]
        source, words = netlist, ("the extracted die" if extracted else "the netlist's schematic die")
        includes = []
    else:
        missing = [leaf for leaf in LEAVES if leaf not in cells]
        if missing:
            raise BenchError(f"{netlist}: defines neither lna_die nor the leaves {missing}")
        forms = {leaf: cells[leaf][1] for leaf in LEAVES}
        if all(forms.values()):
            leaves = "extracted leaves"
        elif not any(forms.values()):
            leaves = "schematic leaves"
        else:
            leaves = "leaves " + ", ".join(f"{leaf} {'extracted' if form else 'schematic'}"
                                           for leaf, form in forms.items())
        schematic = netlist_cells(DIE_CELL)
        if "lna_die" not in schematic:
            raise BenchError(f"{DIE_CELL}: no .subckt lna_die")
        ports = schematic["lna_die"][0]
        source, words = DIE_CELL, f"the schematic die (cells/lna_die.spice) with {leaves}"
        includes = [DIE_CELL]
    if tuple(port.upper() for port in ports) != DIE_PORTS:
        raise BenchError(f"{source}: lna_die's pins are {' '.join(ports)}, not the block decks' "
                         f"{' '.join(DIE_PORTS)}")
    return includes, words


DIE_INCLUDE = re.compile(r"^\.include\s+\S*cells/lna_die\.spice[ \t]*$", re.IGNORECASE | re.MULTILINE)


def harness_text(text, die_in_netlist):
    """The RF harness with $ROOT replaced, less its own include of cells/lna_die.spice when the netlist
    defines lna_die: a second definition must not reach the deck."""
    text = text.replace("$ROOT", ROOT)
    found = DIE_INCLUDE.findall(text)
    if len(found) != 1:
        raise BenchError(f"rf_harness.spice includes cells/lna_die.spice {len(found)} times, not once")
    if die_in_netlist:
        text = DIE_INCLUDE.sub("* lna_die: the netlist's", text)
    return text


def read_figures(text):
    """`name = v1 v2 ...` lines of a simulator log, a repeated name adding its values; a missing or
    garbled value fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, values = match.groups()
        words = values.split()
        if not words:
            raise BenchError(f"no value for {name}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"garbled value for {name}: {values!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise BenchError(f"value for {name} is not finite: {values!r}")
        figures.setdefault(name, []).extend(numbers)
    return figures


def need(figures, name, count=1):
    if name not in figures:
        raise BenchError(f"figure {name} missing")
    if len(figures[name]) != count:
        raise BenchError(f"figure {name} has {len(figures[name])} values, not {count}")
    return figures[name] if count > 1 else figures[name][0]


def worst_startup_ns(figures, copies):
    """Longest EN-to-BIAS_OK time over the wake copies."""
    times = []
    for copy in copies:
        t_en, t_ok = need(figures, f"bias_ok_{copy}", 2)
        if t_en <= 0 or t_ok <= t_en:
            raise BenchError(f"BIAS_OK of copy {copy} never rose after EN")
        times.append(1e9 * (t_ok - t_en))
    return max(times)


def tail_tau_ns(t90, t99):
    """Time constant of an exponential tail from its 90% and 99% times."""
    if t90 <= 0 or t99 <= t90:
        raise BenchError(f"gate never settled: t90 = {t90}, t99 = {t99}")
    return 1e9 * (t99 - t90) / math.log(10.0)


def slew_v_per_ns(gate_v, t20, t80):
    """Gate slew rate between 20% and 80% of its final voltage."""
    if gate_v <= 0 or t20 <= 0 or t80 <= t20:
        raise BenchError(f"gate never slewed: final {gate_v}, t20 = {t20}, t80 = {t80}")
    return 0.6 * gate_v / (1e9 * (t80 - t20))


def gain_slope(gate_v, gm, gm_offset, offset_v):
    """VG d(ln gm)/dVG from gm at the bias and with the gate offset_v below it."""
    if offset_v <= 0:
        raise BenchError(f"the lowered bias did not lower the gate: offset {offset_v} V")
    if gm <= 0 or gm_offset <= 0 or gm_offset >= gm:
        raise BenchError(f"gm does not fall below the bias: {gm} and {gm_offset}")
    return gate_v * math.log(gm / gm_offset) / offset_v


def assemble(deck, header, netlist, extra=(), sizes=None):
    """The deck's title, then the corner's header and netlist, the kit's cells and the sizes (with the
    elements' values)."""
    with open(os.path.join(MODEL_DIR, deck)) as handle:
        lines = handle.read().splitlines()
    includes = [f".include {header}", f".include {netlist}", f".include {STDCELL}"]
    includes += [f".include {path}" for path in extra]
    if sizes:
        includes.append(".param " + " ".join(f"{key}={value}" for key, value in sizes.items()))
    return "\n".join(lines[:1] + includes + lines[1:]) + "\n"


def run_ngspice(name, text, workdir):
    deck = os.path.join(workdir, f"{name}.sp")
    log = os.path.join(workdir, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    print(f"model: {name} ran {time.monotonic() - start:.1f} s", file=sys.stderr, flush=True)
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited {result.returncode} (see {log})")
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise BenchError(f"ngspice {name}: {errors[0]} (see {log})")
    return output


def model_parameters(ac, tran, sizes, vdd, temp_c):
    """Parameter list (name, value, label) from the block runs."""
    w0 = 2.0 * math.pi * F0
    params = [
        ("f0_hz", F0, "centre"),
        ("rs_ohm", RS, "port, per side"),
        ("lbw_h", LBW, "bondwire"),
        ("rbw_ohm", RBW, "bondwire loss"),
        ("lg_h", spice_number(sizes["lg"]), "lna_rf default"),
        ("ls_h", spice_number(sizes["ls"]), "lna_rf default"),
        ("ld_h", spice_number(sizes["ld"]), "lna_rf default"),
        ("q_ind", Q_IND, "ind_q10"),
        ("rg_ohm", need(ac, "rg_trunk"), "gate trunk at LG, Rparasitic at the corner"),
        ("rst_ohm", need(ac, "rs_trunk"), "source trunk at S, Rparasitic at the corner"),
        ("temp_k", temp_c + 273.15, "corner"),
        ("vdd_v", vdd, "corner"),
    ]

    # Output load at the band edges and centre
    for k in range(3):
        freq, y_re, y_im = need(ac, f"load_k{k}", 3)
        params += [(f"load{k}_freq_hz", freq, "mixer load alone"), (f"load{k}_y_re", y_re, ""),
                   (f"load{k}_y_im", y_im, "")]

    # Die at its pins and bias path, each mode
    for mode, flag in MODES:
        die = {name: need(ac, f"y_{name}_m{flag}_fc0", 2) for name in DIE_ENTRIES}
        closed = {name: need(ac, f"y_{name}_m{flag}_fc1", 2) for name in DIE_ENTRIES}
        idd = need(ac, f"idd_m{flag}_fc0")
        gate_bias, gate_low = need(ac, f"gate_m{flag}_fc0", 2)
        sid = need(ac, f"onoise_m{flag}") ** 2 / 2.0
        fast = "hf" if mode == "high" else "lf"
        slow = "hr" if mode == "high" else "lr"
        gate_v, t20, t80, t90, t99 = need(tran, f"gate_{fast}", 5)
        _, _, _, t90_slow, t99_slow = need(tran, f"gate_{slow}", 5)
        params += [
            (f"sid_{mode}_a2hz", sid, "noise current at D, per side"),
            (f"idd_{mode}_ma", 1e3 * idd, "die"),
            (f"gate_{mode}_v", gate_v, "settled gate"),
            (f"slew_{mode}_v_per_ns", slew_v_per_ns(gate_v, t20, t80), "mirror charging the gates"),
            (f"tau_fc_{mode}_ns", tail_tau_ns(t90, t99), "switches closed"),
            (f"tau_rb_{mode}_ns", tail_tau_ns(t90_slow, t99_slow), "through Rb"),
            (f"gain_slope_{mode}", gain_slope(gate_v, math.hypot(*die["dg"]),
                                              need(ac, f"gm_offset_m{flag}_fc0"), gate_bias - gate_low),
             "VG d(ln gm)/dVG"),
        ]
        for name in DIE_ENTRIES:
            params += [(f"y_{name}_{mode}_g_s", die[name][0], "die, Re Y"),
                       (f"y_{name}_{mode}_c_f", die[name][1] / w0, "die, Im Y / w")]
        for name in DIE_ENTRIES:
            params += [(f"yfc_{name}_{mode}_g_s", closed[name][0], "die, switches closed"),
                       (f"yfc_{name}_{mode}_c_f", closed[name][1] / w0, "")]

    params += [
        ("idd_pd_ma", 1e3 * need(tran, "idd_pd"), "from the transient"),
        ("t_startup_ns", worst_startup_ns(tran, ("hf", "lf", "hr", "lr")), "EN to BIAS_OK, worst copy"),
        ("tau_open_ns", TAU_OPEN_NS, "switch opening"),
    ]
    return params


def write_params(path, params, first_line):
    with open(path, "w") as handle:
        handle.write(first_line + "\n")
        for name, value, label in params:
            handle.write(f"{name} = {value:.6e}" + (f"  # {label}" if label else "") + "\n")


def harness_cnt(path):
    """The fast-charge hold CNT of the top harness: cnt among the assignments of its .param lines, which
    may set other parameters too."""
    found = []
    with open(path) as handle:
        for line in handle:
            if re.match(r"^\.param\s", line, re.IGNORECASE):
                value = assignments(line).get("cnt")
                if value is not None:
                    found.append(value)
    if len(found) != 1:
        raise BenchError(f"{path}: {'no' if not found else 'more than one'} .param cnt")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{path}: .param cnt is {found[0]!r}, not a whole number")
    return int(found[0])


def run_model(workdir, cnt):
    image = os.path.join(workdir, "tb_lna_model.vvp")
    sources = [os.path.join(MODEL_DIR, "lna_model.sv"), os.path.join(ROOT, "rtl", "lna_seq.sv"),
               os.path.join(MODEL_DIR, "tb_lna_model.sv")]
    command = ["iverilog", "-g2012", "-Wall", "-s", "tb_lna_model", f"-Ptb_lna_model.CNT={cnt}", "-o", image]
    build = subprocess.run(command + sources, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog: " + build.stderr.strip())
    result = subprocess.run(["vvp", "-n", image], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, "tb_lna_model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError("model run failed: " + (result.stdout + result.stderr).strip()[-400:])
    return result.stdout


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff environment incomplete: {error}", file=sys.stderr)
        return 1

    try:
        cell = os.path.join(ROOT, "cells", "lna_rf.spice")
        sizes = cell_sizes(cell)
        sizes.update(cell_elements(cell))
        inductor = os.path.join(ROOT, "cells", "ind_q10.spice")
        mixer = os.path.join(ROOT, "cells", "mixer_load.spice")

        # Take the die from the netlist once it defines one
        die_files, die_words = die_source(netlist)
        print(f"model: block runs on {die_words}", file=sys.stderr, flush=True)

        # Block runs
        print(f"model: block runs, small signal ({corner})", file=sys.stderr, flush=True)
        deck = assemble("blocks_ac.sp", header, netlist, die_files + [inductor, mixer], sizes)
        ac = read_figures(run_ngspice("blocks_ac", deck, workdir))
        print("model: block runs, wake-up", file=sys.stderr, flush=True)
        deck = assemble("blocks_tran.sp", header, netlist, die_files + [inductor], sizes)
        tran = read_figures(run_ngspice("blocks_tran", deck, workdir))

        # Parameter file
        params = model_parameters(ac, tran, sizes, vdd, temp_c)
        path = os.path.join(workdir, "lna_model.params")
        write_params(path, params, f"# written by the model bench (python3 model/model_bench.py) at {corner} "
                                   f"from the block runs on {die_words}, in {os.path.relpath(workdir, ROOT)}")
        print(f"model: wrote {os.path.relpath(path, ROOT)}", file=sys.stderr, flush=True)

        # Transistors' S21 through the RF harness
        print("model: transistor S21", file=sys.stderr, flush=True)
        with open(os.path.join(ROOT, "benches", "rf_harness.spice")) as handle:
            harness = harness_text(handle.read(), not die_files)
        with open(os.path.join(workdir, "rf_harness.spice"), "w") as handle:
            handle.write(harness)
        deck = assemble("transistor_s21.sp", header, netlist)
        tran_s21 = read_figures(run_ngspice("transistor_s21", deck, workdir))

        # Model in Icarus
        print("model: Icarus run", file=sys.stderr, flush=True)
        figures = read_figures(run_model(workdir, harness_cnt(os.path.join(ROOT, "benches",
                                                                           "top_harness.spice"))))

        # Figures, one a line
        for mode, flag in MODES:
            model_db = need(figures, f"s21_model_{mode}_db")
            transistor_db = need(tran_s21, f"s21_tran_db_{flag}")
            print(f"s21_model_{mode}_db = {model_db:.3f}")
            print(f"s21_tran_{mode}_db = {transistor_db:.3f}")
            print(f"s21_err_db = {abs(model_db - transistor_db):.3f}")
        for name in ("s21_model_band_high_db", "s21_model_band_low_db", "s21_model_fc_high_db",
                     "s21_model_fc_low_db", "nf_model_high_db", "nf_model_low_db", "idd_model_high_ma",
                     "idd_model_low_ma", "idd_model_pd_ua", "p_high_mw"):
            print(f"{name} = {need(figures, name):.4g}")
        for name in ("ready_model_ns", "wake_model_ns"):
            for value in need(figures, name, 2):
                print(f"{name} = {value:.1f}")
    except (BenchError, OSError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
