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


# -----------------------------------------------------------------------------
# Cells other than the array
# -----------------------------------------------------------------------------
def two_devices(path):
    """An NMOS and a PMOS, each 0.5 um wide with 0.2 and 0.235 um2 of
    diffusion on its two sides, and a tap that touches no gate."""
    import gdstk
    library = gdstk.Library()
    cell = library.new_cell("pair")
    for x, psd in ((0.0, False), (3.0, True)):
        cell.add(gdstk.rectangle((x, 0), (x + 1.0, 0.5), layer=1, datatype=0))
        cell.add(gdstk.rectangle((x + 0.4, -0.2), (x + 0.53, 0.7), layer=5, datatype=0))
        if psd:
            cell.add(gdstk.rectangle((x - 0.3, -0.3), (x + 1.3, 0.8), layer=14, datatype=0))
    cell.add(gdstk.rectangle((6.0, 0), (6.5, 0.5), layer=1, datatype=0))
    library.write_gds(path)


PAIR = """* pair
X0 d g s vss sg13_lv_nmos w=0.5u l=0.13u ad=0.235p pd=1.94u as=0.2p ps=1.8u
X1 dp g sp vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.235p pd=1.94u as=0.2p ps=1.8u
"""


def test_device_diffusion_counts_only_pieces_beside_a_gate(tmp_path):
    two_devices(tmp_path / "pair.gds")
    totals = junctions.device_diffusion(tmp_path / "pair.gds")
    assert totals["n"] == pytest.approx(0.435)
    assert totals["p"] == pytest.approx(0.435)


def test_magic_shares_accepted_when_totals_agree(tmp_path):
    two_devices(tmp_path / "pair.gds")
    found = netlist(tmp_path, PAIR)
    area, perimeter = junctions.magic_shares(found, tmp_path / "pair.gds", 1.0)
    assert area["d", "n"] == pytest.approx(0.235)
    assert area["sp", "p"] == pytest.approx(0.2)
    assert perimeter["d", "n"] == pytest.approx(1.94)


def test_magic_shares_refused_when_magic_loses_a_side(tmp_path):
    two_devices(tmp_path / "pair.gds")
    found = netlist(tmp_path, PAIR.replace("ad=0.235p pd=1.94u as=0.2p", "ad=0 pd=0 as=0.2p", 1))
    with pytest.raises(ValueError, match="n-diffusion"):
        junctions.magic_shares(found, tmp_path / "pair.gds", 1.0)


# -----------------------------------------------------------------------------
# Top cell from its leaves
# -----------------------------------------------------------------------------
LEAF_A = """* leaf a
X0 mid wl0 vss vss sg13_lv_nmos w=0.7u l=0.25u ad=0.133p pd=1.08u as=0.2p ps=1.5u
X1 bl wl1 mid vss sg13_lv_nmos w=0.7u l=0.25u ad=0.3p pd=2u as=0.133p ps=1.08u
"""
LEAF_B = """* leaf b
X0 y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.1p pd=1.4u as=0.12p ps=1.5u
"""
TOP = """* top, Magic's areas
X5 xa_mid wl0 vss vss sg13_lv_nmos w=0.7u l=0.25u ad=0.9p pd=9u as=0 ps=0
X6 xa_mid wl1 bl vss sg13_lv_nmos w=0.7u l=0.25u ad=0 pd=0 as=0 ps=0
X7 xb_y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0 pd=0 as=0 ps=0
"""


def leaves(tmp_path):
    found = {}
    for name, text in (("a", LEAF_A), ("b", LEAF_B)):
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        found[name] = junctions.devices(path)
    return found


def test_top_devices_take_their_leaf_areas(tmp_path):
    top = netlist(tmp_path, TOP)
    shares = junctions.leaf_shares(top, leaves(tmp_path), {"a": "xa", "b": "xb"})
    assert shares["X5"] == pytest.approx({"as": 0.2, "ps": 1.5, "ad": 0.133, "pd": 1.08})
    # X6 has drain and source the other way round from its leaf device
    assert shares["X6"] == pytest.approx({"as": 0.3, "ps": 2.0, "ad": 0.133, "pd": 1.08})
    assert shares["X7"] == pytest.approx({"as": 0.12, "ps": 1.5, "ad": 0.1, "pd": 1.4})


def test_top_device_missing_from_its_leaf_fails(tmp_path):
    top = netlist(tmp_path, TOP.replace("w=0.5u", "w=0.6u"))
    with pytest.raises(ValueError, match="X7"):
        junctions.leaf_shares(top, leaves(tmp_path), {"a": "xa", "b": "xb"})


def test_leaf_device_missing_from_the_top_fails(tmp_path):
    top = netlist(tmp_path, "\n".join(TOP.splitlines()[:3]) + "\n")
    with pytest.raises(ValueError, match="missing from the top"):
        junctions.leaf_shares(top, leaves(tmp_path), {"a": "xa", "b": "xb"})


def test_instance_names_from_the_top_schematic(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(".subckt top a b vdd vss\nxa a b\n+ vdd vss leaf_a\nxb b vdd vss leaf_b\n.ends top\n")
    assert junctions.instances(path) == {"leaf_a": "xa", "leaf_b": "xb"}
