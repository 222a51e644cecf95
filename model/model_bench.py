"""Model command bench."""
import math
import os
import re
import subprocess
import sys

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
GATE_OFFSET_V = 0.010   # copy F's gates below the bias
SIZE_KEYS = ("lg", "ls", "lcm", "ld", "cin_s", "cex_s", "cd1_s", "cd2_s", "rd_l")
# Trunks and wire loads of lna_rf, each an element of its own with its value: (deck parameter, the P and N
# sides' instances, the value's key). The block decks take them as parameters, as they do the sizes.
ELEMENTS = (("rg_r", ("XRGP", "XRGN"), "r"), ("rs_r", ("XRSP", "XRSN"), "r"), ("cw_g", ("XWGP", "XWGN"), "c"),
            ("cw_s", ("XWSP", "XWSN"), "c"), ("cw_d", ("XWDP", "XWDN"), "c"))
MODES = (("high", "1"), ("low", "0"))
CORE_ENTRIES = ("gg", "gs", "gd", "sg", "ss", "sd", "dg", "ds", "dd")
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
    """Default sizes on the .subckt line of lna_rf, continuation lines included; other parameters there
    (lwire, rdc) are the benches' and are left out."""
    sizes = assignments(lna_rf_lines(path)[0])
    missing = [key for key in SIZE_KEYS if key not in sizes]
    if missing:
        raise BenchError(f"{path}: lna_rf lacks sizes {missing}")
    for key in SIZE_KEYS:
        spice_number(sizes[key])
    return {key: sizes[key] for key in SIZE_KEYS}


def cell_elements(path):
    """Values of lna_rf's trunk resistors and wire loads, by instance name; both sides must agree."""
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


def gain_slope(gate_v, gm, gm_offset):
    """VG d(ln gm)/dVG from gm at the bias and 10 mV below it."""
    if gm <= 0 or gm_offset <= 0 or gm_offset >= gm:
        raise BenchError(f"gm does not fall below the bias: {gm} and {gm_offset}")
    return gate_v * math.log(gm / gm_offset) / GATE_OFFSET_V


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
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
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
        ("q_ind", Q_IND, "ind_q10"),
        ("cin_f", need(ac, "cin"), "cap_cmim at the corner"),
        ("cex_f", need(ac, "cex"), "cap_cmim at the corner"),
        ("rg_ohm", need(ac, "rg_trunk"), "gate trunk, Rparasitic at the corner"),
        ("rst_ohm", need(ac, "rs_trunk"), "source trunk, Rparasitic at the corner"),
        ("cw_g_f", need(ac, "cw_g"), "gate wire load, cparasitic at the corner"),
        ("cw_s_f", need(ac, "cw_s"), "source wire load"),
        ("cw_d_f", need(ac, "cw_d"), "drain wire load"),
        ("temp_k", temp_c + 273.15, "corner"),
        ("vdd_v", vdd, "corner"),
    ]

    # Tap at the band edges and centre
    for k in range(3):
        freq, y_re, y_im, h_re, h_im = need(ac, f"tap_k{k}", 5)
        params += [(f"tap{k}_freq_hz", freq, "tap alone"), (f"tap{k}_y_re", y_re, ""),
                   (f"tap{k}_y_im", y_im, ""), (f"tap{k}_h_re", h_re, ""), (f"tap{k}_h_im", h_im, "")]

    # Core and bias path, each mode
    for mode, flag in MODES:
        core = {name: need(ac, f"y_{name}_m{flag}_fc0", 2) for name in CORE_ENTRIES}
        gate_closed = need(ac, f"y_gg_m{flag}_fc1", 2)
        idd = need(ac, f"idd_m{flag}_fc0")
        sid = need(ac, f"onoise_m{flag}") ** 2 / 2.0
        fast = "hf" if mode == "high" else "lf"
        slow = "hr" if mode == "high" else "lr"
        gate_v, t20, t80, t90, t99 = need(tran, f"gate_{fast}", 5)
        _, _, _, t90_slow, t99_slow = need(tran, f"gate_{slow}", 5)
        params += [
            (f"gfc_{mode}_s", gate_closed[0] - core["gg"][0], "switches closed, added to Ygg"),
            (f"cfc_{mode}_f", (gate_closed[1] - core["gg"][1]) / w0, ""),
            (f"sid_{mode}_a2hz", sid, "channel noise per side"),
            (f"idd_{mode}_ma", 1e3 * idd, "bias path and core"),
            (f"gate_{mode}_v", gate_v, "settled gate"),
            (f"slew_{mode}_v_per_ns", slew_v_per_ns(gate_v, t20, t80), "mirror charging the gates"),
            (f"tau_fc_{mode}_ns", tail_tau_ns(t90, t99), "switches closed"),
            (f"tau_rb_{mode}_ns", tail_tau_ns(t90_slow, t99_slow), "through Rb"),
            (f"gain_slope_{mode}", gain_slope(gate_v, math.hypot(*core["dg"]),
                                              need(ac, f"gm_offset_m{flag}_fc0")), "VG d(ln gm)/dVG"),
        ]
        for name in CORE_ENTRIES:
            params += [(f"y_{name}_{mode}_g_s", core[name][0], "core, Re Y"),
                       (f"y_{name}_{mode}_c_f", core[name][1] / w0, "core, Im Y / w")]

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

        # Block runs
        print(f"model: block runs, small signal ({corner})", file=sys.stderr, flush=True)
        deck = assemble("blocks_ac.sp", header, netlist, (inductor, mixer), sizes)
        ac = read_figures(run_ngspice("blocks_ac", deck, workdir))
        print("model: block runs, wake-up", file=sys.stderr, flush=True)
        deck = assemble("blocks_tran.sp", header, netlist, (inductor,), sizes)
        tran = read_figures(run_ngspice("blocks_tran", deck, workdir))

        # Parameter file
        params = model_parameters(ac, tran, sizes, vdd, temp_c)
        path = os.path.join(workdir, "lna_model.params")
        write_params(path, params, f"# written by the model bench (python3 model/model_bench.py) at {corner} "
                                   f"from the block runs in {os.path.relpath(workdir, ROOT)}")
        print(f"model: wrote {os.path.relpath(path, ROOT)}", file=sys.stderr, flush=True)

        # Transistors' S21 through the RF harness
        print("model: transistor S21", file=sys.stderr, flush=True)
        with open(os.path.join(ROOT, "benches", "rf_harness.spice")) as handle:
            harness = handle.read().replace("$ROOT", ROOT)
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
