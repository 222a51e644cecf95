"""Model tests in Icarus"""
import math
import os
import shutil
import subprocess

import pytest

from model import model_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "model_matched.params")
W0 = 2 * math.pi * 2.44e9
RS = 50.0
GM, CGS = 0.04, 0.5e-12
WT = GM / CGS
LS = RS / WT
LG = 1 / (W0 ** 2 * CGS) - LS
LOAD_OHM = 50.0

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("model") / "tb_lna_model.vvp")
    sources = [os.path.join(ROOT, "model", "lna_model.sv"), os.path.join(ROOT, "rtl", "lna_seq.sv"),
               os.path.join(ROOT, "model", "tb_lna_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_lna_model", "-o", path] + sources, check=True)
    return path


def case_lines(changes=None, drop=()):
    """The matched case with some values changed or keys dropped."""
    changes = changes or {}
    lines = []
    with open(CASE) as handle:
        for line in handle:
            name = line.split("=")[0].strip()
            if name in drop:
                continue
            if name in changes:
                line = f"{name} = {changes[name]}\n"
            lines.append(line)
    return lines


def run_model(image, tmp_path, lines):
    """Run the model bench on a parameter file; returns (exit code, figures or None, output)."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    if lines is not None:
        (tmp_path / "lna_model.params").write_text("".join(lines))
    print(f"model test: running Icarus in {tmp_path}")
    result = subprocess.run(["vvp", "-n", image], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output:
        return 1, None, output
    return 0, model_bench.read_figures(result.stdout), output


def figures_of(image, tmp_path, changes=None, drop=()):
    code, figures, output = run_model(image, tmp_path, case_lines(changes, drop))
    assert code == 0, output
    return figures


def db20(x):
    return 20 * math.log10(abs(x))


def ideal_side(high=True, lg=LG, rg=0.0, rst=0.0, r_lg=0.0, r_ls=0.0, ld=None, r_ld=0.0, c_drain=0.0,
               c_out=0.0, y_load=0.0):
    """The matched case's ideal die solved by hand, with the elements at its pins: (S21, the gate loop's
    D = jw Cgs (Zsrc + Zin), the drain's termination Zd). The source side Zsrc = Rs + Rg + r_Lg + jw Lg drives
    the gate; the source sees Zs = Rst + r_Ls + jw Ls; the drain current gm vgs = gm e / D flows into D, which
    has Cd and Ld and reaches RFOUT through 1 Ohm, where the port, c_out and y_load sit."""
    gm = GM if high else GM / 2
    ycgs = 1j * W0 * CGS
    z_src = RS + rg + r_lg + 1j * W0 * lg
    z_s = rst + r_ls + 1j * W0 * LS
    loop = 1 + ycgs * z_src + (gm + ycgs) * z_s
    i_drain = gm / loop
    z_d = None if ld is None else r_ld + 1j * W0 * ld
    y_d = 1j * W0 * c_drain + (0 if z_d is None else 1 / z_d)
    y_o = 1 / LOAD_OHM + 1j * W0 * c_out + y_load
    v_out = i_drain / ((y_d + 1) * (1 + y_o) - 1)
    return db20(2 * v_out), loop, z_d


def channel_factor(loop, rg=0.0, rst=0.0, high=True):
    """The channel term with S_id = 4 k T0 gm: the drain's noise current reaches the load as
    (1 + jw Cgs (Zsrc + Zs)) / D of itself, the signal as gm / D per volt of EMF."""
    gm = GM if high else GM / 2
    ycgs = 1j * W0 * CGS
    z_sum = RS + rg + 1j * W0 * LG + rst + 1j * W0 * LS
    return abs(1 + ycgs * z_sum) ** 2 / (gm * RS)


def test_matched_limit(image, tmp_path):
    # Re Zin = wT Ls = Rs at resonance: Gm = wT / (2 w0 Rs), S21 = 2 Gm R_load
    figures = figures_of(image, tmp_path)
    expected = db20(2 * LOAD_OHM * WT / (2 * W0 * RS))
    assert figures["s21_model_high_db"][0] == pytest.approx(expected, abs=0.005)


def test_unmatched_half_gm(image, tmp_path):
    # Low mode: wT halves, Re Zin = 25 Ohm, still resonant: Gm = (wT/2) / (w0 (Rs + 25))
    figures = figures_of(image, tmp_path)
    expected = db20(2 * LOAD_OHM * (WT / 2) / (W0 * (RS + 25.0)))
    assert figures["s21_model_low_db"][0] == pytest.approx(expected, abs=0.005)
    assert figures["s21_model_high_db"][0] - figures["s21_model_low_db"][0] == pytest.approx(
        db20(75.0 / 50.0), abs=0.01)


def test_unmatched_reactance(image, tmp_path):
    # 50 Ohm more inductive reactance: |Rs + Zin| = |100 + 50j|
    lg = LG + 50.0 / W0
    figures = figures_of(image, tmp_path, {"lg_h": repr(lg)})
    expected = db20(2 * LOAD_OHM * GM / (W0 * CGS * abs(100 + 50j)))
    assert figures["s21_model_high_db"][0] == pytest.approx(expected, abs=0.005)


def test_ideal_side_reduces_to_the_matched_limit():
    # The hand solution itself, before it judges the model: the matched case's Gm = wT / (2 w0 Rs), and
    # the channel term of the textbook, gm Rs (w0 / wT)^2
    s21, loop, _ = ideal_side()
    assert s21 == pytest.approx(db20(2 * LOAD_OHM * WT / (2 * W0 * RS)), abs=1e-6)
    assert loop == pytest.approx(1j * W0 * CGS * 2 * RS, rel=1e-9)
    assert channel_factor(loop) == pytest.approx(GM * RS * (W0 / WT) ** 2, rel=1e-9)


def test_gate_trunk_adds_to_the_input_loss(image, tmp_path):
    # 25 Ohm of gate trunk in series with the resonant loop: Gm = wT / (w0 (Rs + wT Ls + Rg)), both modes
    figures = figures_of(image, tmp_path, {"rg_ohm": "25"})
    assert figures["s21_model_high_db"][0] == pytest.approx(
        db20(2 * LOAD_OHM * WT / (W0 * (RS + 50.0 + 25.0))), abs=0.005)
    assert figures["s21_model_low_db"][0] == pytest.approx(
        db20(2 * LOAD_OHM * (WT / 2) / (W0 * (RS + 25.0 + 25.0))), abs=0.005)


def test_source_trunk_degenerates(image, tmp_path):
    # 10 Ohm in the source: Zin gains Rst (1 + wT / jw0), |Rs + Zin| = |110 - j 10 wT / w0|
    figures = figures_of(image, tmp_path, {"rst_ohm": "10"})
    expected = db20(2 * LOAD_OHM * WT / (W0 * abs(RS + 50.0 + 10.0 - 1j * 10.0 * WT / W0)))
    assert figures["s21_model_high_db"][0] == pytest.approx(expected, abs=0.005)
    assert figures["s21_model_high_db"][0] == pytest.approx(ideal_side(rst=10.0)[0], abs=0.005)


@pytest.mark.parametrize("changes", [{"ld_h": 3e-9}, {"y_dd_high_c_f": 0.01 / W0},
                                     {"y_oo_high_c_f": 0.01 / W0}, {"load1_y_re": 0.01, "load1_y_im": 0.01},
                                     {"rg_ohm": 3.0, "rst_ohm": 1.3, "ld_h": 3.7e-9, "y_dd_high_c_f": 1e-12}])
def test_elements_at_the_pins_solved(image, tmp_path, changes):
    # Each element at its pin, against the hand solution; each moves the gain by more than 0.2 dB, forty
    # times the tolerance, so an element left out, doubled or at the wrong pin fails
    keys = {"ld_h": "ld", "y_dd_high_c_f": "c_drain", "y_oo_high_c_f": "c_out", "rg_ohm": "rg",
            "rst_ohm": "rst"}
    hand = {keys[name]: value for name, value in changes.items() if name in keys}
    if "load1_y_re" in changes:
        hand["y_load"] = changes["load1_y_re"] + 1j * changes["load1_y_im"]
    expected = ideal_side(**hand)[0]
    figures = figures_of(image, tmp_path, {name: repr(value) for name, value in changes.items()})
    assert figures["s21_model_high_db"][0] == pytest.approx(expected, abs=0.005)
    assert abs(expected - ideal_side()[0]) > 0.2


def test_drain_capacitance_tuned_by_ld(image, tmp_path):
    # Ld resonates the drain's capacitance at 2.44 GHz: the gain of the matched case again
    matched = db20(2 * LOAD_OHM * WT / (2 * W0 * RS))
    c_drain = 1e-12
    ld = 1 / (W0 ** 2 * c_drain)
    figures = figures_of(image, tmp_path, {"y_dd_high_c_f": repr(c_drain), "ld_h": repr(ld)})
    assert figures["s21_model_high_db"][0] == pytest.approx(matched, abs=0.005)


def test_load_beside_the_port(image, tmp_path):
    # 50 Ohm of load beside the 50 Ohm port halves the output voltage
    matched = db20(2 * LOAD_OHM * WT / (2 * W0 * RS))
    figures = figures_of(image, tmp_path, {"load1_y_re": "0.02"})
    assert figures["s21_model_high_db"][0] == pytest.approx(matched + db20(0.5), abs=0.005)


def test_output_reactance_sign(image, tmp_path):
    # The die's capacitance at RFOUT tuned out by the load's inductive susceptance leaves the port alone;
    # the same capacitance with the load at zero gives |0.02 + 0.02j|
    matched = db20(2 * LOAD_OHM * WT / (2 * W0 * RS))
    tuned = figures_of(image, tmp_path / "tuned", {"y_oo_high_c_f": repr(0.02 / W0), "load1_y_im": "-0.02"})
    detuned = figures_of(image, tmp_path / "detuned", {"y_oo_high_c_f": repr(0.02 / W0)})
    assert tuned["s21_model_high_db"][0] == pytest.approx(matched, abs=0.005)
    assert detuned["s21_model_high_db"][0] == pytest.approx(matched - db20(math.sqrt(2)), abs=0.005)


@pytest.mark.parametrize("low_edge", ["load0_y_re", "load2_y_re"])
def test_band_least_both_edges(image, tmp_path, low_edge):
    other = "load2_y_re" if low_edge == "load0_y_re" else "load0_y_re"
    figures = figures_of(image, tmp_path, {low_edge: "1.98", other: "0.18"})
    # 40 dB down at one edge, 20 dB at the other: the least is the 40 dB edge
    assert figures["s21_model_band_high_db"][0] < figures["s21_model_high_db"][0] - 38.0


def test_noise_figure_channel(image, tmp_path):
    # F = 1 + gm Rs (w0 / wT)^2 with S_id = 4 k T0 gm: at the match the load sees half the drain's noise
    # current, the source trunk and Ls carrying the other half
    figures = figures_of(image, tmp_path)
    factor = 1 + GM * RS * (W0 / WT) ** 2
    assert figures["nf_model_high_db"][0] == pytest.approx(10 * math.log10(factor), abs=0.002)


def test_noise_figure_loss(image, tmp_path):
    # No channel noise, 5 Ohm of bondwire loss at twice T0: F = 1 + 2 * 5 / 50
    figures = figures_of(image, tmp_path, {"sid_high_a2hz": "0", "rbw_ohm": "5", "temp_k": "580"})
    assert figures["nf_model_high_db"][0] == pytest.approx(10 * math.log10(1.2), abs=0.002)


def test_noise_figure_trunks_loss(image, tmp_path):
    # No channel noise, 3 Ohm of gate trunk and 2 Ohm of source trunk at twice T0: the source trunk's EMF
    # drives the gate loop as the port's does, F = 1 + 2 * 5 / 50
    figures = figures_of(image, tmp_path, {"sid_high_a2hz": "0", "rg_ohm": "3", "rst_ohm": "2",
                                           "temp_k": "580"})
    assert figures["nf_model_high_db"][0] == pytest.approx(10 * math.log10(1.2), abs=0.002)


def test_noise_figure_coils_loss(image, tmp_path):
    # No channel noise, coils at a Q of 10: Lg's and Ls's loss as the trunks', and Ld's at the drain, its
    # noise current against the signal's gm / D there
    ld = 3.7e-9
    r_lg, r_ls, r_ld = (W0 * inductance / 10 for inductance in (LG, LS, ld))
    _, loop, z_d = ideal_side(r_lg=r_lg, r_ls=r_ls, ld=ld, r_ld=r_ld)
    factor = 1 + (r_lg + r_ls) / RS + r_ld / abs(z_d) ** 2 * abs(loop) ** 2 / (GM ** 2 * RS)
    figures = figures_of(image, tmp_path, {"sid_high_a2hz": "0", "q_ind": "10", "ld_h": repr(ld)})
    assert figures["nf_model_high_db"][0] == pytest.approx(10 * math.log10(factor), abs=0.002)
    assert 10 * math.log10(factor) > 10 * math.log10(1 + (r_lg + r_ls) / RS) + 0.05


def test_noise_figure_channel_with_trunks(image, tmp_path):
    # The channel term off the match, 3 Ohm of gate trunk and 10 Ohm of source trunk, from the hand
    # solution, with the trunks' own loss
    rg, rst = 3.0, 10.0
    _, loop, _ = ideal_side(rg=rg, rst=rst)
    factor = 1 + (rg + rst) / RS + channel_factor(loop, rg=rg, rst=rst)
    figures = figures_of(image, tmp_path, {"rg_ohm": repr(rg), "rst_ohm": repr(rst)})
    assert figures["nf_model_high_db"][0] == pytest.approx(10 * math.log10(factor), abs=0.002)


def test_switches_closed_lower_gain(image, tmp_path):
    # A 50 Ohm shunt at the gate while FC = 1, from the matched case's gate impedance
    figures = figures_of(image, tmp_path)
    z_gate = RS + 1j * (W0 * LS - 1 / (W0 * CGS))
    z_shunted = 1 / (1 / z_gate + 0.02)
    z_series = 1j * W0 * LG
    gm_closed = GM * z_shunted / (1j * W0 * CGS * z_gate * (RS + z_series + z_shunted))
    assert figures["s21_model_fc_high_db"][0] == pytest.approx(db20(2 * LOAD_OHM * gm_closed), abs=0.01)


def test_power_and_currents(image, tmp_path):
    figures = figures_of(image, tmp_path)
    assert figures["p_high_mw"][0] == pytest.approx(5.0 * 1.2, abs=1e-3)
    assert figures["idd_model_high_ma"][0] == pytest.approx(5.0, abs=1e-3)
    assert figures["idd_model_low_ma"][0] == pytest.approx(1.7, abs=1e-3)
    assert figures["idd_model_pd_ua"][0] == pytest.approx(0.5, abs=1e-4)


def test_wake_ready_after_settling(image, tmp_path):
    # 50 ns start-up, CNT = 2 (counts 4) at 32 MHz, EN 1 ns after a clock edge: READY eight edges later
    figures = figures_of(image, tmp_path)
    assert figures["ready_model_ns"] == pytest.approx([249.25, 249.25], abs=0.3)
    assert figures["wake_model_ns"] == figures["ready_model_ns"]


def test_wake_late_gain_fails(image, tmp_path):
    # A slow mirror leaves the high-mode gain short when READY rises: the wake counts the whole window
    figures = figures_of(image, tmp_path, {"slew_high_v_per_ns": "0.002"})
    assert figures["wake_model_ns"][0] == pytest.approx(800.0)
    assert figures["wake_model_ns"][1] == pytest.approx(249.25, abs=0.3)


def test_missing_file_fails(image, tmp_path):
    code, _, output = run_model(image, tmp_path, None)
    assert code != 0 and "cannot open" in output


@pytest.mark.parametrize("key", ["y_dg_low_g_s", "y_oo_high_c_f", "yfc_gg_low_g_s", "rg_ohm", "rst_ohm",
                                 "ld_h", "load2_y_im"])
def test_missing_key_fails(image, tmp_path, key):
    code, _, output = run_model(image, tmp_path, case_lines(drop=(key,)))
    assert code != 0 and key in output


@pytest.mark.parametrize("key", ["vdd_v", "rg_ohm"])
@pytest.mark.parametrize("garbled", ["abc", "1.2x", "", "1.2 3.4"])
def test_garbled_value_fails(image, tmp_path, key, garbled):
    code, _, output = run_model(image, tmp_path, case_lines({key: garbled}))
    assert code != 0 and "unreadable" in output
