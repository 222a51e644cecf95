"""Gate netlist writer tests"""
import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
import yosys2spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT_SPICE = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
SMALL_PORTS = "VDD VSS A C1 C0 Q"


def small():
    return json.loads((CASES / "seq_y2s_small.json").read_text())


def kit():
    # A missing kit must fail, not skip: the port order can't be checked without it.
    assert KIT_SPICE.is_file(), f"kit SPICE not found: {KIT_SPICE}"
    return yosys2spice.read_kit_ports(KIT_SPICE)


def run(tmp_path, netlist_text, ports=SMALL_PORTS, top="tiny"):
    src = tmp_path / "in.json"
    src.write_text(netlist_text)
    out = tmp_path / "out.spice"
    res = subprocess.run([sys.executable, str(ROOT / "rtl" / "yosys2spice.py"), str(src), str(KIT_SPICE),
                          str(out), "--top", top, "--ports", ports], capture_output=True, text=True)
    return res, out


def test_known_small_netlist(tmp_path):
    res, out = run(tmp_path, (CASES / "seq_y2s_small.json").read_text())
    assert res.returncode == 0, res.stderr
    assert out.read_text() == (CASES / "seq_y2s_small.spice").read_text()


def test_pin_order_follows_kit_subckt_not_liberty():
    ports = kit()
    # Read the kit's own lines independently of the converter.
    text = KIT_SPICE.read_text()
    for cell in ("sg13g2_dfrbpq_1", "sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_and2_1"):
        m = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
        assert m and ports[cell] == m.group(1).split()
    # The flip-flop's kit order (Q first) differs from its Liberty pin list (CLK D Q RESET_B).
    assert ports["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    spice = yosys2spice.convert(small(), ports, "tiny", SMALL_PORTS.split())
    ff = [l for l in spice.splitlines() if l.endswith("sg13g2_dfrbpq_1")][0].split()
    # Q = Q, CLK = C[1], D = d_in, RESET_B = C[0]
    assert ff[1:7] == ["Q", "C1", "d_in", "C0", "VDD", "VSS"]


def test_constant_goes_to_supply():
    spice = yosys2spice.convert(small(), kit(), "tiny", SMALL_PORTS.split())
    nand = [l for l in spice.splitlines() if l.startswith("Xu_nand")][0].split()
    assert nand[1:6] == ["d_in", "n6", "VDD", "VDD", "VSS"]   # Y A B(=1) VDD VSS
    d = small()
    d["modules"]["tiny"]["cells"]["u_nand"]["connections"]["B"] = ["0"]
    nand = [l for l in yosys2spice.convert(d, kit(), "tiny", SMALL_PORTS.split()).splitlines()
            if l.startswith("Xu_nand")][0].split()
    assert nand[3] == "VSS"


def test_garbled_json_fails(tmp_path):
    text = (CASES / "seq_y2s_small.json").read_text()
    res, out = run(tmp_path, text[: len(text) // 2])
    assert res.returncode == 1 and "not JSON" in res.stderr
    assert not out.exists()
    res, _ = run(tmp_path, "")
    assert res.returncode == 1


@pytest.mark.parametrize("mutate, message", [
    (lambda m: m["cells"]["u_nand"].__setitem__("type", "sg13g2_nand2_9"), "not a kit subcircuit"),
    (lambda m: m["cells"]["u_nand"]["connections"].__setitem__("B", ["x"]), "undefined bit"),
    (lambda m: m["cells"]["u_nand"]["connections"].pop("B"), "input B left open"),
    (lambda m: m["cells"]["u_nand"]["connections"].__setitem__("Z", [6]), "not in the kit cell"),
    (lambda m: m["ports"].pop("Q"), "do not match"),
    (lambda m: m.pop("cells"), "has no 'cells'"),
])
def test_bad_netlist_fails(mutate, message):
    d = copy.deepcopy(small())
    mutate(d["modules"]["tiny"])
    with pytest.raises(yosys2spice.ConvertError, match=message):
        yosys2spice.convert(d, kit(), "tiny", SMALL_PORTS.split())


def test_unlisted_output_takes_direction_from_cell_module():
    # The flow's clock-load inverter: Y has no connection and no port_directions entry.
    d = copy.deepcopy(small())
    inv = d["modules"]["tiny"]["cells"]["$abc$1$inv"]
    inv["connections"].pop("Y")
    inv.get("port_directions", {}).pop("Y", None)
    with pytest.raises(yosys2spice.ConvertError, match="input Y left open"):
        yosys2spice.convert(d, kit(), "tiny", SMALL_PORTS.split())
    d["modules"]["sg13g2_inv_1"] = {"ports": {"A": {"direction": "input", "bits": [2]},
                                              "Y": {"direction": "output", "bits": [3]}}}
    line = [l for l in yosys2spice.convert(d, kit(), "tiny", SMALL_PORTS.split()).splitlines()
            if l.startswith("X") and l.endswith("sg13g2_inv_1")][0].split()
    assert line[1] not in SMALL_PORTS.split() and line[1] != line[2]   # Y on a net of its own
    # An input left out stays an error even with the cell's module
    inv["connections"]["Y"] = inv["connections"].pop("A")
    with pytest.raises(yosys2spice.ConvertError, match="input A left open"):
        yosys2spice.convert(d, kit(), "tiny", SMALL_PORTS.split())


def test_port_list_must_match(tmp_path):
    text = (CASES / "seq_y2s_small.json").read_text()
    for ports in ("VDD VSS A C1 C0", "VDD A C1 C0 Q", "VDD VSS A C1 C0 Q EXTRA", "VDD VSS A C1 C1 Q"):
        res, _ = run(tmp_path, text, ports=ports)
        assert res.returncode == 1, ports
    res, _ = run(tmp_path, text, top="missing")
    assert res.returncode == 1
