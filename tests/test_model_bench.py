"""Model bench tests"""
import math
import os
import re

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
    # Continuation lines, a comment between them, keys the model does not take (lwire, rdc)
    path = tmp_path / "lna_rf.spice"
    path.write_text("* a cell\n.SUBCKT lna_rf A B lg=7n ls=0.8n lcm=2n\n"
                    "+ ld=4n cin_s=55u cex_s=8u cd1_s=25u cd2_s = 38u\n"
                    "* a comment\n"
                    "+ rd_l=25u lwire=0 rdc=1\n.ends\n")
    sizes = model_bench.cell_sizes(str(path))
    assert sizes == {"lg": "7n", "ls": "0.8n", "lcm": "2n", "ld": "4n", "cin_s": "55u", "cex_s": "8u",
                     "cd1_s": "25u", "cd2_s": "38u", "rd_l": "25u"}
    path.write_text(".subckt lna_rf A B lg=7n ls=0.8n lcm=2n\n+ ld=4n cin_s=55u cex_s=8u cd1_s=25u\n"
                    "+ rd_l=25u\n.ends\n")
    with pytest.raises(BenchError, match="cd2_s"):
        model_bench.cell_sizes(str(path))
    path.write_text(".subckt lna_rf A B lg=7n ls=0.8n lcm=2n ld=4n cin_s=55u cex_s=8u cd1_s=25u cd2_s=34u "
                    "rd_l=4x5u\n"
                    ".ends\n")
    with pytest.raises(BenchError, match="4x5u"):
        model_bench.cell_sizes(str(path))
    path.write_text(".subckt lna_rf A B lg=7n lg=6n ls=0.8n lcm=2n ld=4n cin_s=55u cd1_s=25u cd2_s=34u "
                    "rd_l=45u\n.ends\n")
    with pytest.raises(BenchError, match="twice"):
        model_bench.cell_sizes(str(path))
    path.write_text(".subckt lna_core A B\n.ends\n.subckt lna_rf_old A B lg=7n\n.ends\n")
    with pytest.raises(BenchError, match="no .subckt lna_rf"):
        model_bench.cell_sizes(str(path))


def test_cell_elements_of_the_cell():
    # lna_rf's trunks (3 and 1.3 Ohm) and wire loads (10 fF on each of G, S and D)
    elements = model_bench.cell_elements(os.path.join(ROOT, "cells", "lna_rf.spice"))
    assert set(elements) == {param for param, _, _ in model_bench.ELEMENTS}
    values = {key: float(value) for key, value in elements.items()}
    assert values == pytest.approx({"rg_r": 3.0, "rs_r": 1.3, "cw_g": 10e-15, "cw_s": 10e-15, "cw_d": 10e-15},
                                   rel=1e-12)


ELEMENT_LINES = {"XRGP": "XRGP G_P G_PC Rparasitic r=3", "XRGN": "XRGN G_N G_NC Rparasitic r=3",
                 "XRSP": "XRSP S_PC S_P Rparasitic r=1.3", "XRSN": "XRSN S_NC S_N Rparasitic r=1.3",
                 "XWGP": "XWGP G_P VSS cparasitic c=20f", "XWGN": "XWGN G_N VSS cparasitic c=20f",
                 "XWSP": "XWSP S_P VSS cparasitic c=5f", "XWSN": "XWSN S_N VSS cparasitic\n+ c=5f",
                 "XWDP": "XWDP D_P VSS cparasitic c=10f", "XWDN": "XWDN D_N VSS cparasitic c=10f"}


def write_elements(path, changes=None, drop=()):
    lines = dict(ELEMENT_LINES, **(changes or {}))
    body = "\n".join(line for name, line in lines.items() if name not in drop)
    path.write_text(".subckt lna_rf A B lg=7n\n" + body + "\n.ends\nXRGP A B Rparasitic r=99\n")
    return str(path)


def test_cell_elements_known_and_faults(tmp_path):
    path = tmp_path / "lna_rf.spice"
    values = {key: float(value) for key, value in model_bench.cell_elements(write_elements(path)).items()}
    assert values == pytest.approx({"rg_r": 3.0, "rs_r": 1.3, "cw_g": 20e-15, "cw_s": 5e-15, "cw_d": 10e-15},
                                   rel=1e-12)
    with pytest.raises(BenchError, match="no XRSN"):
        model_bench.cell_elements(write_elements(path, drop=("XRSN",)))
    with pytest.raises(BenchError, match="differ"):
        model_bench.cell_elements(write_elements(path, {"XRGN": "XRGN G_N G_NC Rparasitic r=6"}))
    with pytest.raises(BenchError, match="no c="):
        model_bench.cell_elements(write_elements(path, {"XWDP": "XWDP D_P VSS cparasitic"}))
    with pytest.raises(BenchError, match="not a number"):
        model_bench.cell_elements(write_elements(path, {"XWGP": "XWGP G_P VSS cparasitic c=x0f",
                                                         "XWGN": "XWGN G_N VSS cparasitic c=x0f"}))
    with pytest.raises(BenchError, match="not positive"):
        model_bench.cell_elements(write_elements(path, {"XRSP": "XRSP S_PC S_P Rparasitic r=-1.3",
                                                         "XRSN": "XRSN S_NC S_N Rparasitic r=-1.3"}))


@pytest.mark.parametrize("deck", ["blocks_ac.sp", "blocks_tran.sp"])
def test_deck_parameters_all_given(deck):
    # Every {name} in a block deck is a size or an element's value that the bench passes, or a deck's own
    cell = os.path.join(ROOT, "cells", "lna_rf.spice")
    sizes = model_bench.cell_sizes(cell)
    sizes.update(model_bench.cell_elements(cell))
    text = model_bench.assemble(deck, "header.lib", "netlist.spice", sizes=sizes)
    assert ".param " + " ".join(f"{key}={value}" for key, value in sizes.items()) in text.splitlines()
    own = {"vdd", "modeq", "fc"} | {name.lower() for name in re.findall(r"^\.param\s+(.*)$", text, re.M)
                                    for name in re.findall(r"(\w+)\s*=", name)}
    used = {name.lower() for name in re.findall(r"\{\(?([A-Za-z_]\w*)", text)}
    assert used <= own, used - own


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
    path.write_text("* cnt=9 in a comment\n.param rdc=1 cnt=6 lwire=0\n")
    assert model_bench.harness_cnt(str(path)) == 6
    for text, message in [("* no count here\n.param rdc=1\n", "no .param cnt"),
                          (".param cnt=4\n.param cnt=5\n", "more than one"),
                          (".param cnt=4.5\n", "not a whole number")]:
        path.write_text(text)
        with pytest.raises(BenchError, match=message):
            model_bench.harness_cnt(str(path))


def test_parameters_from_block_runs():
    params = params_of()
    w0 = 2 * math.pi * 2.44e9

    # Y entries: G and C = Im / w0, per side
    assert params["y_dg_high_g_s"] == pytest.approx(0.0397748)
    assert params["y_gg_high_c_f"] == pytest.approx(0.00762814 / w0)
    assert params["y_gg_low_g_s"] == pytest.approx(0.000570755)

    # Switch shunt: closed less open
    assert params["gfc_high_s"] == pytest.approx(0.00902002 - 0.000353399)

    # Channel noise per side: both sides' currents in 1 Ohm, S = v^2 / 2
    assert params["sid_high_a2hz"] == pytest.approx(3.25746e-11 ** 2 / 2)

    # Passives alone at the corner: Cin, the trunks, the wire loads
    assert params["cin_f"] == pytest.approx(4.54623e-12)
    assert params["cex_f"] == pytest.approx(1.0e-13)
    assert params["rg_ohm"] == pytest.approx(3.0)
    assert params["rst_ohm"] == pytest.approx(1.3)
    for node in "gsd":
        assert params[f"cw_{node}_f"] == pytest.approx(1e-14)

    # Currents in mA, times in ns; the worst start-up is copy hr's
    assert params["idd_high_ma"] == pytest.approx(7.19861)
    assert params["idd_pd_ma"] == pytest.approx(7.46885e-6)
    assert params["t_startup_ns"] == pytest.approx(23.6269 - 20.05)
    assert params["tau_fc_high_ns"] == pytest.approx((39.0086 - 32.29) / math.log(10.0))
    assert params["tau_rb_low_ns"] == pytest.approx((819.119 - 399.686) / math.log(10.0))
    assert params["slew_low_v_per_ns"] == pytest.approx(0.6 * 0.485331 / (58.7503 - 23.8305))
    assert params["temp_k"] == pytest.approx(300.15)
    gm = math.hypot(0.0397748, -0.00839119)
    assert params["gain_slope_high"] == pytest.approx(0.597657 * math.log(gm / 0.0375799) / 0.01, rel=1e-6)


@pytest.mark.parametrize("figure", ["y_ds_m0_fc0", "rg_trunk", "rs_trunk", "cw_s", "tap_k2"])
def test_parameters_missing_figure_fails(figure):
    text = "\n".join(line for line in case_text("model_blocks_ac.log").splitlines()
                     if not line.startswith(figure + " "))
    with pytest.raises(BenchError, match=figure):
        params_of(ac_text=text)


def test_parameters_garbled_figure_fails():
    text = case_text("model_blocks_ac.log").replace("rg_trunk = 3", "rg_trunk = 3 Ohm")
    with pytest.raises(BenchError, match="rg_trunk"):
        params_of(ac_text=text)


def test_write_params_reads_back(tmp_path):
    path = tmp_path / "lna_model.params"
    model_bench.write_params(str(path), [("a_b", 1.25e-12, "label"), ("c", 3.0, "")], "# written by a test")
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by a test"
    assert lines[1].startswith("a_b = 1.250000e-12")
    assert lines[2] == "c = 3.000000e+00"
