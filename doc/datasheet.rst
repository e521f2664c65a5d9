.. ----------------------------------------------------------------------------
.. datasheet.rst  Bidrom 16 x 16 power-gated static NAND ROM
.. ----------------------------------------------------------------------------

=================================================
Bidrom 16 x 16 power-gated static NAND mask ROM
=================================================

1. Description
==============

Bidrom is a 256-bit mask ROM organised as 16 words of 16 bits for IHP SG13G2.
It reads from one supply of 0.7 to 0.9 V at 0 to 85 C with no trim. Each bit
line is a static 16-input CMOS NAND gate. A present cell is an sg13_lv NMOS in
the column's series stack and a PMOS pull-up from the virtual supply vddv to
the bit line, both gated by the word line. A shorted cell keeps its NMOS and
PMOS with drain and source on one net, so every word line carries the same
gate load. The selected word line falls and the other fifteen stay high, so
each bit line settles to the NAND of its present cells with no clock,
precharge or keeper.

The decoder, the word-line drivers and the array sit behind an sg13_lv PMOS
header on vddv. The header gate driver, the power-good detector and the
output buffer sit on the unswitched vdd. Every PMOS on vddv has its n-well on
vdd. While the power-good signal pg is low, every row select and every word
line is held at vddv. The ROM code is ``rom/code.hex``. Bit c of word w is 1
when the cell at row w of column c is present. Column 15 is present in every
row, column 14 is shorted in row 1 only, and the other bits are random from
the seed named in the file.

The macro contains no feedback amplifier and no self-biased block, so no
stability or start-up row applies. Its only start-up is the header's
wake-up, which the enable-to-valid row covers. With en high while vdd
ramps, 0 outputs can pulse high after vdd settles, before enable to valid.
Holding en low until vdd is up avoids this.

2. Pins
=======

The macro has the pins below. Inputs are driven from the vdd domain.

=========  =========  ======  ==========================================
Pin        Direction  Domain  Function
=========  =========  ======  ==========================================
vdd        supply             0.7 to 0.9 V, unswitched
vss        ground             substrate and sources
en         input      vdd     1 reads, 0 turns the header off
a[3:0]     input      vdd     word address
q[15:0]    output     vdd     data, 0 while en is 0
=========  =========  ======  ==========================================

The subcircuit is ``bidrom en a0 a1 a2 a3 q0 ... q15 vdd vss`` in
``spice/bidrom.sp``. Benches probe the internal nets vddv and pg as
``xdut.vddv`` and ``xdut.pg``.

3. Operation
============

3.1 Read
--------

A read is static. After an address change the decoder and drivers lower the
new word line before the old one rises, so the word lines are never all high
at once and a steady-high column does not dip. Each output is q = bl AND pg,
made by a NAND2 and an inverter on vdd. The address may change at any time,
and the outputs are defined only from the access time after it. A step that
lowers a0 and a2 together with a1 high (15 to 10, 7 to 2) selects a third
word for a moment, and steady-0 outputs pulse to vdd.

The slowest access is the step from word 0 to word 1 after a long stay at
word 0. Column 14 is present in row 0 and shorted in row 1, so the old word
line rising turns on the foot of a stack whose fourteen inner nodes were
charged to vdd through the read of word 0, and that charge leaves through
the stack before the bit line can fall.

3.2 Sleep and wake-up
---------------------

With en low the header gate driver holds the header gate at vdd and vddv
decays to the level at which the header leakage equals that of the blocks
behind it. pg is low, so the a3 a2 predecoders deselect every row, a PMOS on
pg pulls every row select up to vddv and a 1.2 um PMOS on pg holds every word
line at vddv. When en rises the header charges vddv through a gate that
falls slowly, and the word lines follow vddv up. pg rises once vddv passes
its trip point (0.561 to 0.713 of vdd over 40 mismatch samples at sf and fs)
and about 2 ns later at tt, after the word lines have caught up. The
selected line then falls and the outputs whose bit is 1 rise. At fs, 0.7 V,
85 C the held lines lag vddv, so on a wake into word 1 column 14's pull-ups
lift bl14, and q14 pulses high after pg rises before it settles at 0. The
outputs are defined only from the enable-to-valid time on.

The read bench starts from the settled sleep, so its first wake is the
slowest. The table below gives the vddv level that each wake of the read
started from and the time from en to every output valid, from the read
runs of ``signoff run signoff/bidrom.toml`` on this tree (whole macro
extracted). The later wakes follow sleeps of 0.8 us, from which vddv has
not yet decayed.

===========================  ==================  ==================  ===============
Corner                       First wake, vddv    Later wakes, vddv   Enable to valid
===========================  ==================  ==================  ===============
tt, 0.8 V, 25 C              0.086 V (0.11 vdd)  0.52 to 0.66 V      34.2 ns
ss, 0.7 V, 0 C               0.305 V (0.44 vdd)  0.46 to 0.55 V      77.4 ns
ff, 0.9 V, 85 C              0.086 V (0.10 vdd)  0.53 to 0.63 V      23.4 ns
sf, 0.7 V, 85 C              0.187 V (0.27 vdd)  0.43 to 0.52 V      51.8 ns
fs, 0.7 V, 0 C               0.064 V (0.09 vdd)  0.46 to 0.57 V      43.8 ns
ss, 0.7 V, 85 C              0.470 V (0.67 vdd)  0.45 to 0.56 V      58.4 ns
tt, 0.5 V, 25 C (stretch)    0.053 V (0.11 vdd)  0.32 to 0.39 V      172 ns
===========================  ==================  ==================  ===============

The largest level of an output whose bit is 0, from en rising to enable to
valid, is given in the table below against the project's limit of 0.1 of
vdd. The short wake bench (``benches/wake.sp``) wakes from the settled
sleep into word 4, the word with the most 0 bits, with the address changed
from its complement on the en edge, and the read bench wakes into words 0,
9 and 15. The figures come from the same run and hold for those words. A
wake into word 1 at fs, 0.7 V, 85 C exceeds the limit on q14. The first
drawing gave 1.00 of vdd at tt and 0.98 at ff on the short bench
(design note 33).

=================================  ====================  ==========  ======================
Bench                              Corners               Worst       Where
=================================  ====================  ==========  ======================
Short wake bench                   tt ss ff sf fs        0.00030     fs
Short wake bench, 40 samples each  tt and ff             0.00016     tt, sample 14
Every wake of the read bench       tt ss ff sf fs        0.00034     sf
=================================  ====================  ==========  ======================

pg crosses vdd/2 once on the short bench at every corner. The slower ramp
and the later pg made enable to valid about twice as long as in the first
drawing (35.1 ns at ss), still far inside the limit of 500 ns.

3.3 Output clamp
----------------

With en low the power-good NAND2 has its en NMOS off, so pg is low, every
output NAND2 has its pg NMOS off and its pg PMOS on, and q is held at 0
whatever level vddv and the bit lines float to. No path from vdd to vss
remains. The outputs stay low while en rises until vddv passes the pg trip.

4. Electrical characteristics
=============================

The figures below come from the run of ``make signoff`` on this tree that
CI makes, every configuration ending SIGNOFF PASS. Every macro bench
simulates the flat extraction of the whole drawn macro, and every block
bench the extraction of its own leaf (section 8.3). Every macro bench drives
en and a[3:0] from sg13g2_buf_1 cells and loads every q with an
sg13g2_inv_1 and 10 fF of cparasitic wire. Minimum, typical and maximum are
taken over the corners named in the conditions column, typical being tt
where it is run. The limits are the specification's.

=================================  ====================  =========  =========  =========  ============
Parameter                          Conditions            Min        Typ        Max        Limit
=================================  ====================  =========  =========  =========  ============
Bits read correctly                tt ss ff sf fs        256        256        256        256
Bits read correctly                ss, 0.7 V, 85 C       256                              256
Outputs clamped in sleep           tt ss ff sf fs        16         16         16         16
Access time, worst of 46 edges     ss, 0.7 V, 0 C                              23.2 ns    60 ns max
Access time, word 0 to word 1      tt ss ff sf fs        4.33 ns    8.03 ns    22.9 ns
Glitches on steady outputs         ss, 0.7 V, 0 C,                             0
                                   46 edges of the
                                   access bench, 15 to
                                   10 and 7 to 2 glitch
Enable to all outputs valid        tt ss ff sf fs        23.4 ns    34.2 ns    77.4 ns    500 ns max
Largest 0 output on a wake         tt ss ff sf fs, into                        0.00030    project row
                                   word 4, word 1 fails
                                   at fs, 0.7 V, 85 C
Read energy per access             tt ss ff sf fs        0.152 pJ   0.205 pJ   0.568 pJ   2 pJ max
Clamp delay after en falls         tt ss ff sf fs        1.20 ns    2.61 ns    10.7 ns
Standby current, en low            ff, 0.9 V, 85 C                             27.6 nA    100 nA max
Column margin, worst of 40         ss and ff, 0.7 V,     131 (ff)              5545 (ss)  30 min
                                   85 C
pg trip over vdd, worst of 40      sf and fs             0.561                 0.713      project row
Bit line droop over vdd, 40        sf and fs             0.943                            project row
Word-line overlap                  tt ss ff sf fs        0.658 ns                         project row
Model access error                 tt ss ff sf fs        5.7%       8.2%       12.7%      25% max
=================================  ====================  =========  =========  =========  ============

The limits apply at the corner that the specification names: access time and
enable to valid at ss, energy at tt, standby current at ff. The access time
of the word 0 to word 1 step comes from the transistor run inside the model
bench. The project's own rows (pg trip, droop, overlap and the others in
``signoff/bidrom.toml``) hold 0.5 to 0.75, at least 0.71, at least 0.1 ns
and at most 0.1 of vdd.

The energy above is that of the stored code. A code in which every output
toggles on every step (words alternating 5A5A and A5A5,
``sweeps/code_toggling.hex``) drew 0.288 pJ in its worst access at tt,
0.8 V, 25 C on the first drawing, against 0.189 pJ for the stored code
there, from ``make worst-energy``, which rebuilds, draws and extracts a
copy of the tree from that code and reads it. It was not run again on the
second drawing.

At 0.5 V, typical, 25 C (stretch) the pattern reads correctly (256 bits),
the enable-to-valid time is 172 ns and the clamp takes 38.7 ns. That is past
the 20 ns after en falls from which the clamp figure judges an output, so
the read bench counts no output as clamped there.

The supply sweep below was run on the first drawing and not again on the
second. The lowest supply at which every figure of the read bench holds (256 bits,
16 outputs clamped, enable to valid within 500 ns and at most 2 pJ), each
supply above it holding too, is given in the table below, from ``make
supply-sweep`` on the whole macro's extraction with the read starting from
the settled sleep. Below it the bits still read correctly down to 0.45 V,
and it is the clamp that is lost first. At ss, 0.45 and 0.5 V, 0 C the
outputs are still rising at the en falls, so the clamp is named as not
measured. The run at ss, 0.6 V, 0 C stopped with "timestep too small" even
at the 2 ns step, so ss, 0 C is given from 0.65 V, the lowest supply above
which every run finished and held. The rows at 85 C and at ss, 25 C come
from the earlier read bench, which rose from 0 V, and were not run again.

=====================  =====================
Conditions             Lowest supply
=====================  =====================
tt, 25 C               0.55 V
tt, 85 C               0.5 V (earlier bench)
ss, 0 C                0.65 V
ss, 25 C               0.7 V (earlier bench)
ss, 85 C               0.65 V (earlier bench)
=====================  =====================

The read at ss is shown in ``doc/plots/read_ss.png`` and the slowest access
in ``doc/plots/access_ss.png``, both from ``make datasheet-plots`` on the
first drawing's extraction, and not drawn again on the second.

5. Model
========

The model's figures and plots in this section come from the first drawing
and were not run again on the second. Section 4 gives the model's access
error on the second drawing, from the CI run.

5.1 Read errors
---------------

The model (``bidrom/model.py``) treats the log of a subthreshold current as
Gaussian in threshold voltage, with a spread of sigma_Vth / (n U_T).
sigma_Vth follows Pelgrom's law from the kit's mismatch coefficients, read
from the kit's mismatch library at run time (3.9 mV um for sg13_lv_nmos and
2.2 mV um for sg13_lv_pmos), which gives 9.32 mV for the 0.7 um by 0.25 um
stack NMOS and 7.88 mV for the 0.6 um by 0.13 um pull-up. The model refuses a
coefficient of zero. The slope factor n and the DIBL coefficient come from
ngspice runs of the two array devices at the same corner.

A bit fails in one of two ways. A 0 fails when the summed off-current of
column 14's fifteen pull-ups beats the on-current of its fifteen-present
stack at the level where the output NAND2 turns. A 1 fails when the one off
NMOS of a stack leaks more at that level than the one selected pull-up
delivers. The trip level is taken from a DC run of the output buffer at the
same corner, never from a constant. The summed leakage and the stack's
series devices are sums of lognormals, which the model reduces to one
lognormal each (Fenton and Wilkinson).

The table below gives the model's figures from the same run. Below 1e-308 the
probability itself prints as 0, and its log10 is the figure to read. The
sigma column gives the same figure as the distance to failure in standard
deviations of ln I, the z at which a normal tail holds that probability
(``bit_fail_sigma``, ``signoff sim signoff/bidrom.toml model`` at each
corner on this tree). A failure of one bit in a million would sit at
4.75 sigma.

==========================  =========  ==========  =======  ==================  ===================
Corner                      Trip (V)   log10 fail  Sigma    Margin, transistors Margin, model
==========================  =========  ==========  =======  ==================  ===================
tt, 0.8 V, 25 C             0.390      -334        39.1     13 850              16 660
ss, 0.7 V, 0 C              0.337      -370        41.2     201 600             549 000
ff, 0.9 V, 85 C             0.441      -268        35.0     254                 260
sf, 0.7 V, 85 C             0.391      -332        39.0     230                 230
fs, 0.7 V, 0 C              0.293      -264        34.7     51 000              214 500
ss, 0.6 V, 85 C (stretch)   0.288      -274        35.4     2 795               2 827
==========================  =========  ==========  =======  ==================  ===================

The margin is the stack's on-current over the summed pull-up leakage, both at
full drain voltage. The model's leakage is fifteen times one pull-up's
off-current, and the transistors' is column 14 of the extracted array, which
also carries its junction leakage. They agree within 3% where leakage is
large (ff, sf and 85 C) and differ by up to 4.2 times in the cold corners,
where junction leakage dominates a tiny subthreshold current. The predicted
bit failure at ss, 0.6 V, 85 C is 4.3e-275 against the stretch limit of
1e-6. In every corner the 1 held against the stack's leakage is the
dominant case. ``doc/plots/current_margin.png`` and
``doc/plots/bit_failure.png`` show both against supply at ss and ff, 85 C.

5.2 Access time
---------------

The access part sums the stages of the word 0 to word 1 step, each as its
node's charge to vdd/2 over the effective current (I_H + I_L) / 2 of the
devices that drive it. I_H is the current at full gate drive with the
output at vdd/2, and I_L at half gate drive with the output at the far rail.
Each node's capacitance is taken on the whole macro with the array
extracted, by a source at the node's settled level and the imaginary part of
its current at 1 MHz, before and after the step, so it holds the gate,
junction and wiring charge that Magic's capacitor cards leave out. The
falling column's stack nodes start at vdd and are weighted by their depth in
the stack, because a node k devices above vss is emptied through k of the
N devices. The transistor run of the same step is part of the model bench.

The table below compares the falling output (q14, through the old word line,
the discharge of column 14 and the output buffer) stage by stage, in ns,
model first.

======  ==============  ==============  ==============  ==============  ===============  ======
Corner  Decoder         Word line       Bit line        Output          Total            Error
======  ==============  ==============  ==============  ==============  ===============  ======
tt      1.20 / 1.30     1.70 / 1.29     3.41 / 2.84     0.59 / 1.16     6.91 / 6.59      +5%
ss      3.53 / 3.98     5.53 / 3.73     10.38 / 7.59    2.49 / 4.43     21.93 / 19.74    +11%
ff      0.61 / 0.69     0.82 / 0.74     1.70 / 1.67     0.27 / 0.48     3.40 / 3.58      -5%
sf      1.78 / 1.85     1.88 / 1.61     6.08 / 4.49     1.11 / 1.55     10.85 / 9.49     +14%
fs      2.07 / 2.35     3.99 / 2.54     4.65 / 4.08     0.86 / 2.29     11.57 / 11.26    +3%
======  ==============  ==============  ==============  ==============  ===============  ======

The model overstates the word-line and bit-line stages at every corner, and
understates the output stage, whose transistor time starts when the bit line passes vdd/2
although the output NAND2 turns only at 0.29 to 0.44 V. The errors partly
cancel. The rising output (q8, through the new word line and one pull-up)
agrees within 6% in total at every corner. The figure that the row
``model_access_agreement`` judges is the worst of three comparisons (falling
output, rising output, and the model's slowest against the transistors'
slowest of all sixteen outputs): 6.1% at tt, 11.2% at ss, 5.6% at ff, 15.4%
at sf and 3.3% at fs, against 25%. At ss, 0.6 V, 85 C it is 10.3%.

``doc/plots/access_supply.png`` shows the step at ss, 0 C from 0.5 to 0.9 V
on the transistors and the model, from ``make datasheet-plots`` on the
drawn macro: 293 and 308 ns at 0.5 V, 52.9 and 55.1 ns at 0.6 V, 20.2 and
21.5 ns at 0.7 V, 10.9 and 11.7 ns at 0.8 V, 6.98 and 7.41 ns at 0.9 V.

6. Logic view and standard-cell build
=====================================

``rtl/bidrom.sv`` gives q = en ? word[a] : 0, with the code in
``rtl/bidrom_code.sv``, which ``python3 -m bidrom.rtl_code`` writes from
``rom/code.hex``. The self-checking testbench ``tb/bidrom_tb.sv`` reads the
code file on its own, reads every word in both directions, checks that q is
exactly 0 while en is low and the address moves, and checks the word after
each wake-up (124 checks). The reset test ``tb/reset_tb.sv`` holds en low
from time 0 with an unknown address and fails on any unknown or nonzero
output (8 checks). Both run in Icarus under ``python3 -m bidrom.logic``, with
no failure.

The kit's stock OpenROAD flow builds the view (``python3 -m bidrom.flow``,
configuration in ``flow/``) against the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty with a 5% derate. Its ports are timed on a 20 ns
virtual clock whose input and output delays leave 10 ns from a or en to q,
with a minimum output delay of -0.2 ns for hold. The table gives the figures
of the same sign-off run.

=====================================  ==========
Figure                                 Value
=====================================  ==========
Setup slack (slow / fast)              7.84 / 9.12 ns
Hold slack (slow / fast)               0.70 / 0.17 ns
a-to-q budget                          10 ns
Worst a-to-q, slow Liberty             2.16 ns
Routing, antenna and local DRC         0
Cell area                              943 um2 (103 cells)
=====================================  ==========

The platform's minimal KLayout deck also reports 15 global density and
coverage violations, which chip-level fill meets. They are printed as
``chip_density_violations`` and are not counted in the routing row. A copy
with 480 inverters on q[0] (``make flow-slow-path``) gave -9.21 ns of setup
slack, so the constraint catches a path that misses its budget.

7. Blocks
=========

Each block is one SPICE file under ``spice/``. The sizes and the runs that
justify them stand beside the devices.

============  ==============  =====================================================
Block         File            Structure and main sizes
============  ==============  =====================================================
header        header.sp       40 um by 0.3 um of PMOS switch (20 drawn fingers),
                              gate pulled down by three 0.15 um by 2.0 um NMOS in
                              series, so that vddv ramps slowly on a wake
decoder       decoder.sp      input inverters, two 2-to-4 predecoders with
                              break-before-make lines, the a3 a2 pair gated by pg,
                              16 NAND2 with fast select and slow deselect edges
wl_driver     wl_driver.sp    16 chains of two inverters, second stage 0.75 um NMOS
                              and a 0.3 um by 0.22 um PMOS for the slow deselect,
                              a 0.3 um PMOS on pg that pulls each row select up
                              and a 1.2 um PMOS on pg that holds each word line
array         array.sp        stack NMOS 0.7 um by 0.25 um, pull-up PMOS 0.6 um by
                              0.13 um, written by ``bidrom/arraygen.py``
out_buffer    out_buffer.sp   power-good NAND2 skewed by a 2.5 um vddv PMOS against
                              two stacked NMOS, a slow 0.15 um by 0.35 um pg
                              pull-up, minimum-size output slices
============  ==============  =====================================================

The sizing tables in ``doc/tables`` are made by ``make tables`` and plotted
in ``doc/plots/sizing_tables.png``. Those tables date from the first cut and
were not run again on the current tree.

8. Layout
=========

8.1 Hard macro
--------------

The macro is one top cell, ``bidrom``, 67.590 um by 17.610 um (1190.3 um2),
drawn by ``layout/draw_bidrom.py`` from the five leaf cells below. The
decoder and the word-line drivers are left of the array at its 0.63 um row
pitch, the output buffer is above it at its column pitch, and the header is
a strip above the decoder and the drivers, left of the output buffer. The
leaves sit 1 um apart in the array's frame, the decoder 0.5 um from the
drivers. Word lines, row selects, bit lines and the band's supply rails
cross the gaps as straight boxes on their own layers. Four Metal3 drops
carry vddv from the header's bottom rail to the band's vddv rail, Metal2
bridges carry en and vddv from the header to the output buffer, and a
Metal2 track in the gap above the band carries pg from the output buffer to
the decoder and the drivers. The picture is ``doc/plots/macro_layout.png``.

The outline is above the 1100 um2 that the second drawing aims at, and above
the standard-cell build's 943 um2 (``macro_area`` and its stretch row in
``signoff/macro.toml``). The first drawing was 1328.2 um2.

The leaf cells are listed in the table below, each with its drawing script
and its own configuration, which judges DRC, LVS and one row on the block's
own bench.

============  ==========================  ==================  =========  =======================================
Leaf          Script                      Size (um)           Area um2   Row of its configuration
============  ==========================  ==================  =========  =======================================
header        layout/draw_header.py       18.000 x 3.270      58.9       header_droop, vddv within 50 mV
decoder       layout/draw_decoder.py      18.250 x 13.340     243.5      decoder_select, at most 10 ns
wl_driver     layout/draw_wl_driver.py    11.380 x 13.340     151.8      wordline_fall, wordline_skew
array         layout/draw_array.py        36.460 x 13.340     486.4      stack_margin (locked)
out_buffer    layout/draw_out_buffer.py   40.620 x 3.270      132.8      pg_trip, buffer_clamp
============  ==========================  ==================  =========  =======================================

The header switch is one p-active strip of 20 fingers of 2.0 um by 0.3 um
beside its gate driver, whose three long NMOS stand as vertical strips. The
decoder's row selects are interleaved over four columns, 2.52 um tall each,
and pg reaches its gated predecoders on Metal3. The drivers put every gate
of a row on one horizontal poly line at the row pitch, with even and odd
rows in alternate columns, and hold their release and hold PMOS in a column
at each edge, gated by vertical poly lines on pg. The output slices mirror in pairs
as the array's columns do, and the pg gate is one poly line through all 16
slices, contacted at the detector. Its resistance is not extracted, because
every configuration extracts capacitance only.

8.2 Pins and abstract
---------------------

The LEF abstract is written from the top cell by ``layout/write_lef.py``.
Every signal pin sits on a routing track of the kit's ORFS platform, on the
layer that runs along its edge's normal: the address pins are Metal3 at
the left edge on the 0.48 um horizontal tracks, and en and the outputs are
0.26 um Metal2 squares on the top edge on the 0.42 um vertical tracks. vdd and vss are vertical Metal4 stripes over the whole height,
joined by via stacks to every horizontal supply rail of their net, as on
the kit's own SRAM macros. The pins are listed in the table below.

=========  =======  ===========  ==============================================
Pin        Layer    Edge         Position (um, from the lower left corner)
=========  =======  ===========  ==============================================
a0 .. a3   Metal3   left         y 11.00, 11.98, 8.72, 10.10 (a0 a1 a2 a3)
q0 .. q15  Metal2   top          x 32.76 to 65.10, each on a 0.42 um track
en         Metal2   top          x 22.26
vdd        Metal4   stripes      3 stripes, 1.2 um wide
vss        Metal4   stripes      3 stripes, 1.2 um wide
=========  =======  ===========  ==============================================

Metal1, Metal2 and Metal3 are blocked over the whole macro, cut back by one
track pitch around each pin on that layer, with the drawn metal inside a
cut-back still blocked shape by shape. A chip therefore routes across the
macro on Metal4 between the straps and above, and no chip wire runs over the
bit lines, whose steady-high level is held by one pull-up. The tracks line
up only with the macro placed unflipped (R0), because the outline is not a
whole number of pitches.

Each input carries its gate area for the chip's antenna check, and each
output its drain area. Both are summed by the LEF writer from the schematic
netlists, with the kit's default drain of w x 0.34 um where a device gives
none, which is smaller than the drawn drain (0.2145 um2 on q0).

=========  ====================  =========  ========================================
Pin        LEF figure            um2        Devices
=========  ====================  =========  ========================================
a0 .. a3   ANTENNAGATEAREA       0.1040     input inverter, 0.30/0.13 and 0.50/0.13
en         ANTENNAGATEAREA       1.0040     header gate driver (three 0.15/2.0 NMOS)
                                            and power-good NAND2
q0 .. q15  ANTENNADIFFAREA       0.1530     output inverter
=========  ====================  =========  ========================================

signoff's lef check holds the abstract to the layout (``signoff run
signoff/macro.toml``). ``make views`` copies the GDS, the LEF and the
extracted netlist of the top cell into ``build/views``.

8.3 Extraction
--------------

Every macro bench simulates the flat extraction of the top cell, and every
block bench the extraction of its own leaf. Magic writes most of the array's
shared diffusions with an area of 0 on all but one device, and the kit's
devices then take isolated-device junctions. ``make extract`` therefore
checks every leaf's netlist per node against the drawn device diffusion
(``layout/junctions.py``) and writes a copy of the top cell's netlist in
which every device carries the source and drain areas of its own leaf's
checked netlist, and it is the one that signoff simulates.

9. Views
========

A chip team uses the macro through the views in the table below. Each is
built from source by a make target, and ``make views`` copies them into
``build/views`` with a manifest that lists each file, its corner, its
checksum and what made it.

=============  ====================================  ==============================================
View           Made by                               Judged by
=============  ====================================  ==============================================
GDS            ``make layout`` (layout scripts),     DRC and LVS in ``signoff/macro.toml``, in CI;
               sub-cells renamed ``bidrom_*`` by     the copy must flatten to the same polygons
               ``make views``                        and labels
LEF abstract   ``make layout`` (write_lef.py)        lef check in ``signoff/macro.toml``, in CI,
                                                     and ``make integration``
Liberty        ``make liberty`` (bidrom/liberty.py   ``make liberty-check`` (views/liberty.toml),
               through ``signoff sim``), committed   outside CI, and the checksum gate of
               under ``views/``; none yet for the    ``make views`` in CI
               second drawing
SystemVerilog  ``rtl/bidrom.sv`` and the generated   Icarus benches in CI, and the Liberty
               ``rtl/bidrom_code.sv``                configuration's logic check
SPICE          ``make extract``, the top cell's      every bench
               flat extraction
=============  ====================================  ==============================================

The GDS of ``build/views`` names its sub-cells ``bidrom_array``,
``bidrom_header``, ``bidrom_decoder``, ``bidrom_wl_driver`` and
``bidrom_out_buffer``, so that a chip's own cells of the plain names cannot
replace them in a GDS merge; ``make views`` fails unless the renamed copy
flattens to the drawn polygons and labels.

The Liberty files name in their header the run that made them and the
checksum of the layout and extracted netlist they were characterised from.
``make views`` fails when the layout and extraction it has just built no
longer match, so a stale Liberty cannot land. The layout's checksum is taken
over the top cell's sorted polygons and labels, because gdstk stamps every
GDS file with the time it was written.

The characteriser finds each arc's slowest side state by its own runs,
starting every transient from the settled operating point of the old
address with en high, and writes that state into the arc's ``when``. Where
an output is not unate in an address bit, because q can rise when the bit
rises in one word pair and when it falls in another, the pair gets a
positive-unate and a negative-unate group, each with its own slowest side
state, so that every input edge that can move an output has an arc. The
wake arcs of en start from the settled sleep and run in a longer window
(80 ns at tt, 200 ns at ss, 60 ns at ff), because the header's gate now
falls slowly, and the clamp arcs start from en high. The index grid runs
from 0.05 to 2.5 ns of input slew (20 to 80%) and from 2.5 to 50 fF of
load. Each output's function is the sum of the code's minterms ANDed with
en.

No Liberty file is committed for the second drawing. The three files of the
first drawing (``make liberty`` at tt, ss and ff, 852 core-minutes, checked
by ``make liberty-check`` with SIGNOFF PASS on commit b5f9364) no longer
match its layout and were taken out of ``views/``, and ``make liberty`` and
``make liberty-check`` have not run on this layout (``signoff/pending``).
``make views`` therefore ships the GDS, LEF, SPICE and SystemVerilog views
only.

10. Integration in the stock flow
=================================

``make integration`` places the macro in a small wrapper design of the
project's own (``flow/integration``: registers on en and a[3:0], the macro
at R0, registers on q[15:0], a 40 ns clock) and runs the kit's stock ORFS
flow on it. The macro is read from its LEF, GDS and Liberty, the power grid
drops from Metal5 stripes onto the macro's Metal4 straps, and the design is
routed and checked. The standard cells' Liberty is at 1.08 V and above and
the macro's at 0.7 to 0.9 V, so the run shows that the views place, connect
and time in the flow, and it is not a timing sign-off at one supply.

The last run was made on the first drawing's views, with the project's own
three Liberty files and the delivered LEF and GDS of ``build/views``
(``make integration`` on commit b5f9364, 141 s of wall time and 119 s of
core time). It needs the slow and fast Liberty files, so it has not run on
the second drawing, whose en pin moved from the bottom edge to the top. Its
results are in the table below.

====================================  ==========================================
Check                                 Result
====================================  ==========================================
Routing DRC after detailed route      0
KLayout DRC of the merged GDS         0 (14 chip-density items, not judged)
Antenna violations                    0 after route, 0 from check_antennas
Macro pins reached                    21 of 21: a0 to a3 on Metal3, en and q on
                                      Metal2
vdd and vss straps                    3 of 3 and 4 of 4, each with its own vias
Setup slack, slow corners             4.65 ns (through en, ss Liberty), 19.5 ns
                                      (through a)
Setup slack, fast corners             5.21 ns (through en)
Hold slack, slow and fast corners     4.30 ns and 0.43 ns (through en)
====================================  ==========================================

The worst setup path runs from the en register through the wake arc of the
ss file (33 ns and more) into an output register within the 40 ns clock,
and the worst hold path through the clamp arc of the ff file. Both are
timed with the slowest side state of each arc, so the fast-corner hold
figure is not a bound on the fastest change (section 9 gives that from the
access bench). An earlier run with a stand-in Liberty of the flow run's own
gave the same routing, DRC, antenna and pin results.

The router reaches each address pin at the macro's edge, abutting it.

11. What was not run
====================

The following were not run or are not met:

* The macro is 1190.3 um2, above the 1100 um2 that the second drawing aims
  at and 26% larger than the 943 um2 of the standard-cell build. The
  decoder would have to come down to about 13.5 um, near the output
  buffer's 1.3 um2 a device, with its select and logic columns redrawn.
* The Liberty view is not characterised on the second drawing, so its
  check and the stock-flow integration run have not been made on it
  (sections 9 and 10).
* The crossing runs of ``doc/crossings.rst`` (``make crossings``, outside
  CI) are single runs with no mismatch samples, and no row can set the
  passive corner.
* The kit's KLayout deck reports no M1.e or Mn.e space between two lines
  that are both wide, and CI makes no other check of those rules (design
  note 37). On this drawing they were measured once outside CI, by a
  KLayout space check over the rules' projection on every cell, which
  found none.
* Wire resistance is not extracted anywhere (every cell has parasitics
  "c"), so the pg line and the straps are simulated without resistance.
* The model bench simulates each block's own extraction joined by the
  top-level schematic, not the top cell's flat extraction, so the few top
  wires between the blocks are missing from its node charges.
* The model's stage table of section 5, its plots and the sizing tables
  date from earlier drawings and were not run again on the second.
* The 64-word mode is not built.
* The flow's own ``make lvs`` was not run, because it fails as installed.
  The standard-cell layout is judged by its routing and DRC counts only.
* The column 0 edge has no dummy neighbour column.
* ngspice's devices are silent in transient and no noise figure applies to a
  static ROM, so no noise was simulated.
