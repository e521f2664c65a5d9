# Bidrom

Bidrom is a power-gated 16-word by 16-bit static NAND mask ROM for IHP SG13G2.
It holds the boot and sleep-handler code of a wireless sensor-node chip, reads
from a single 0.7 to 0.9 V supply at 0 to 85 C, and draws almost nothing while
its header switch is off. Every bit line is a fully static 16-input CMOS NAND
gate, so a read needs no clock, precharge or keeper. The circuit is hand-written
SPICE on the kit's sg13_lv devices.

```
  on vdd:    en ──► header gate driver ──► header PMOS ──► vddv
             en, vddv ──► power good ──► pg

  on vddv:   a[3:0] ──► decoder ──► sel_n[15:0] ──► word-line drivers ──► wl[15:0] ──► array ──► bl[15:0]

  on vdd:    bl[15:0], pg ──► output buffer (q = bl AND pg) ──► q[15:0]
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), the design review table
is [doc/design_review.rst](doc/design_review.rst) and the design failures met so
far are in [doc/design_notes.rst](doc/design_notes.rst).

## Results

The figures below come from one `signoff run signoff/bidrom.toml` of the whole
macro on this tree. Every figure is from the schematic, with estimated wire
loads, because the array is not drawn yet. The limits are the specification's.

| Row                         | Corner                    | Figure     | Limit        |
|-----------------------------|---------------------------|------------|--------------|
| Pattern read, 256 bits      | tt, ss, ff, sf, fs        | 256        | 256          |
| Outputs clamped in sleep    | tt, ss, ff, sf, fs        | 16         | 16           |
| Access time, worst          | ss, 0.7 V, 0 C            | 20.7 ns    | at most 60   |
| Enable to all outputs valid | ss, 0.7 V, 0 C            | 46.3 ns    | at most 500  |
| Read energy per access      | tt, 0.8 V, 25 C           | 0.240 pJ   | at most 2    |
| Standby current, header off | ff, 0.9 V, 85 C           | 23.3 nA    | at most 100  |
| Column margin, worst of 40  | ss and ff, 0.7 V, 85 C    | 419 (ff)   | at least 30  |
| Pattern read at 0.5 V       | tt, 25 C (stretch)        | 256        | 256          |

The model, the SystemVerilog view, its flow and the array's layout are not
built yet. They and the rows that need them are listed in `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`.
`signoff run` ends with one verdict line, and only `SIGNOFF PASS` means the
macro is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` means the run failed.
Python 3.11 runs the post scripts with its standard library alone, and the
tests and plots use pytest and matplotlib from a local environment that the
Makefile creates.

## Commands

`make read` simulates the whole macro reading its sixteen words at typical
(`CORNER=ss` and the other corner names select another corner). It prints each
word read, the figures and the run folder they came from.

`make check` is the test command. It runs the pytest tests, then the whole
sign-off, `signoff run signoff/bidrom.toml`.

Other targets: `make tables` rebuilds the sizing tables in `doc/tables` and
their plot, `make plots` rebuilds the access plot, and `make sources`
regenerates `spice/array.sp` and the bench stimulus files from their scripts.

## Layout of the repository

| Folder     | Contents                                                     |
|------------|--------------------------------------------------------------|
| spice/     | one SPICE file a block, and the top level                    |
| rom/       | the ROM code                                                 |
| benches/   | ngspice decks, their stimulus files and post scripts         |
| bidrom/    | Python: ROM code, schedules, measurements, sizing tables     |
| signoff/   | sign-off configuration, the locked limits copy, pending list |
| tests/     | pytest tests, cases/, fixtures/, faults/                     |
| doc/       | datasheet, design review, design notes, tables and plots     |
