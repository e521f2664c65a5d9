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
the bit line, both gated by the word line. A shorted cell keeps its NMOS with
drain and source joined, so every word line carries the same gate load, and
has no pull-up. The selected word line falls and the other fifteen stay high,
so each bit line settles to the NAND of its present cells with no clock,
precharge or keeper.

The decoder, the word-line drivers and the array sit behind an sg13_lv PMOS
header on vddv. The header gate driver, the power-good detector and the
output buffer sit on the unswitched vdd. Every PMOS on vddv has its n-well on
vdd. The ROM code is ``rom/code.hex``. Bit c of word w is 1 when the cell at
row w of column c is present. Column 15 is present in every row, column 14 is
shorted in row 1 only, and the other bits are random from the seed named in
the file.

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
made by a NAND2 and an inverter on vdd. The address may change at any time
and the outputs follow after the access time.

3.2 Sleep and wake-up
---------------------

With en low the header gate driver holds the header gate at vdd and vddv
decays to the level at which the header leakage equals that of the blocks
behind it. The power-good NAND2 of en and vddv then has its en NMOS off, so
pg is low, every output NAND2 has its pg NMOS off and its pg PMOS on, and q
is held at 0 whatever level vddv and the bit lines float to. When en rises the
header charges vddv, pg rises once vddv passes its trip point (0.54 to 0.69
of vdd over the five corners), and the outputs follow the addressed word.

4. Characteristics
==================

The figures below come from the sign-off run ``signoff run
signoff/bidrom.toml``, with the drawn array simulated from its extracted
netlist and the other blocks as schematics with estimated route loads. Each bench drives en and
a[3:0] from sg13g2_buf_1 cells and loads every q with an sg13g2_inv_1 and
10 fF of cparasitic wire. The limits are the specification's.

4.1 Rows of the specification
-----------------------------

The table below gives each locked row at the corners where it is judged.

==============================  ==================  ==========  ============
Row                             Corner              Figure      Limit
==============================  ==================  ==========  ============
Bits read correctly             tt, ss, ff, sf, fs  256         256
Outputs clamped in sleep        tt, ss, ff, sf, fs  16          16
Access time, worst              ss, 0.7 V, 0 C      19.8 ns     60 ns max
Enable to outputs valid         ss, 0.7 V, 0 C      40.0 ns     500 ns max
Read energy per access          tt, 0.8 V, 25 C     0.186 pJ    2 pJ max
Standby current, en low         ff, 0.9 V, 85 C     24.0 nA     100 nA max
Column margin, worst of 40      ff, 0.7 V, 85 C     131         30 min
Column margin, worst of 40      ss, 0.7 V, 85 C     39 500      30 min
Pattern read at 0.5 V           tt, 25 C            256         stretch
==============================  ==================  ==========  ============

The ss column margin line and the per-corner table below still hold the
figures of the schematic run before the array was drawn. The access bench at
ss, run on the extracted array, counted no glitch on a steady output in its
46 timed address edges.

4.2 Read bench at every corner
------------------------------

The read bench also prints the figures below at every corner. The clamp
delay is the time from en falling through half the supply to the last
output falling below a tenth of it.

======  =====  ============  ===============  ===============
Corner  Bits   Energy (pJ)   Enable (ns)      Clamp (ns)
======  =====  ============  ===============  ===============
tt      256    0.240         12.1             1.9
ss      256    0.179         46.3             8.0
ff      256    0.635         6.3              0.9
sf      256    0.220         21.9             3.1
fs      256    0.179         18.8             3.2
======  =====  ============  ===============  ===============

At 0.5 V, typical, 25 C the pattern reads correctly, the enable-to-valid time
is 151 ns and the clamp takes 24.4 ns, which is past the 20 ns that the clamp
figure allows. The clamp is not specified at that supply.

5. Blocks
=========

Each block is one SPICE file under ``spice/``. The sizes and the runs that
justify them stand beside the devices.

============  ==============  =====================================================
Block         File            Structure and main sizes
============  ==============  =====================================================
header        header.sp       four 10 um by 0.3 um PMOS switches, gate pulled down
                              by three minimum NMOS in series to keep the inrush
                              below 1 mA
decoder       decoder.sp      input inverters, two 2-to-4 predecoders, 16 NAND2
                              with fast select and slow deselect edges
wl_driver     wl_driver.sp    16 chains of two inverters, second stage 3.5 um NMOS
                              and 2.5 um PMOS
array         array.sp        stack NMOS 0.7 um by 0.25 um, pull-up PMOS 0.15 um by
                              0.13 um, written by ``bidrom/arraygen.py``
out_buffer    out_buffer.sp   power-good NAND2 skewed by a 4 um vddv PMOS against
                              two stacked NMOS, minimum-size output slices
============  ==============  =====================================================

The sizing tables in ``doc/tables`` (gm/ID and ID/W against VGS, stack current
against depth, inverter and NAND2 delays at tt, ss and ff) are made by
``make tables`` and plotted in ``doc/plots/sizing_tables.png``.

6. Verification
===============

The benches below give the figures of section 4. Each is a plain ngspice
deck under ``benches/``.

=========  ===============================  ===================================================
Bench      Circuit                          Figures
=========  ===============================  ===================================================
read       whole macro, 23.6 us             bits_correct, outputs_clamped, enable_valid_ns,
                                            energy_per_access_pj, clamp_delay_ns
access     whole macro at ss, 46.1 us       worst_ns, glitches
standby    whole macro, en low, 40 us       current_na
stack      the array, 40 mismatch samples   on_off_ratio, on_current_ua, leak_current_na
=========  ===============================  ===================================================

The read bench starts from the operating point with en low, raises en, reads
the sixteen words at 1 MHz and samples each bit 50 ns before the next address
edge. It then lowers en at words 5, 9 and 12, whose OR is 0xFFFF, changes the
address in every sleep and raises en again. The access bench enters every
word from its complement address and from word 0 and times all 16 outputs
after every edge to their last instant on the wrong side of half the supply.
The post script fails a run whose operating point fell back to a transient
one. The measurement code is tested by ``tests/test_measure.py`` and ``tests/test_readout.py`` on the
synthetic waveforms in ``tests/cases``.

7. Layout
=========

The array is drawn by ``layout/draw_array.py`` from the ROM code, 36.46 um by
13.34 um with a cell pitch of 2.165 um by 0.630 um. Each column has one
unbroken n-active stack strip and one unbroken p-active pull-up strip under
the 16 word-line poly lines, and the code lives on Metal1 only. It passes
the kit's KLayout DRC and signoff's layout versus schematic
(``signoff run signoff/array.toml``). The picture is
``doc/plots/array_layout.png``.

8. Open items
=============

The model of read errors and access time, the SystemVerilog view and its
standard-cell flow are not built yet. The per-corner read table of section
4.2 was not redone on the extracted array in this document; the sign-off run
judges those rows on it. The list of open items is ``signoff/pending``.
