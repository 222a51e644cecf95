"""Model bench tests"""
import math
import os

import pytest

from model import model_bench
from model.model_bench import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def params_of(ac_text=None, tran_text=None):
    ac = model_bench.read_figures(ac_text or case_text("model_blocks_ac.log"))
    tran = model_bench.read_figures(tran_text or case_text("model_blocks_tran.log"))
    sizes = model_bench.cell_sizes(os.path.join(ROOT, "cells", "lna_rf.spice"))
    return {name: value for name, value, _ in model_bench.model_parameters(ac, tran, sizes, 1.2, 27.0)}


@pytest.mark.parametrize("text, value", [("7.0n", 7.0e-9), ("55u", 55e-6), ("2meg", 2e6), ("4.05N", 4.05e-9),
                                         ("2.4E+09", 2.4e9), ("-3", -3.0), ("10f", 1e-14), ("1k", 1e3)])
def test_spice_number(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n7", "7.0q", "1.2.3", "abc"])
def test_spice_number_garbled(text):
    with pytest.raises(BenchError):
        model_bench.spice_number(text)


def test_cell_sizes_of_the_cell():
    sizes = model_bench.cell_sizes(os.path.join(ROOT, "cells", "lna_rf.spice"))
    assert set(sizes) == set(model_bench.SIZE_KEYS)
    assert model_bench.spice_number(sizes["lg"]) > 1e-9


def test_cell_sizes_continuation_and_missing(tmp_path):
    path = tmp_path / "lna_rf.spice"
    path.write_text(".subckt lna_rf A B lg=7n ls=0.8n lcm=2n\n"
                    "+ ld=4n cin_s=55u cex_s=8u cd1_s=25u cd2_s=38u\n"
                    "+ rd_l=25u\n.ends\n")
    assert model_bench.cell_sizes(str(path))["rd_l"] == "25u"
    path.write_text(".subckt lna_rf A B lg=7n ls=0.8n lcm=2n\n+ ld=4n cin_s=55u cex_s=8u cd1_s=25u\n.ends\n")
    with pytest.raises(BenchError, match="cd2_s"):
        model_bench.cell_sizes(str(path))
    path.write_text(".subckt lna_core A B\n.ends\n")
    with pytest.raises(BenchError, match="no .subckt lna_rf"):
        model_bench.cell_sizes(str(path))


def test_read_figures_values_and_repeats():
    text = "noise line\nx = 1.5\ny = 1 -2E-3\nx = 2\nipd      =  7e-9 from= 5e-09\n"
    figures = model_bench.read_figures(text)
    assert figures == {"x": [1.5, 2.0], "y": [1.0, -2e-3]}


@pytest.mark.parametrize("line", ["cin = ", "cin = abc", "cin = 1.0 nan", "cin = inf"])
def test_read_figures_garbled(line):
    with pytest.raises(BenchError):
        model_bench.read_figures(line + "\n")


def test_need_missing_and_count():
    figures = {"a": [1.0], "b": [1.0, 2.0]}
    assert model_bench.need(figures, "a") == 1.0
    assert model_bench.need(figures, "b", 2) == [1.0, 2.0]
    with pytest.raises(BenchError, match="missing"):
        model_bench.need(figures, "c")
    with pytest.raises(BenchError, match="values"):
        model_bench.need(figures, "b")


@pytest.mark.parametrize("order", [("p", "q"), ("q", "p")])
def test_worst_startup_both_orders(order):
    figures = {"bias_ok_p": [20e-9, 23e-9], "bias_ok_q": [20e-9, 61e-9]}
    assert model_bench.worst_startup_ns(figures, order) == pytest.approx(41.0)


def test_startup_that_never_rose_fails():
    with pytest.raises(BenchError, match="never rose"):
        model_bench.worst_startup_ns({"bias_ok_p": [20e-9, -1.0]}, ("p",))


def test_tail_tau_and_slew():
    tau = 12e-9
    t90 = 30e-9
    t99 = t90 + tau * math.log(10.0)
    assert model_bench.tail_tau_ns(t90, t99) == pytest.approx(12.0)
    assert model_bench.slew_v_per_ns(0.5, 20e-9, 26e-9) == pytest.approx(0.05)
    with pytest.raises(BenchError):
        model_bench.tail_tau_ns(-1.0, 40e-9)
    with pytest.raises(BenchError):
        model_bench.slew_v_per_ns(0.5, 26e-9, 20e-9)


def test_gain_slope():
    # 10 mV lower gate, gm 10% lower: VG ln(1/0.9) / 10 mV
    assert model_bench.gain_slope(0.5, 0.04, 0.036) == pytest.approx(0.5 * math.log(1 / 0.9) / 0.01)
    with pytest.raises(BenchError):
        model_bench.gain_slope(0.5, 0.036, 0.04)


def test_harness_cnt(tmp_path):
    assert model_bench.harness_cnt(os.path.join(ROOT, "benches", "top_harness.spice")) >= 1
    path = tmp_path / "harness.spice"
    path.write_text("* no count here\n")
    with pytest.raises(BenchError):
        model_bench.harness_cnt(str(path))


def test_parameters_from_block_runs():
    params = params_of()
    w0 = 2 * math.pi * 2.44e9

    # Y entries: G and C = Im / w0, per side
    assert params["y_dg_high_g_s"] == pytest.approx(0.034963)
    assert params["y_gg_high_c_f"] == pytest.approx(0.00753933 / w0)
    assert params["y_gg_low_g_s"] == pytest.approx(0.000610273)

    # Switch shunt: closed less open
    assert params["gfc_high_s"] == pytest.approx(0.0119035 - 0.000383453)

    # Channel noise per side: both sides' currents in 1 Ohm, S = v^2 / 2
    assert params["sid_high_a2hz"] == pytest.approx(3.06829e-11 ** 2 / 2)

    # Currents in mA, times in ns
    assert params["idd_high_ma"] == pytest.approx(6.09774)
    assert params["idd_pd_ma"] == pytest.approx(7.46875e-6)
    assert params["t_startup_ns"] == pytest.approx(23.7205 - 20.05)
    assert params["tau_fc_high_ns"] == pytest.approx((35.0223 - 30.7576) / math.log(10.0))
    assert params["tau_rb_low_ns"] == pytest.approx((732.653 - 373.052) / math.log(10.0))
    assert params["slew_low_v_per_ns"] == pytest.approx(0.6 * 0.464361 / (61.7374 - 23.6599))
    assert params["temp_k"] == pytest.approx(300.15)
    gm = math.hypot(0.034963, -0.00822138)
    assert params["gain_slope_high"] == pytest.approx(0.548616 * math.log(gm / 0.0333932) / 0.01, rel=1e-6)


def test_parameters_missing_figure_fails():
    text = "\n".join(line for line in case_text("model_blocks_ac.log").splitlines()
                     if not line.startswith("y_ds_m0_fc0"))
    with pytest.raises(BenchError, match="y_ds_m0_fc0"):
        params_of(ac_text=text)


def test_write_params_reads_back(tmp_path):
    path = tmp_path / "lna_model.params"
    model_bench.write_params(str(path), [("a_b", 1.25e-12, "label"), ("c", 3.0, "")], "# written by a test")
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by a test"
    assert lines[1].startswith("a_b = 1.250000e-12")
    assert lines[2] == "c = 3.000000e+00"
