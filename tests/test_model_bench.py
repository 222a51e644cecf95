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
    # Continuation lines, a comment between them, a key the model does not take (rdc)
    path = tmp_path / "lna_rf.spice"
    path.write_text("* a cell\n.SUBCKT lna_rf A B lg=7n ls=0.8n\n"
                    "* a comment\n"
                    "+ lcm = 2n ld=4n rdc=1\n.ends\n")
    sizes = model_bench.cell_sizes(str(path))
    assert sizes == {"lg": "7n", "ls": "0.8n", "lcm": "2n", "ld": "4n"}
    path.write_text(".subckt lna_rf A B lg=7n ls=0.8n lcm=2n\n+ rdc=1\n.ends\n")
    with pytest.raises(BenchError, match="ld"):
        model_bench.cell_sizes(str(path))
    path.write_text(".subckt lna_rf A B lg=7n ls=0.8n lcm=2n ld=3x7n\n.ends\n")
    with pytest.raises(BenchError, match="3x7n"):
        model_bench.cell_sizes(str(path))
    path.write_text(".subckt lna_rf A B lg=7n lg=6n ls=0.8n lcm=2n ld=4n\n.ends\n")
    with pytest.raises(BenchError, match="twice"):
        model_bench.cell_sizes(str(path))
    path.write_text(".subckt lna_core A B\n.ends\n.subckt lna_rf_old A B lg=7n\n.ends\n")
    with pytest.raises(BenchError, match="no .subckt lna_rf"):
        model_bench.cell_sizes(str(path))


def test_cell_elements_of_the_cell():
    # lna_rf's trunks at the die's pins: 3 Ohm at each LG, 1.3 Ohm at each S
    elements = model_bench.cell_elements(os.path.join(ROOT, "cells", "lna_rf.spice"))
    assert set(elements) == {param for param, _, _ in model_bench.ELEMENTS}
    values = {key: float(value) for key, value in elements.items()}
    assert values == pytest.approx({"rg_r": 3.0, "rs_r": 1.3}, rel=1e-12)


ELEMENT_LINES = {"XRGP": "XRGP LG_P LG_PT Rparasitic r=3", "XRGN": "XRGN LG_N LG_NT Rparasitic r=3",
                 "XRSP": "XRSP S_PT S_P Rparasitic r=1.5", "XRSN": "XRSN S_NT S_N Rparasitic\n+ r=1.5"}


def write_elements(path, changes=None, drop=()):
    lines = dict(ELEMENT_LINES, **(changes or {}))
    body = "\n".join(line for name, line in lines.items() if name not in drop)
    path.write_text(".subckt lna_rf A B lg=7n\n" + body + "\n.ends\nXRGP A B Rparasitic r=99\n")
    return str(path)


def test_cell_elements_known_and_faults(tmp_path):
    path = tmp_path / "lna_rf.spice"
    values = {key: float(value) for key, value in model_bench.cell_elements(write_elements(path)).items()}
    assert values == pytest.approx({"rg_r": 3.0, "rs_r": 1.5}, rel=1e-12)
    with pytest.raises(BenchError, match="no XRSN"):
        model_bench.cell_elements(write_elements(path, drop=("XRSN",)))
    with pytest.raises(BenchError, match="differ"):
        model_bench.cell_elements(write_elements(path, {"XRGN": "XRGN LG_N LG_NT Rparasitic r=6"}))
    with pytest.raises(BenchError, match="no r="):
        model_bench.cell_elements(write_elements(path, {"XRSP": "XRSP S_PT S_P Rparasitic"}))
    with pytest.raises(BenchError, match="not a number"):
        model_bench.cell_elements(write_elements(path, {"XRGP": "XRGP LG_P LG_PT Rparasitic r=x3",
                                                         "XRGN": "XRGN LG_N LG_NT Rparasitic r=x3"}))
    with pytest.raises(BenchError, match="not positive"):
        model_bench.cell_elements(write_elements(path, {"XRSP": "XRSP S_PT S_P Rparasitic r=-1.3",
                                                         "XRSN": "XRSN S_NT S_N Rparasitic r=-1.3"}))


DIE_LINE = (".subckt lna_die VDD VSS LG_P LG_N S_P S_N S_CM LDC D_P D_N RFOUT_P RFOUT_N EN FC MODE_Q\n"
            "+ BIAS_OK\n")
LEAF_TEXT = "".join(f"* {leaf}, extracted by the project\n* {leaf}\n.subckt {leaf} A B\n.ends {leaf}\n"
                    for leaf in model_bench.LEAVES)


def test_die_from_the_cell_around_extracted_leaves(tmp_path):
    # No lna_die in the netlist: the schematic die comes in, and the words say so
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n" + LEAF_TEXT)
    files, words = model_bench.die_source(str(netlist))
    assert files == [model_bench.DIE_CELL]
    assert words == "the schematic die (cells/lna_die.spice) with extracted leaves"


def test_die_from_the_cell_around_schematic_and_mixed_leaves(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f"* {leaf}\n.subckt {leaf} A B\n.ends\n" for leaf in model_bench.LEAVES))
    assert model_bench.die_source(str(netlist))[1].endswith("with schematic leaves")
    netlist.write_text(LEAF_TEXT.replace("* bias_gen, extracted by the project\n", ""))
    assert "bias_gen schematic" in model_bench.die_source(str(netlist))[1]
    assert "lna_core extracted" in model_bench.die_source(str(netlist))[1]


def test_die_from_the_netlist(tmp_path):
    # The netlist defines lna_die: nothing more is included, whether it is marked extracted or not
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* lna_die, extracted by the project\n* lna_die\n" + DIE_LINE + "X1 A B r\n.ends\n")
    assert model_bench.die_source(str(netlist)) == ([], "the extracted die")
    netlist.write_text("* lna_die\n" + DIE_LINE.upper() + ".ends\n" + LEAF_TEXT)
    assert model_bench.die_source(str(netlist)) == ([], "the netlist's schematic die")


def test_die_source_faults(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEAF_TEXT.replace(".subckt power_down A B\n", ""))
    with pytest.raises(BenchError, match="power_down"):
        model_bench.die_source(str(netlist))
    netlist.write_text(DIE_LINE.replace("S_CM LDC", "LDC S_CM") + ".ends\n")
    with pytest.raises(BenchError, match="pins"):
        model_bench.die_source(str(netlist))
    netlist.write_text(DIE_LINE + ".ends\n" + DIE_LINE + ".ends\n")
    with pytest.raises(BenchError, match="twice"):
        model_bench.die_source(str(netlist))
    netlist.write_text("")
    with pytest.raises(BenchError, match="neither"):
        model_bench.die_source(str(netlist))


def test_die_cell_has_the_decks_pins():
    ports, extracted = model_bench.netlist_cells(model_bench.DIE_CELL)["lna_die"]
    assert tuple(ports) == model_bench.DIE_PORTS and not extracted


def test_harness_text_drops_the_die_only_when_defined():
    with open(os.path.join(ROOT, "benches", "rf_harness.spice")) as handle:
        text = handle.read()
    kept = model_bench.harness_text(text, False)
    dropped = model_bench.harness_text(text, True)
    include = f".include {ROOT}/cells/lna_die.spice"
    assert "$ROOT" not in kept and include in kept.splitlines()
    assert include not in dropped and f".include {ROOT}/cells/lna_rf.spice" in dropped.splitlines()
    with pytest.raises(BenchError, match="0 times"):
        model_bench.harness_text(text.replace("cells/lna_die.spice", "cells/other.spice"), True)
    with pytest.raises(BenchError, match="2 times"):
        model_bench.harness_text(text + ".include $ROOT/cells/lna_die.spice\n", False)


@pytest.mark.parametrize("deck", ["blocks_ac.sp", "blocks_tran.sp"])
def test_deck_parameters_all_given(deck):
    # Every {name} in a block deck is a size or an element's value that the bench passes, or a deck's own
    # (a .param, or a subcircuit's default)
    cell = os.path.join(ROOT, "cells", "lna_rf.spice")
    sizes = model_bench.cell_sizes(cell)
    sizes.update(model_bench.cell_elements(cell))
    text = model_bench.assemble(deck, "header.lib", "netlist.spice", sizes=sizes)
    assert ".param " + " ".join(f"{key}={value}" for key, value in sizes.items()) in text.splitlines()
    own = {"vdd"} | {name.lower() for line in re.findall(r"^\.(?:param|subckt)\s+(.*)$", text, re.M | re.I)
                     for name in re.findall(r"(\w+)\s*=", line)}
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
    # The gate 16 mV lower, gm 10% lower: VG ln(1/0.9) / 16 mV
    assert model_bench.gain_slope(0.5, 0.04, 0.036, 0.016) == pytest.approx(0.5 * math.log(1 / 0.9) / 0.016)
    with pytest.raises(BenchError, match="gm does not fall"):
        model_bench.gain_slope(0.5, 0.036, 0.04, 0.016)
    with pytest.raises(BenchError, match="did not lower"):
        model_bench.gain_slope(0.5, 0.04, 0.036, -0.001)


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

    # Y entries at the die's pins: G and C = Im / w0, per side, switches open and closed
    assert params["y_dg_high_g_s"] == pytest.approx(0.0351317)
    assert params["y_gg_high_c_f"] == pytest.approx(0.00804581 / w0)
    assert params["y_gg_low_g_s"] == pytest.approx(0.000459112)
    assert params["y_od_high_c_f"] == pytest.approx(-0.0144341 / w0)
    assert params["yfc_gg_high_g_s"] == pytest.approx(0.00711606)
    assert len([name for name in params if name.startswith("y_")]) == 2 * 2 * 16

    # Noise current at D per side: both sides' currents in 1 Ohm, S = v^2 / 2
    assert params["sid_high_a2hz"] == pytest.approx(3.19241e-11 ** 2 / 2)

    # The trunks and the output load alone at the corner; the coils from lna_rf
    assert params["rg_ohm"] == pytest.approx(3.0)
    assert params["rst_ohm"] == pytest.approx(1.3)
    assert params["load1_freq_hz"] == pytest.approx(2.44e9)
    assert params["load1_y_im"] == pytest.approx(0.0033936)
    assert params["ld_h"] == pytest.approx(3.7e-9)

    # Currents in mA, times in ns; the worst start-up is copy hr's
    assert params["idd_high_ma"] == pytest.approx(7.15658)
    assert params["idd_pd_ma"] == pytest.approx(8.03374e-6)
    assert params["t_startup_ns"] == pytest.approx(23.8025 - 20.05)
    assert params["tau_fc_high_ns"] == pytest.approx((40.0155 - 32.7787) / math.log(10.0))
    assert params["tau_rb_low_ns"] == pytest.approx((831.034 - 406.309) / math.log(10.0))
    assert params["slew_low_v_per_ns"] == pytest.approx(0.6 * 0.485288 / (59.8161 - 24.0582))
    assert params["temp_k"] == pytest.approx(300.15)

    # gm's slope from the gate the lowered bias reached, not from the 10 mV it was lowered by
    gm = math.hypot(0.0351317, -0.007221)
    offset = 0.597411 - 0.581258
    assert params["gain_slope_high"] == pytest.approx(0.597413 * math.log(gm / 0.0328242) / offset, rel=1e-6)


@pytest.mark.parametrize("figure", ["y_ds_m0_fc0", "y_oo_m1_fc1", "rg_trunk", "rs_trunk", "load_k2",
                                    "gate_m0_fc0", "gm_offset_m1_fc0"])
def test_parameters_missing_figure_fails(figure):
    text = "\n".join(line for line in case_text("model_blocks_ac.log").splitlines()
                     if not line.startswith(figure + " "))
    with pytest.raises(BenchError, match=figure):
        params_of(ac_text=text)


@pytest.mark.parametrize("old, new, figure", [("rg_trunk = 3", "rg_trunk = 3 Ohm", "rg_trunk"),
                                              ("load_k1 = 2.44E+09 0.000234396 0.0033936",
                                               "load_k1 = 2.44E+09 0.000234396", "load_k1"),
                                              ("gate_m1_fc0 = 0.597411 0.581258",
                                               "gate_m1_fc0 = 0.597411 nan", "gate_m1_fc0")])
def test_parameters_garbled_figure_fails(old, new, figure):
    text = case_text("model_blocks_ac.log")
    assert old in text
    with pytest.raises(BenchError, match=figure):
        params_of(ac_text=text.replace(old, new))


def test_parameters_gate_not_lowered_fails():
    text = case_text("model_blocks_ac.log").replace("gate_m1_fc0 = 0.597411 0.581258",
                                                    "gate_m1_fc0 = 0.597411 0.597411")
    with pytest.raises(BenchError, match="did not lower"):
        params_of(ac_text=text)


def test_write_params_reads_back(tmp_path):
    path = tmp_path / "lna_model.params"
    model_bench.write_params(str(path), [("a_b", 1.25e-12, "label"), ("c", 3.0, "")], "# written by a test")
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by a test"
    assert lines[1].startswith("a_b = 1.250000e-12")
    assert lines[2] == "c = 3.000000e+00"
