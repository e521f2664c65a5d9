# -----------------------------------------------------------------------------
# test_benches.py  Benches that must share a netlist with another
# -----------------------------------------------------------------------------
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def instances(name):
    lines = (BENCHES / name).read_text().splitlines()
    return [line.split()[0] for line in lines if line[:1].lower() == "x"]


def instance_lines(name):
    lines = (BENCHES / name).read_text().splitlines()
    return {line.split()[0]: " ".join(line.split()) for line in lines if line[:1].lower() == "x"}


# The pg trip bench draws sample k's mismatch as the out_buffer bench does
# only with the same devices in the same order.
def test_pg_trip_bench_keeps_the_out_buffer_netlist_and_order():
    assert instances("pg_trip.sp") == instances("out_buffer.sp")
    assert instance_lines("pg_trip.sp") == instance_lines("out_buffer.sp")


def test_pg_trip_bench_keeps_the_out_buffer_sources_up_to_its_stop():
    for source in ("vsupply", "vbench", "vvirtual"):
        lines = [" ".join(line.split()) for bench in ("pg_trip.sp", "out_buffer.sp")
                 for line in (BENCHES / bench).read_text().splitlines() if line.startswith(source + " ")]
        assert len(lines) == 2 and lines[0] == lines[1], source
