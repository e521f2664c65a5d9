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
             pg ──► decoder (a3 a2 predecoders) and drivers (select release, word-line hold)

  on vdd:    bl[15:0], pg ──► output buffer (q = bl AND pg) ──► q[15:0]
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), the design review table
is [doc/design_review.rst](doc/design_review.rst) and the design failures met so
far are in [doc/design_notes.rst](doc/design_notes.rst).

## Results

The macro is one hard block, 67.6 um by 17.6 um (1190 um2), with its LEF
abstract. Its signal pins sit on the stock flow's routing tracks (a[3:0] on
Metal3 at the left edge, en and q[15:0] on Metal2 at the top edge), and the
abstract blocks Metal1 to Metal3 over the whole macro. While pg is low every
word line is held at vddv. Outputs are valid from the enable-to-valid time
on, and before it a 0 output can pulse high, as q14 does on a wake into
word 1 at fs, 0.7 V, 85 C.
Every block is drawn, each by its own short script, and every
figure of the macro below comes from the flat extraction of the whole top
cell, with the junction areas of each device taken from its own checked leaf
netlist (`make extract`). The figures come from the CI run (`.ci/run` on a
clean clone with an empty HOME), whose `make signoff` runs every
configuration in `signoff/`, each ending SIGNOFF PASS or OPEN on the rows of
`signoff/pending` only. The limits are the specification's.

| Row                         | Corner                    | Figure         | Limit        | Source                         |
|-----------------------------|---------------------------|----------------|--------------|--------------------------------|
| Pattern read, 256 bits      | tt, ss, ff, sf, fs        | 256            | 256          | transistors, whole macro extracted |
| Outputs clamped in sleep    | tt, ss, ff, sf, fs        | 16             | 16           | transistors, whole macro extracted |
| Access time, worst          | ss, 0.7 V, 0 C            | 23.2 ns        | at most 60   | transistors, whole macro extracted |
| Enable to all outputs valid | ss, 0.7 V, 0 C            | 77.4 ns        | at most 500  | transistors, whole macro extracted, wake from the settled sleep |
| Read energy per access      | tt, 0.8 V, 25 C           | 0.205 pJ       | at most 2    | transistors, whole macro extracted |
| Read energy, toggling code  | tt, 0.8 V, 25 C           | 0.288 pJ       | at most 2    | transistors, `make worst-energy` on the first drawing, outside CI |
| Standby current, header off | ff, 0.9 V, 85 C           | 27.6 nA        | at most 100  | transistors, whole macro extracted |
| Column margin, worst of 40  | ss and ff, 0.7 V, 85 C    | 131 (ff)       | at least 30  | transistors, array extracted   |
| Model access error          | tt, ss, ff, sf, fs        | 12.7% (sf)     | at most 25%  | model against transistors, every block extracted |
| Logic bench failures        | Icarus                    | 0              | 0            | SystemVerilog view             |
| Setup and hold slack        | slow and fast Liberty     | 7.84 / 0.17 ns | at least 0   | standard-cell build            |
| Routing and DRC violations  | routed view               | 0              | 0            | standard-cell build            |
| Pattern read at 0.5 V       | tt, 25 C (stretch)        | 256            | 256          | transistors, whole macro extracted |
| Bit failure probability     | ss, 0.6 V, 85 C (stretch) | 4.3e-275 (35.4 sigma) | at most 1e-6 | model                   |
| Read of 256 bits, top cell  | tt, ss, ff (macro.toml)   | 256            | 256          | transistors, whole macro extracted |

The project's own rows guard what the specification's rows would see late.
Their figures come from the same run. The rows of the leaf blocks come from
each block's own bench on its own extraction.

| Row               | What it holds                                         | Corner               | Figure          | Limit          |
|-------------------|-------------------------------------------------------|----------------------|-----------------|----------------|
| read_ss_hot       | pattern read from the settled sleep                   | ss, 0.7 V, 85 C      | 256             | 256            |
| wordline_overlap  | new word line falls before the old one rises          | all five             | 0.658 ns (ff)   | at least 0.1   |
| wordline_stray    | lowest level of an uninvolved word line, over vdd     | all five             | 0.839 (ff)      | at least 0.8   |
| bitline_droop     | steady-high bit line on its worst step, over vdd, 40 samples | sf and fs     | 0.943           | at least 0.71  |
| pg_trip_mismatch  | vddv at which pg rises, over vdd, 40 samples          | sf and fs            | 0.561 to 0.713  | 0.5 to 0.75    |
| wake_zero_level   | largest 0 output from en to valid on the short wake bench into word 4, over vdd | all five | 0.00030 (fs) | at most 0.1 |
| wake_zero_level_mismatch | the same, worst of 40 samples                  | tt and ff            | 0.00016 (tt)    | at most 0.1    |
| wake_zero_level_read | the same over every wake of the read bench         | all five             | 0.00034 (sf)    | at most 0.1    |
| wake_pg_edges     | crossings of vdd/2 by pg on the short wake bench      | all five             | 1               | exactly 1      |
| output_clamp      | outputs of the buffer held low with en low            | ss                   | 16              | 16             |
| header_droop      | vddv below vdd in the worst access (header bench)     | tt, ss, ff           | 9.32 mV (ff)    | at most 50     |
| decoder_select    | address to the new sel_n (decoder bench)              | tt, ss, ff           | 6.00 ns (ss)    | at most 10     |
| wordline_fall     | sel_n to its word line falling (driver bench)         | tt, ss, ff           | 1.55 ns (ss)    | at most 8      |
| wordline_skew     | deselect less select in the drivers (driver bench)    | tt, ss, ff           | 0.657 ns (ff)   | at least 0     |
| pg_trip           | vddv at which pg rises, over vdd (buffer bench)       | tt, ss, ff           | 0.599 to 0.701  | 0.5 to 0.75    |
| buffer_clamp      | outputs held low with en low (buffer bench)           | tt, ss, ff           | 16              | 16             |

The `wordline_stray` figure is taken over the decoder bench's steps. The
address steps 15 to 10 and 7 to 2, which lower a0 and a2 together with a1
high, select a third word for a moment and fail that row, and steady-0
outputs pulse to vdd on them.

The same code built in sg13g2 standard cells by the kit's stock OpenROAD flow
is compared with the macro below. The standard cells are characterised at
1.08 V and above only, so the two are not at one supply. The second drawing
put the header in a strip above the decoder and narrowed the decoder, from
1328 to 1190 um2, but the macro is still 26% larger than the standard-cell
build and above the 1100 um2 that the second drawing aims at
(`signoff/pending`). The decoder, 18.25 um wide for 136 devices, is the part
that must shrink further.

| Figure               | Macro                                      | Standard-cell build                  |
|----------------------|--------------------------------------------|--------------------------------------|
| Area                 | 1190 um2 drawn (array alone 486 um2)       | 943 um2 of cells (103 cells)         |
| Worst a-to-q         | 23.2 ns at ss, 0.7 V, 0 C                 | 2.16 ns at slow Liberty, 1.08 V, 125 C |
| Supply               | 0.7 to 0.9 V, power-gated                  | 1.08 to 1.32 V in its Liberty        |

Each leaf passes the kit's KLayout DRC and signoff's layout versus schematic
in its own configuration (`signoff/header.toml`, `decoder.toml`,
`wl_driver.toml`, `out_buffer.toml`, `array.toml`), and the top cell does
in `signoff/macro.toml`, which also holds its LEF to the layout and reads all
256 bits at tt, ss and ff on its extraction. The picture is
`doc/plots/macro_layout.png`. The block benches and the short wake bench were run at the corner
crossings on the drawn blocks (`make crossings`), and `doc/crossings.rst`
holds those runs, every one of them finished with its rows met. The closest
cases are the largest 0 output on a wake at fs, 0.7 V, 85 C, 0.012 of vdd
against 0.1 on the short wake bench into word 4, and the word-line overlap
at sf, 0.7 V, 0 C, 0.552 ns against 0.1. A wake into word 1 at fs, 0.7 V,
85 C fails the row. The passive corner cannot be set for one row, so it
has no row of its own.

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
(`CORNER=ss` and the other corner names select another corner). It draws
and extracts every block and the top cell first, and prints each word read,
the figures, the run folder they came from and the view of every cell that
the run simulated.

`make check` is the test command. It runs the pytest tests, draws and
extracts every block (`make layout`, `make extract`), then runs `signoff
run` on every configuration in `signoff/` and prints each configuration's
log with its wall time and core-minutes. No more ngspice runs start than
the machine has cores: from four cores up, `signoff/bidrom.toml` takes
three quarters of them while the other configurations run one after
another on the rest, and below four cores every configuration runs alone
on all of them.

`make views` writes the macro's GDS, LEF, extracted netlist, committed
Liberty files and SystemVerilog view into `build/views` with a manifest, and
fails when a committed Liberty file was characterised from another layout or
netlist than the one just built. Its GDS names every sub-cell `bidrom_*`, so
that a chip's own cells cannot clash with them. The second drawing has no
Liberty file yet (datasheet section 9 and `signoff/pending`). `make model` runs the model
bench at one corner (`CORNER=ss`) and prints its stage table. `make logic` runs the Icarus benches of the
SystemVerilog view, `make flow` builds the view with the stock OpenROAD flow,
and `make flow-slow-path` builds a copy with a long inverter chain on q[0],
which must show negative setup slack. `make datasheet-plots` runs the read,
access and model benches it needs and redraws the datasheet's plots in
`doc/plots`.

Runs outside CI: `make crossings` runs the block benches at the corner
crossings and rewrites `doc/crossings.rst`, `make supply-sweep` reads the
macro at supplies from 0.45 to 0.7 V at tt and ss and prints the lowest
supply at which every read figure holds, and `make worst-energy` rebuilds a
copy of the tree from a code in which every output toggles on every step and
reads it at tt. `make code-reads` does the same for a code in which every
output is high in one word only and for a code with no 1 at all.
`make liberty` characterises the extracted macro into Liberty at tt, ss and
ff, `make liberty-check` runs signoff's logic, liberty and arcs checks on
the committed files (`views/liberty.toml`), and `make integration` places,
powers, routes and times the macro in a small wrapper through the stock
OpenROAD flow.

Other targets: `make layout` writes the GDS of every block, the top cell and
its LEF into `build/layout`, `make layout-plot` redraws the layout pictures,
`make extract` writes the extracted netlists into `build/extracted`,
`make tables` rebuilds the sizing tables in `doc/tables` and their plot, and
`make sources` regenerates `spice/array.sp`, the bench stimulus files and
`rtl/bidrom_code.sv` from their scripts. The array, the layout, the benches
and the logic view all read the ROM code in `rom/code.hex`.

## Layout of the repository

| Folder     | Contents                                                     |
|------------|--------------------------------------------------------------|
| spice/     | one SPICE file a block, and the top level                    |
| layout/    | one gdstk script a block, the top cell, its LEF writer and the junction check |
| sweeps/    | the corner-crossing configuration and the worst-energy code, outside CI |
| rom/       | the ROM code                                                 |
| benches/   | ngspice decks of the macro and of each block, stimulus files, post script |
| bidrom/    | Python: ROM code, schedules, measurements, sizing tables, model, logic and flow runners |
| rtl/, tb/  | the SystemVerilog view and its Icarus benches                |
| flow/      | the ORFS configuration of the standard-cell build            |
| signoff/   | sign-off configurations, the locked limits copies, pending list |
| tests/     | pytest tests, cases/, fixtures/, faults/                     |
| doc/       | datasheet, design review, design notes, tables and plots     |
