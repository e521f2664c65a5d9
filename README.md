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

The figures below come from `signoff run signoff/bidrom.toml` and
`signoff run signoff/array.toml` on this tree. The array is the drawn one,
simulated from its extracted netlist with the drawn junction shares
(`make extract`); the header, decoder, word-line drivers and output buffer are
schematics with estimated route loads. The limits are the specification's.

| Row                         | Corner                    | Figure     | Limit        | Netlist of the array |
|-----------------------------|---------------------------|------------|--------------|----------------------|
| Pattern read, 256 bits      | tt, ss, ff, sf, fs        | 256        | 256          | extracted            |
| Outputs clamped in sleep    | tt, ss, ff, sf, fs        | 16         | 16           | extracted            |
| Access time, worst          | ss, 0.7 V, 0 C            | 19.8 ns    | at most 60   | extracted            |
| Enable to all outputs valid | ss, 0.7 V, 0 C            | 40.0 ns    | at most 500  | extracted            |
| Read energy per access      | tt, 0.8 V, 25 C           | 0.186 pJ   | at most 2    | extracted            |
| Standby current, header off | ff, 0.9 V, 85 C           | 24.0 nA    | at most 100  | extracted            |
| Column margin, worst of 40  | ss and ff, 0.7 V, 85 C    | 131 (ff)   | at least 30  | extracted            |
| Column margin, array alone  | ss and ff, 0.7 V, 85 C    | 131 (ff)   | at least 30  | extracted            |
| Pattern read at 0.5 V       | tt, 25 C (stretch)        | 256        | 256          | extracted            |

The project's own rows guard what the specification's rows would see late.
Their figures come from the same run.

| Row               | What it holds                                         | Corner               | Figure          | Limit          |
|-------------------|-------------------------------------------------------|----------------------|-----------------|----------------|
| read_ss_hot       | pattern read from a power-up                          | ss, 0.7 V, 85 C      | 256             | 256            |
| wordline_overlap  | new word line falls before the old one rises          | all five             | 0.41 ns (ff)    | at least 0.1   |
| wordline_stray    | lowest level of an uninvolved word line, over vdd     | all five             | 0.857 (ff)      | at least 0.8   |
| bitline_droop     | steady-high bit line on its worst step, over vdd, 40 samples | sf and fs     | 0.898           | at least 0.71  |
| pg_trip_mismatch  | vddv at which pg rises, over vdd, 40 samples          | sf and fs            | 0.547 to 0.726  | 0.5 to 0.75    |
| output_clamp      | outputs of the buffer held low with en low            | ss                   | 16              | 16             |

The drawn array is 36.46 um by 13.34 um (486.4 um2, `array.area_um2`), with a
cell pitch of 2.165 um by 0.630 um, and it passes the kit's KLayout DRC and
signoff's layout versus schematic. The array's extraction holds 103 fF of
wiring capacitance. Its picture is `doc/plots/array_layout.png`. The block
benches were also run once at the corner crossings (`make crossings`), and
`doc/crossings.rst` holds every run, including three that did not finish.

The model, the SystemVerilog view and its flow are not built yet. They and
the rows that need them are listed in `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`.
`signoff run` ends with one verdict line, and only `SIGNOFF PASS` means the
macro is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` means the run failed.
Python 3.11 runs the post scripts with its standard library alone, and the
tests, plots and layout use pytest, matplotlib and gdstk from a local environment that the
Makefile creates.

## Commands

`make read` simulates the whole macro reading its sixteen words at typical
(`CORNER=ss` and the other corner names select another corner). It prints each
word read, the figures and the run folder they came from.

`make check` is the test command. It runs the pytest tests, draws and
extracts the array (`make layout`, `make extract`), then runs the whole
sign-off of both configurations, `signoff run signoff/array.toml` and
`signoff run signoff/bidrom.toml`, and prints the time of each stage.

Other targets: `make layout` writes the array's GDS into `build/layout`,
`make layout-plot` redraws its picture, `make extract` writes the extracted
netlists into `build/extracted`, `make crossings` runs the block benches at
the corner crossings and rewrites `doc/crossings.rst`, `make tables` rebuilds
the sizing tables in `doc/tables` and their plot, `make plots` rebuilds the
access plot, and `make sources` regenerates `spice/array.sp` and the bench
stimulus files from their scripts. The array, the layout and the benches all
read the ROM code in `rom/code.hex`.

## Layout of the repository

| Folder     | Contents                                                     |
|------------|--------------------------------------------------------------|
| spice/     | one SPICE file a block, and the top level                    |
| layout/    | the gdstk script of the array and its junction check         |
| sweeps/    | the corner-crossing configuration, outside CI                |
| rom/       | the ROM code                                                 |
| benches/   | ngspice decks of the macro and of each block, stimulus files, post script |
| bidrom/    | Python: ROM code, schedules, measurements, sizing tables     |
| signoff/   | sign-off configuration, the locked limits copy, pending list |
| tests/     | pytest tests, cases/, fixtures/, faults/                     |
| doc/       | datasheet, design review, design notes, tables and plots     |
