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
TAP_OHM = 100.0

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


def ideal_side(high=True, lg=LG, rg=0.0, rst=0.0, cw_g=0.0, cw_s=0.0, cw_d=0.0, tap_b=0.0):
    """The matched case's ideal device (Y = gm, Cgs) with the trunks and wire loads, solved by hand:
    (S21, Zin at the port plane). The outer gate node G: the port (Rs, Lg, Cin) shunted by Cw_g, then the
    gate trunk; the source: the source trunk, then Ls with Cw_s across it; the drain: the tap (100 Ohm and
    susceptance tap_b) with Cw_d."""
    gm = GM if high else GM / 2
    ycgs = 1j * W0 * CGS
    z_port = RS + 1j * W0 * lg + 1 / (1j * W0 * 1e-6)
    y_wire = 1j * W0 * cw_g
    emf_g = 1 / (1 + z_port * y_wire)
    z_g = z_port / (1 + z_port * y_wire)
    z_s = rst + 1 / (1j * W0 * cw_s + 1 / (1j * W0 * LS))
    z_core = 1 / ycgs + z_s * (1 + gm / ycgs)
    i_gate = emf_g / (z_g + rg + z_core)
    i_drain = gm * i_gate / ycgs
    v_drain = i_drain / (1 / TAP_OHM + 1j * (tap_b + W0 * cw_d))
    z_in = z_port - RS + 1 / (y_wire + 1 / (rg + z_core))
    return db20(2 * v_drain), z_in


def test_matched_limit(image, tmp_path):
    # Re Zin = wT Ls = Rs at resonance: Gm = wT / (2 w0 Rs), S21 = 2 Gm Ztr
    figures = figures_of(image, tmp_path)
    expected = db20(2 * TAP_OHM * WT / (2 * W0 * RS))
    assert figures["s21_model_high_db"][0] == pytest.approx(expected, abs=0.005)


def test_unmatched_half_gm(image, tmp_path):
    # Low mode: wT halves, Re Zin = 25 Ohm, still resonant: Gm = (wT/2) / (w0 (Rs + 25))
    figures = figures_of(image, tmp_path)
    expected = db20(2 * TAP_OHM * (WT / 2) / (W0 * (RS + 25.0)))
    assert figures["s21_model_low_db"][0] == pytest.approx(expected, abs=0.005)
    assert figures["s21_model_high_db"][0] - figures["s21_model_low_db"][0] == pytest.approx(
        db20(75.0 / 50.0), abs=0.01)


def test_unmatched_reactance(image, tmp_path):
    # 50 Ohm more inductive reactance: |Rs + Zin| = |100 + 50j|
    lg = LG + 50.0 / W0
    figures = figures_of(image, tmp_path, {"lg_h": repr(lg)})
    expected = db20(2 * TAP_OHM * GM / (W0 * CGS * abs(100 + 50j)))
    assert figures["s21_model_high_db"][0] == pytest.approx(expected, abs=0.005)


def test_ideal_side_reduces_to_the_matched_limit():
    # The hand solution itself, before it judges the model: the matched case's Gm = wT / (2 w0 Rs)
    s21, z_in = ideal_side()
    assert s21 == pytest.approx(db20(2 * TAP_OHM * WT / (2 * W0 * RS)), abs=1e-9)
    assert z_in == pytest.approx(RS, abs=1e-3)


def test_gate_trunk_adds_to_the_input_loss(image, tmp_path):
    # 25 Ohm of gate trunk in series with the resonant loop: Gm = wT / (w0 (Rs + wT Ls + Rg)), both modes
    figures = figures_of(image, tmp_path, {"rg_ohm": "25"})
    assert figures["s21_model_high_db"][0] == pytest.approx(
        db20(2 * TAP_OHM * WT / (W0 * (RS + 50.0 + 25.0))), abs=0.005)
    assert figures["s21_model_low_db"][0] == pytest.approx(
        db20(2 * TAP_OHM * (WT / 2) / (W0 * (RS + 25.0 + 25.0))), abs=0.005)


def test_source_trunk_degenerates(image, tmp_path):
    # 10 Ohm in the source: Zin gains Rst (1 + wT / jw0), |Rs + Zin| = |110 - j 10 wT / w0|
    figures = figures_of(image, tmp_path, {"rst_ohm": "10"})
    expected = db20(2 * TAP_OHM * WT / (W0 * abs(RS + 50.0 + 10.0 - 1j * 10.0 * WT / W0)))
    assert figures["s21_model_high_db"][0] == pytest.approx(expected, abs=0.005)
    assert figures["s21_model_high_db"][0] == pytest.approx(ideal_side(rst=10.0)[0], abs=0.005)


@pytest.mark.parametrize("changes", [{"cw_g_f": 0.3e-12}, {"cw_s_f": 0.5e-12}, {"cw_d_f": 0.01 / W0},
                                     {"cw_g_f": 0.1e-12, "cw_s_f": 0.1e-12, "rg_ohm": 3.0, "rst_ohm": 1.3}])
def test_wire_loads_and_trunks_solved(image, tmp_path, changes):
    # Each wire load at its node, against the hand solution; each moves the gain by more than 0.2 dB, forty
    # times the tolerance, so a load left out, doubled or at the wrong node fails
    keys = {"cw_g_f": "cw_g", "cw_s_f": "cw_s", "cw_d_f": "cw_d", "rg_ohm": "rg", "rst_ohm": "rst"}
    expected, _ = ideal_side(**{keys[name]: value for name, value in changes.items()})
    figures = figures_of(image, tmp_path, {name: repr(value) for name, value in changes.items()})
    assert figures["s21_model_high_db"][0] == pytest.approx(expected, abs=0.005)
    assert abs(expected - ideal_side()[0]) > 0.2


def test_drain_wire_load_tuned_by_the_tap(image, tmp_path):
    # The drain's wire load is a capacitance: the tap's inductive susceptance of the same size tunes it out
    matched = db20(2 * TAP_OHM * WT / (2 * W0 * RS))
    figures = figures_of(image, tmp_path, {"cw_d_f": repr(0.01 / W0), "tap1_y_im": "-0.01"})
    assert figures["s21_model_high_db"][0] == pytest.approx(matched, abs=0.005)


def test_tap_transimpedance(image, tmp_path):
    # H = 0.5 and the drain's conductance doubled: Ztr = 0.5 / 0.02 = 25 Ohm, a quarter
    matched = db20(2 * TAP_OHM * WT / (2 * W0 * RS))
    figures = figures_of(image, tmp_path, {"tap1_h_re": "0.5", "y_dd_high_g_s": "0.01"})
    assert figures["s21_model_high_db"][0] == pytest.approx(matched + db20(0.25), abs=0.005)


def test_tap_reactance_sign(image, tmp_path):
    # A drain capacitance tuned out by the tap's inductive susceptance leaves 100 Ohm; the same
    # capacitance with the tap's susceptance at zero gives |0.01 + 0.01j|
    matched = db20(2 * TAP_OHM * WT / (2 * W0 * RS))
    tuned = figures_of(image, tmp_path / "tuned", {"y_dd_high_c_f": repr(0.01 / W0), "tap1_y_im": "-0.01"})
    detuned = figures_of(image, tmp_path / "detuned", {"y_dd_high_c_f": repr(0.01 / W0)})
    assert tuned["s21_model_high_db"][0] == pytest.approx(matched, abs=0.005)
    assert detuned["s21_model_high_db"][0] == pytest.approx(matched - db20(math.sqrt(2)), abs=0.005)


@pytest.mark.parametrize("low_edge", ["tap0_h_re", "tap2_h_re"])
def test_band_least_both_edges(image, tmp_path, low_edge):
    other = "tap2_h_re" if low_edge == "tap0_h_re" else "tap0_h_re"
    figures = figures_of(image, tmp_path, {low_edge: "0.01", other: "0.1"})
    # 40 dB down at one edge, 20 dB at the other: the least is the 40 dB edge
    assert figures["s21_model_band_high_db"][0] < figures["s21_model_high_db"][0] - 38.0


def test_noise_figure_channel(image, tmp_path):
    # F = 1 + S_id |Rs + Zin|^2 (w0 Cgs)^2 / (gm^2 4 k T0 Rs), S_id = 4 k T0 gm, |Rs + Zin| = 100
    figures = figures_of(image, tmp_path)
    factor = 1 + 100.0 ** 2 * (W0 * CGS) ** 2 / (GM * RS)
    assert figures["nf_model_high_db"][0] == pytest.approx(10 * math.log10(factor), abs=0.002)


def test_noise_figure_loss(image, tmp_path):
    # No channel noise, 5 Ohm of bondwire loss at twice T0: F = 1 + 2 * 5 / 50
    figures = figures_of(image, tmp_path, {"sid_high_a2hz": "0", "rbw_ohm": "5", "temp_k": "580"})
    assert figures["nf_model_high_db"][0] == pytest.approx(10 * math.log10(1.2), abs=0.002)


def test_noise_figure_trunks_loss(image, tmp_path):
    # No channel noise, 3 Ohm of gate trunk and 2 Ohm of source trunk at twice T0: F = 1 + 2 * 5 / 50
    figures = figures_of(image, tmp_path, {"sid_high_a2hz": "0", "rg_ohm": "3", "rst_ohm": "2",
                                           "temp_k": "580"})
    assert figures["nf_model_high_db"][0] == pytest.approx(10 * math.log10(1.2), abs=0.002)


def test_noise_figure_channel_with_gate_wire(image, tmp_path):
    # The channel term with the gate's wire load: Cgs + Cw_g, and |Rs + Zin| from the hand solution
    cw_g, rg = 0.1e-12, 3.0
    _, z_in = ideal_side(rg=rg, cw_g=cw_g)
    figures = figures_of(image, tmp_path, {"cw_g_f": repr(cw_g), "rg_ohm": repr(rg), "temp_k": "290"})
    factor = 1 + rg / RS + abs(RS + z_in) ** 2 * (W0 * (CGS + cw_g)) ** 2 / (GM * RS)
    assert figures["nf_model_high_db"][0] == pytest.approx(10 * math.log10(factor), abs=0.002)


def test_switches_closed_lower_gain(image, tmp_path):
    # A 50 Ohm shunt at the gate while FC = 1, from the matched case's gate impedance
    figures = figures_of(image, tmp_path)
    z_gate = RS + 1j * (W0 * LS - 1 / (W0 * CGS))
    z_shunted = 1 / (1 / z_gate + 0.02)
    z_series = 1j * W0 * LG
    gm_closed = GM * z_shunted / (1j * W0 * CGS * z_gate * (RS + z_series + z_shunted))
    assert figures["s21_model_fc_high_db"][0] == pytest.approx(db20(2 * TAP_OHM * gm_closed), abs=0.01)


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


@pytest.mark.parametrize("key", ["y_dg_low_g_s", "rg_ohm", "rst_ohm", "cw_g_f", "cw_s_f", "cw_d_f"])
def test_missing_key_fails(image, tmp_path, key):
    code, _, output = run_model(image, tmp_path, case_lines(drop=(key,)))
    assert code != 0 and key in output


@pytest.mark.parametrize("key", ["vdd_v", "rg_ohm"])
@pytest.mark.parametrize("garbled", ["abc", "1.2x", "", "1.2 3.4"])
def test_garbled_value_fails(image, tmp_path, key, garbled):
    code, _, output = run_model(image, tmp_path, case_lines({key: garbled}))
    assert code != 0 and "unreadable" in output
