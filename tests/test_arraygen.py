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


def test_every_row_has_both_devices(case):
    words, found = case
    for column in range(16):
        assert len([name for name in found if name.startswith(f"xn{column}_")]) == 16
        assert len([name for name in found if name.startswith(f"xp{column}_")]) == 16


def test_shorted_cells_have_joined_terminals(case):
    words, found = case
    for column in range(16):
        for row, bit in enumerate(rom.column_bits(words, column)):
            for device in (f"xn{column}_{row}", f"xp{column}_{row}"):
                cell = found[device]
                assert cell["g"] == f"wl{row}"
                assert (cell["d"] == cell["s"]) == (not bit), device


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
    words, found = case
    for column in range(16):
        for row, bit in enumerate(rom.column_bits(words, column)):
            cell = found[f"xp{column}_{row}"]
            assert cell["b"] == "vdd" and cell["model"] == "sg13_lv_pmos"
            if bit:
                assert (cell["d"], cell["s"]) == (f"bl{column}", "vddv")
            else:
                assert cell["d"] in (f"bl{column}", "vddv")


def test_strip_nets_alternate_at_present_rows(case):
    words, _ = case
    for column in range(16):
        plan = arraygen.column_plan(words, column)
        assert len(plan.strip) == len(plan.stack) == 17
        for row, bit in enumerate(plan.bits):
            assert (plan.strip[row] != plan.strip[row + 1]) == bool(bit)
        assert set(plan.strip) <= {"vddv", f"bl{column}"}


def test_strip_takes_the_start_with_fewer_bit_line_diffusions():
    # rows 0 and 1 present, the rest shorted: from vddv the strip is
    # vddv bl vddv ... with one bit-line diffusion, from bl it has sixteen
    words = [0x0001, 0x0001] + [0] * 14
    plan = arraygen.column_plan(words, 0)
    assert plan.strip.count("bl0") == 1
    words = [0x0001] + [0] * 15
    plan = arraygen.column_plan(words, 0)
    assert plan.strip.count("bl0") == 1 and plan.strip[0] == "bl0"


def test_every_stack_device_is_on_vss_bulk(case):
    _, found = case
    for name, cell in found.items():
        if name.startswith("xn") or name.startswith("xt"):
            assert cell["b"] == "vss" and cell["model"] == "sg13_lv_nmos"


def test_column_14_has_its_shorted_cell_in_row_1():
    found = devices(arraygen.netlist(rom.load()))
    assert found["xn14_1"]["d"] == found["xn14_1"]["s"] == found["xn14_0"]["d"]
    assert found["xp14_1"]["d"] == found["xp14_1"]["s"]
    assert found["xp14_0"]["d"] == "bl14"


def test_column_without_a_present_cell_is_tied_to_vss():
    words = [word & ~1 for word in rom.load()]
    found = devices(arraygen.netlist(words))
    assert found["xt0"] == {"d": "bl0", "g": "vdd", "s": "vss", "b": "vss", "model": "sg13_lv_nmos"}
    for row in range(16):
        assert found[f"xn0_{row}"]["d"] == found[f"xn0_{row}"]["s"] == "bl0"
        assert found[f"xp0_{row}"]["d"] == found[f"xp0_{row}"]["s"] == "vddv"
    assert not [name for name in found if name.startswith("xt") and name != "xt0"]


def test_no_tie_where_a_cell_is_present():
    found = devices(arraygen.netlist(rom.load()))
    assert not [name for name in found if name.startswith("xt")]


def test_committed_netlist_is_current():
    assert arraygen.OUTPUT_PATH.read_text() == arraygen.netlist(rom.load())
