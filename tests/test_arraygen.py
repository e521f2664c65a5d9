# -----------------------------------------------------------------------------
# test_arraygen.py  Array netlist against the ROM code
# -----------------------------------------------------------------------------
import pytest

from bidrom import arraygen, rom

PORTS = ([f"wl{row}" for row in range(16)] + [f"bl{column}" for column in range(16)]
         + ["vdd", "vddv", "vss"])

# Row 0 shorted in columns 4 to 7, row 15 in columns 1 to 14
EDGE_CODE = [0xFFFF ^ 0x00F0, 0xFFFF, 0x7FFF, 0xFFFF, 0xFFFF, 0xFFFF, 0xFFFF, 0xFFFF,
             0xFFFF, 0xFFFF, 0xFFFF, 0xFFFF, 0xFFFF, 0xFFFF, 0xFFFF, 0x0001 | 0x8000]


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("x"):
            name, drain, gate, source, bulk, model = line.split()[:6]
            found[name] = {"d": drain, "g": gate, "s": source, "b": bulk, "model": model}
    return found


def ports(text):
    cards = []
    for line in text.splitlines():
        if line.startswith(".subckt array") or cards and line.startswith("+"):
            cards += line.split()[2:] if line.startswith(".subckt") else line.split()[1:]
        elif cards:
            break
    return cards


@pytest.fixture(params=["code", "edges"])
def case(request):
    words = rom.load() if request.param == "code" else EDGE_CODE
    return words, devices(arraygen.netlist(words))


def test_ports_in_order():
    assert ports(arraygen.netlist(rom.load())) == PORTS


def test_device_counts_follow_the_code(case):
    words, found = case
    for column in range(16):
        nmos = [name for name in found if name.startswith(f"xn{column}_")]
        pmos = [name for name in found if name.startswith(f"xp{column}_")]
        assert len(nmos) == 16
        assert len(pmos) == sum(rom.column_bits(words, column))


def test_shorted_cells_have_joined_terminals_and_no_pull_up(case):
    words, found = case
    for column in range(16):
        for row, bit in enumerate(rom.column_bits(words, column)):
            cell = found[f"xn{column}_{row}"]
            assert cell["g"] == f"wl{row}"
            assert (cell["d"] == cell["s"]) == (not bit)
            assert (f"xp{column}_{row}" in found) == bool(bit)


def test_stack_runs_from_vss_at_row_0_to_the_bit_line(case):
    words, found = case
    for column in range(16):
        node = "vss"
        assert found[f"xn{column}_0"]["s"] == "vss"
        for row in range(16):
            cell = found[f"xn{column}_{row}"]
            assert cell["s"] == node
            assert cell["d"] not in ("vss", node) if rom.bit(words, row, column) else cell["d"] == node
            node = cell["d"]
        assert node == f"bl{column}"


def test_pull_ups_sit_between_vddv_and_the_bit_line_on_a_vdd_well(case):
    _, found = case
    pull_ups = {name: cell for name, cell in found.items() if name.startswith("xp")}
    assert pull_ups
    for name, cell in pull_ups.items():
        column, row = name[2:].split("_")
        assert cell == {"d": f"bl{column}", "g": f"wl{row}", "s": "vddv", "b": "vdd", "model": "sg13_lv_pmos"}


def test_every_stack_device_is_on_vss_bulk(case):
    _, found = case
    for name, cell in found.items():
        if name.startswith("xn"):
            assert cell["b"] == "vss" and cell["model"] == "sg13_lv_nmos"


def test_column_14_has_its_shorted_cell_in_row_1():
    found = devices(arraygen.netlist(rom.load()))
    assert found["xn14_1"]["d"] == found["xn14_1"]["s"] == found["xn14_0"]["d"]
    assert "xp14_1" not in found and "xp14_0" in found


def test_column_without_a_present_cell_is_refused():
    words = [word & ~1 for word in rom.load()]
    with pytest.raises(arraygen.ArrayError):
        arraygen.netlist(words)


def test_committed_netlist_is_current():
    assert arraygen.OUTPUT_PATH.read_text() == arraygen.netlist(rom.load())
