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

The figures below come from one run of `signoff run signoff/bidrom.toml` on
this tree, which ended SIGNOFF PASS, and from `signoff run
signoff/array.toml`. The array is the drawn one, simulated from its extracted
netlist with the drawn junction shares (`make extract`). The header, decoder,
word-line drivers and output buffer are schematics with estimated route
loads. The limits are the specification's.

| Row                         | Corner                    | Figure         | Limit        | Source                         |
|-----------------------------|---------------------------|----------------|--------------|--------------------------------|
| Pattern read, 256 bits      | tt, ss, ff, sf, fs        | 256            | 256          | transistors, array extracted   |
| Outputs clamped in sleep    | tt, ss, ff, sf, fs        | 16             | 16           | transistors, array extracted   |
| Access time, worst          | ss, 0.7 V, 0 C            | 19.8 ns        | at most 60   | transistors, array extracted   |
| Enable to all outputs valid | ss, 0.7 V, 0 C            | 40.0 ns        | at most 500  | transistors, array extracted   |
| Read energy per access      | tt, 0.8 V, 25 C           | 0.186 pJ       | at most 2    | transistors, array extracted   |
| Standby current, header off | ff, 0.9 V, 85 C           | 24.0 nA        | at most 100  | transistors, array extracted   |
| Column margin, worst of 40  | ss and ff, 0.7 V, 85 C    | 131 (ff)       | at least 30  | transistors, array extracted   |
| Model access error          | tt, ss, ff, sf, fs        | 15.4% (sf)     | at most 25%  | model against transistors      |
| Logic bench failures        | Icarus                    | 0              | 0            | SystemVerilog view             |
| Setup and hold slack        | slow and fast Liberty     | 7.84 / 0.17 ns | at least 0   | standard-cell build            |
| Routing and DRC violations  | routed view               | 0              | 0            | standard-cell build            |
| Pattern read at 0.5 V       | tt, 25 C (stretch)        | 256            | 256          | transistors, array extracted   |
| Bit failure probability     | ss, 0.6 V, 85 C (stretch) | 4.3e-275       | at most 1e-6 | model                          |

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

The same code built in sg13g2 standard cells by the kit's stock OpenROAD flow
is compared with the macro below. The standard cells are characterised at
1.08 V and above only, so the two are not at one supply.

| Figure               | Macro                                      | Standard-cell build                  |
|----------------------|--------------------------------------------|--------------------------------------|
| Area                 | 486.4 um2 (array alone, periphery not drawn) | 943 um2 of cells (103 cells)       |
| Worst a-to-q         | 19.8 ns at ss, 0.7 V, 0 C                  | 2.16 ns at slow Liberty, 1.08 V, 125 C |
| Supply               | 0.7 to 0.9 V, power-gated                  | 1.08 to 1.32 V in its Liberty        |

The drawn array has a cell pitch of 2.165 um by 0.630 um and passes the kit's
KLayout DRC and signoff's layout versus schematic. Its picture is
`doc/plots/array_layout.png`. The block benches were also run once at the
corner crossings (`make crossings`), and `doc/crossings.rst` holds every run,
including three that did not finish and stand in `signoff/pending`. The
datasheet gives the model's agreement stage by stage, and the routed view's
15 global density violations, which chip-level fill meets and which are not
counted.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice, Icarus Verilog, Yosys, OpenROAD with its flow under
`$FLOW_HOME`, KLayout, Magic, netgen and the IHP SG13G2 PDK under
`$PDK_ROOT`.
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

`make model` runs the model bench at one corner (`CORNER=ss`) and prints its
stage table. `make logic` runs the Icarus benches of the SystemVerilog view,
`make flow` builds the view with the stock OpenROAD flow, and
`make flow-slow-path` builds a copy with a long inverter chain on q[0],
which must show negative setup slack. `make datasheet-plots` runs the read,
access and model benches it needs and redraws the datasheet's plots in
`doc/plots`.

Other targets: `make layout` writes the array's GDS into `build/layout`,
`make layout-plot` redraws its picture, `make extract` writes the extracted
netlists into `build/extracted`, `make crossings` runs the block benches at
the corner crossings and rewrites `doc/crossings.rst`, `make tables` rebuilds
the sizing tables in `doc/tables` and their plot, and `make sources`
regenerates `spice/array.sp`, the bench stimulus files and
`rtl/bidrom_code.sv` from their scripts. The array, the layout, the benches
and the logic view all read the ROM code in `rom/code.hex`.

## Layout of the repository

| Folder     | Contents                                                     |
|------------|--------------------------------------------------------------|
| spice/     | one SPICE file a block, and the top level                    |
| layout/    | the gdstk script of the array and its junction check         |
| sweeps/    | the corner-crossing configuration, outside CI                |
| rom/       | the ROM code                                                 |
| benches/   | ngspice decks of the macro and of each block, stimulus files, post script |
| bidrom/    | Python: ROM code, schedules, measurements, sizing tables, model, logic and flow runners |
| rtl/, tb/  | the SystemVerilog view and its Icarus benches                |
| flow/      | the ORFS configuration of the standard-cell build            |
| signoff/   | sign-off configuration, the locked limits copy, pending list |
| tests/     | pytest tests, cases/, fixtures/, faults/                     |
| doc/       | datasheet, design review, design notes, tables and plots     |
