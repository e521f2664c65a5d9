# -----------------------------------------------------------------------------
# test_netlists.py  Rules every block, top level and deck keeps
# -----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["header", "decoder", "wl_driver", "array", "out_buffer"]
SOURCES = sorted((ROOT / "spice").glob("*.sp")) + sorted((ROOT / "benches").glob("*.sp"))
OWN_SUBCIRCUITS = set(BLOCKS) | {"bidrom"}


def cards(path):
    """Netlist cards with continuation lines joined and comments removed."""
    joined = []
    for line in path.read_text().splitlines():
        text = re.split(r"\s[;$]", line, maxsplit=1)[0].rstrip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:]
        else:
            joined.append(text)
    cards_only, in_control = [], False
    for card in joined:
        word = card.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif not in_control:
            cards_only.append(card)
    return cards_only


@pytest.mark.parametrize("path", SOURCES, ids=lambda path: path.name)
def test_no_plain_capacitor(path):
    plain = [card for card in cards(path) if card[0] in "cC"]
    assert not plain, f"use the kit's cparasitic so the cap corner reaches it: {plain[:3]}"


@pytest.mark.parametrize("path", SOURCES, ids=lambda path: path.name)
def test_no_multiplier_on_own_subcircuit(path):
    for card in cards(path):
        fields = card.split()
        if fields[0][0] in "xX":
            names = [field.lower() for field in fields if "=" not in field]
            if names[-1] in OWN_SUBCIRCUITS:
                assert not any(field.lower().startswith("m=") for field in fields), card


@pytest.mark.parametrize("block", BLOCKS)
def test_block_devices(block):
    path = ROOT / "spice" / f"{block}.sp"
    local = {card.split()[1].lower() for card in cards(path) if card.lower().startswith(".subckt")}
    assert block in local, f"{path.name} does not define {block}"
    devices = [card.split() for card in cards(path) if card.split()[0][0] in "xX"]
    assert devices, f"{block} has no devices"
    for fields in devices:
        model = [field for field in fields if "=" not in field][-1].lower()
        assert model in {"sg13_lv_nmos", "sg13_lv_pmos", "cparasitic"} | local, fields
        if not model.startswith("sg13_lv_"):
            continue
        assert any(field.startswith("l=") for field in fields), f"no length: {fields}"
        if model == "sg13_lv_pmos":
            assert fields[4] == "vdd", f"PMOS bulk must be vdd: {fields}"
        else:
            assert fields[4] == "vss", f"NMOS bulk must be vss: {fields}"
