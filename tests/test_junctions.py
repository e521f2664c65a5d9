# -----------------------------------------------------------------------------
# test_junctions.py  Junction areas that ngspice uses, per node
# -----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("junctions", ROOT / "layout" / "junctions.py")
junctions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(junctions)

# One shared stack node: Magic put its area on xa and 0 on xb.
NETLIST = """* two stack devices
X0 mid wl0 vss vss sg13_lv_nmos w=0.7u l=0.25u ad=0.266p pd=2.16u as=0.2p ps=1.5u
X1 top wl1 mid vss sg13_lv_nmos w=0.7u l=0.25u ad=0.1p pd=1u as=0 ps=0
"""


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "two.spice"
    path.write_text(text)
    return junctions.devices(path)


def test_device_with_area_keeps_it(tmp_path):
    first, _ = netlist(tmp_path)
    assert junctions.used(first) == pytest.approx((0.2, 0.266, 1.5, 2.16))


def test_device_without_source_area_gets_isolated_values_and_loses_its_drain(tmp_path):
    _, second = netlist(tmp_path)
    # max(0.7, 0.15) * 0.34 = 0.238 um2 and 2 * (0.7 + 0.34) = 2.08 um on both sides
    assert junctions.used(second) == pytest.approx((0.238, 0.238, 2.08, 2.08))


def test_node_sums_follow_the_kit_rule(tmp_path):
    found = netlist(tmp_path)
    magic, _, terminals = junctions.per_node(found, rule=False)
    spice, _, _ = junctions.per_node(found, rule=True)
    assert magic["mid", "n"] == pytest.approx(0.266)
    assert spice["mid", "n"] == pytest.approx(0.266 + 0.238)
    assert spice["top", "n"] == pytest.approx(0.238)
    assert terminals["mid", "n"] == 2


def test_units_of_areas_and_lengths():
    assert junctions.number("0.266p", area=True) == pytest.approx(0.266)
    assert junctions.number("266000f", area=True) == pytest.approx(266.0)
    assert junctions.number("2.16u") == pytest.approx(2.16)
    assert junctions.number("1e-6") == pytest.approx(1.0)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        netlist(tmp_path, NETLIST.replace("w=0.7u", "w=wide", 1))


def test_missing_extraction_fails(tmp_path):
    assert junctions.main(["--extracted", str(tmp_path / "none.spice")]) == 2
