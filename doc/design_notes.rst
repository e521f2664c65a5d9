.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met on Bidrom, with cause and fix
.. ----------------------------------------------------------------------------

=====================
Bidrom design notes
=====================

Each note records a failure met while the macro was built, what caused it
and how it was fixed. Numbers name the bench and corner that gave them.

1. Header length
================

The plan sized the header at minimum length, because the kit's threshold
falls as the length grows and a longer device was expected to leak more.
For the wide header PMOS the opposite was measured. With the header bench
(``benches/header.sp``) and a 20 um switch at 0.13 um, the droop at a 100 uA
step at ss was 48.8 mV and the off current at ff 46.4 nA, against a 20 nA
share. The header is four 10 um by 0.3 um devices, which give 35.1 mV of
droop at ss and 15.2 nA off at ff with vddv at 0 V on the same bench.

2. Stack-node voltages
======================

The plan took the stack nodes at 0.3 V after a 1 us read of word 0. After a
long stay at word 0 they charge further, and the bit-line fall from word 0 to
word 1 on column 14 is then slowest. The access bench therefore starts from
the operating point with en high at word 0, and the column bench measures
the same fall from the settled operating point (10.5 ns at ss, 0.7 V, 0 C on
the extracted array, ``signoff sim signoff/bidrom.toml column --corner ss``).

3. Bit-line charge estimate
===========================

The plan's estimate of the bit-line stage, (C_bl vdd/2 + sum of C_node
V_node) / I_stack, gave about 12.5 ns for the 0.7 um stack on the schematic,
where the transistors gave 8.6 ns. The estimate takes the full stack current
from the start of the fall, but the node charge is removed while the word
line is still falling and the upper nodes discharge through fewer series
devices. The model must be checked against the transistors on this stage
before it is trusted, and the column bench's fall_ns is the figure to check
it against.

4. Kit capacitor card
=====================

A wire load written as ``c1 net vss cparasitic c=5f`` stopped ngspice with
"unknown parameter (cparasitic)". The kit's cparasitic is a subcircuit, so
every estimated load is an X instance (``xwire net vss cparasitic c=5f``).
``tests/test_netlists.py`` refuses a plain capacitor card in any block or
deck, which also keeps the cap corner reaching every load.

5. Measures in a control block
==============================

A ``.meas`` result read with ``let`` inside ``.control`` after ``run`` was
reported as "vector not available", and the echoed figure was empty. The
decks take their measures with ``meas`` inside the control block, after
``run``, and print those.

6. Sleep operating point at ss
==============================

The read bench starts from the operating point with en low. At ss, 0 C with
reltol=1e-4, gmin and source stepping both failed and ngspice fell back to a
transient operating point, which left vddv at 0.273 V where the converged
point is 0.164 V (sign-off run of the read bench at ss, then the same deck by
hand with the options varied). Default reltol converged but stopped the read
and access transients at ss with "timestep too small". The sign-off options
are now method=gear, reltol=1e-4 and vntol=1e-3, with which source stepping
converges and the transients finish. The read and access post script reads the run log and
fails a run whose operating point fell back to a transient one, because that
fallback is otherwise silent.

7. Clamp figure under a broken clamp
====================================

With one output slice's pg input tied to vdd, the read post script stopped
with an error, because the clamp delay of an output that never clamps had no
answer. A crash is no catch for a planted fault, so the output is now given
the whole sleep as its delay and counts as not clamped, which fails
clamp_all_corners as it should. ``tests/test_measure.py`` holds that case.

8. Charge sharing on a 1-to-1 read at fs
========================================

On the schematic with 12 fF of estimated wire per bit line, a step from word
15 to word 0 at fs, 0.7 V, 0 C pulled bit line 1 down to 0.359 V by charge
sharing into its stack nodes, 9 mV above half the supply. The design review
had judged that this case cannot cross vdd/2. The drawn column carries far
less wire than that estimate, so the case got its own bench and row (note 15,
``bitline_droop``), and the pull-up was widened to hold it.

9. Sleep operating point at ss, 85 C
====================================

The read bench started from the operating point with en low. At ss, 0.7 V,
85 C (and at 0.6 V) that point did not converge even with vntol=1e-3, ngspice
fell back to a transient operating point, and the post script refused the
run, so the read could not be judged at a point inside the specification's
ranges. The read bench now raises vdd and the bench supply from 0 V in 50 ns
with en low, which is also what a chip sees at power-up. The all-zero
starting point always converges, and the post script still refuses a
fallback. ``signoff sim signoff/bidrom.toml read --corner ss --at vdd=0.7
--at temp=85`` then read all 256 bits with every output clamped, on the
schematic, and the case is kept as the project row ``read_ss_hot``.

10. Mirrored column at the array edge
=====================================

The first extraction of the drawn array shorted bit line 15 to vss. The
right edge of the array was taken from column 15's stack position, but column
15 is mirrored in its pair, so that position is the left edge of its stack.
The word lines then ended in the middle of column 15's strip and the matching
dummy active overlapped it. The script now takes the larger of the two
mirrored edges, and layout versus schematic matches.

11. Extracted junction areas
============================

Magic writes the area of a diffusion shared by several devices on one of
them and 0 on the others, and the kit's sg13_lv subcircuits give any device
with as=0 the junctions of an isolated device for both its source and its
drain. Compared node by node with the drawing (``layout/junctions.py``), 70
of the 156 diffusion nodes of the extracted array simulated more than 5% off,
vddv at 80.4 um2 against 47.1 um2 drawn, a strapped stack node at up to 94%
over, and the whole array at 269 um2 against 151 um2 (``make extract``, with
the 0.6u pull-up). Single-diffusion nodes
such as column 14's stack nodes were exact. The array is therefore simulated
from a copy of Magic's netlist in which every source and drain carries an
equal share of its node's drawn area and perimeter (``make extract``), which
agrees with the drawing on every node, keeps all of Magic's capacitors and
passes layout versus schematic.

12. Power-good trip at sf
=========================

With the 4 um vddv PMOS in the power-good NAND2, the worst of 40 mismatch
samples at sf tripped at 0.742 of vdd, 0.008 under the ceiling of 0.75, while
fs sat 0.047 above its floor of 0.5 (``signoff sim signoff/bidrom.toml
out_buffer --corner sf,fs --samples 40``). The fast PMOS at sf pulls the trip
up. The PMOS is now 2.5 um, which moved sf down by 0.017 and fs by 0.006, and
the 80 samples then lie between 0.547 and 0.726.

13. Standby from a power-up
===========================

The standby bench now starts from a power-up with en low, because the sleep
operating point fails at ss, 0.7 V, 85 C. At ff the power-up settles at
23.9 nA where the old operating-point start gave 23.3 nA. The difference sits
on floating bit lines and output NAND2 stack nodes that carry sub-pA currents
and do not move within 2 ms. The power-up value is the higher one, so the row
is judged on the conservative side. At ss, 0.7 V, 85 C the bench now starts,
but its current (1.7 nA) still wanders by about 5% over 1 ms, and that point
carries no row.

14. vddv before a wake-up
=========================

A power-up lifts a gated-off vddv to about 0.47 of vdd through the n-well
junctions of the blocks behind the header. A wake-up timed from that state
read about 4 ns fast at ss (36.1 ns against 40.8 ns from 0 V), so the header
bench discharges vddv through a bench NMOS before en rises.

15. Charge-sharing droop at fs
==============================

With the 0.3u pull-up the worst of 40 mismatch samples of the column bench at
fs pulled a steady-high bit line down to 0.471 of vdd, against an output
NAND2 trip of 0.428 of vdd (``signoff sim signoff/bidrom.toml column --corner
fs --samples 40``). The pull-up is now 0.6u, which holds the worst sample at
0.869 of vdd at fs and 0.913 at sf, and the column margin at ff still has its
worst of 40 samples at 124 (``stack``).

16. Picking the droop column
============================

The column bench first took its column from the stack diffusion that a step
joins to the bit line. That picks the step from word 15 to word 0, but
columns 0, 1 and 7 join equal diffusion there and only simulation separated
them. The bench now measures every column that stays high on the chosen step
and reports the lowest, with the highest NAND2 trip of those columns.

17. Measures run twice
======================

A deck with ``.meas`` cards and a ``run`` inside ``.control`` ran its
transient twice under ``ngspice -b``, and on the second pass the measures
with parameter values failed ("insertnumber fails"). Decks that use ``.meas``
cards leave ``run`` out of the control block.

18. Stray word line on two-group steps
======================================

Every decoder stage was skewed for a fast select and a slow deselect,
including the predecode lines. On a step that changes both predecode groups
(word 5 to word 0, for example) the old and the new line of each group were
high together for a moment, so the mixed words (1 and 4) were selected too,
broke their stacks and glitched steady-low outputs. With the 0.6u pull-up the
access bench at ss counted 7 such glitches. The predecode lines now fall fast
and rise slowly, so no mixed word is selected, and the row NAND2 and the
word-line driver alone give the new word line its lead. The access bench at
ss then counts no glitch, and the decoder bench prints the lowest level of
any uninvolved word line (``stray_ratio``, row ``wordline_stray``).

19. Slow operating points of the whole macro
============================================

The model's first charge runs forced each stage's node through a sweep of
levels with the macro's address already changed, so the source fought the
node's own driver. One operating point of the macro took 23 s with ngspice's
default sparse solver, and the point at half the supply failed after source
stepping ("timestep too small" in the transient fallback). The model now
holds every node at its settled level before and after the step, where no
source fights a driver, and its decks use KLU, which gave the same operating
point in 2.8 s.

20. Stack current seen through other columns
============================================

The first stack-drive run held vddv at the bit line's level with the other
bit lines at 0 V. With the row-0 word line at half the supply, the row-0
pull-ups of every other column conducted from vddv into their own bit lines,
and the source on column 14 read 76 uA of I_L against 7.7 uA of I_H at ff.
The model then gave 0.29 ns for the bit-line stage at ff against 1.67 ns on
the transistors, an access error of 45%. vddv and every other bit line now
follow the bit line, and a meter in column 14's bit line takes its current
alone. The error at ff fell to 5.6%.

21. Floating n-well in the array device runs
============================================

The model's array runs left the n-well pin of the array unconnected. With the
design's 0.6u pull-ups the operating points converged, but a copy with 6u
pull-ups (the planted width fault) fell back to a transient operating point
at ss, and the bench stopped, as it must. The n-well now follows the supply
in every array run.

22. Standard-cell core too narrow for the power grid
====================================================

The first build of the logic view at 30% placement density stopped in the
power-grid step (PDN-0185), because the 51 um core could not hold the
platform's top-metal straps. The flow now places at 20%. In the same flow,
OpenSTA's fanout-violation count crashed when no check report had run
before it, so ``flow/report.tcl`` runs ``report_check_types`` first.

23. Crossing runs that never started
====================================

At ss, 0.9 V, 0 C the decoder and column benches stopped before their first
step, because their operating point with en high failed and the transient
fallback failed too. At ss, 0.7 V, 0 C with bcs passives the decoder bench
stopped with "timestep too small" at 110 ns. Both benches were made to raise
their supplies from 0 V as the read bench does, and the two crossings then
finished (overlap 0.64 ns and stray 0.892 at ss, 0.9 V, 0 C; 1.30 ns and
0.922 with bcs passives, both on the schematic periphery). Two measures had
to start later, because the stray windows and the NAND2 trip caught the ramp
itself. On the drawn blocks every variant then failed somewhere with
"timestep too small" in the en buffer: en held high through the ramp (the
decoder bench at ss and 13 of 80 column samples), en following the ramp, en
rising 5 ns after a 20 ns ramp with a 1 ns or a 10 ns edge, and en rising at
150 ns after a 50 ns ramp with a 5 ns edge (the decoder bench at tt and 15
of 80 column samples). The decoder bench started from the operating point
stopped the same way at fs, at an address step with en steady, so the en
edge is not the cause. A largest step of 0.5 ns passed every failing run
that was tried. The decoder bench now rises from 0 V in 50 ns, raises en
from 150 ns and takes its first step at 300 ns, with a largest step of
0.5 ns. The column bench, which runs 80 mismatch samples, would cost about
30 more core-minutes a CI run at that step, so it still starts from the
operating point, and its crossing at ss, 0.9 V, 0 C stays open in
``signoff/pending``. Run by hand on the drawn macro (``python3 -m
bidrom.crossings run decoder ss_high ss_bcs``), the decoder bench finished
at ss, 0.7 V, 0 C with bcs passives, with an overlap of 0.170 ns against the
0.1 ns of wordline_overlap and a stray ratio of 0.916, and still stopped at
ss, 0.9 V, 0 C with "timestep too small" at 153.5 ns, while en rises.
``doc/crossings.rst`` was not written again, because the other crossing runs
on the drawn macro were not finished.

24. Via-stack pads below the minimum metal area
===============================================

The first top cell dropped its Metal4 stripes onto the leaves' rails through
via stacks with square pads 0.29 um wide. On Metal2 and Metal3 such a pad
is 0.084 um2 against the 0.144 um2 of Mn.d, and the kit's deck found 35 of
them where no wire joined the pad. Every pad of a stack is now 0.5 um long
along the rail it sits on, and two stacks on one stripe abut, so their pads
merge and their vias keep 0.31 um apart.

25. Row select taller than a row
================================

The first drawing of the decoder put one row select in each 0.63 um row and
did not fit: the 0.8 um series NMOS with its 0.21 um active spacing is
taller than a row, two gates side by side at one x need 0.69 um of poly end
cap and spacing, and a 0.15 um PMOS needs a wider active at its contacts.
The selects are now interleaved over four columns, each cell 2.52 um tall,
with one continuous poly line per high predecode line through the four
columns. The decoder is 20.06 um wide, because its inputs and predecoders
stand in two more columns beside the selects.

26. Word-line overlap on the extracted macro
============================================

Drawn at the row pitch, the drivers' first-stage NMOS became 0.30u by 0.13u
in place of 0.15u by 0.40u, and the slow deselect moved to the last pull-up,
0.4u by 0.16u. The drivers' own bench (``benches/wl_driver_block.sp``) kept
a skew of 0.356 ns at ff. On the flat extraction of the whole macro the
decoder bench then gave an overlap of only 0.162 ns at ss, on the step from
word 1 to word 14, against the 0.1 ns of wordline_overlap. The last pull-up
is now 0.22u long, which gives 0.276 ns at ss and 0.50 ns at ff on the same
bench and costs 0.8 ns of the worst access at ss (20.6 ns).

27. Crossing runs on the drawn macro
====================================

Run on the drawn blocks, four benches stopped at some crossing with
"timestep too small", and every stop named the inner node of the bench's en
buffer (an sg13g2_buf_1). The decoder bench stopped at ss, 0.9 V, 0 C while
en rose with a 5 ns source edge. The column bench, which started from an
operating point that fails there, was given the decoder bench's start (both
supplies from 0 V in 50 ns with en low), and then stopped at ss, 0.9 V, 0 C
with a 20 ns en edge and, with a 1 ns edge, at ss, 0.7 V, 0 C with bcs
passives, 22 ns after en rose, while vddv woke. The header bench stopped at
that crossing 28 ns after en rose, and the standby bench halfway up its
1 us supply ramp at ss, 0.9 V, 0 C and at sf, 0.7 V, 0 C. On the header
bench neither method=trap, abstol=1e-10 nor gmin=1e-11 in place of the
configuration's options let the run through. A smaller largest step did, on
every bench, so the decoder bench takes a 20 ns en edge with its 0.5 ns
step, the column bench a 1 ns en edge and a 0.5 ns step, the header bench
a 1 ns step and the standby bench a 20 ns step.

At ss, 0.9 V, 0 C the column bench gives a droop ratio of 0.9402 with its
0.5 ns step against 0.9403 with 1 ns, and a fall of 4.194 ns against
4.199 ns. A run of the column bench now takes about 47 s of one core in
place of 30 s. Its fall on column 14 is now timed after 150 ns at word 0,
not from the settled operating point of note 2, so it is no longer the
slowest fall. The access bench keeps the settled start, and access_time
judges it there.

28. Largest step of the access bench
====================================

The access bench spends most of each 1 us step idle, and with a largest
step of 2 ns it took 425 s of one core at ss on the flat extraction. With a
largest step of 20 ns the same run took 157 s and gave the same worst
access, 20.627 ns from word 0 to word 1 on q14, and its 300 output edges
agreed with the 2 ns run within 46 ps (``signoff sim signoff/bidrom.toml
access --corner ss``). The read bench was tried the same way and keeps its
2 ns step. With 20 ns it stopped with "timestep too small" at tt during its
50 ns supply ramp, and with 10 ns it read at ss as with 2 ns (256 bits,
0.1328 pJ, enable to valid 31.65 ns) but stopped in the en buffer at tt
and fs during the ramp and at ss and sf at 0.5 V.

29. Droop bench
===============

With its 0.5 ns step (note 27) the column bench took 60 s of one core for
one mismatch sample at fs, and bitline_droop runs it 80 times. The row now
runs the droop bench (``benches/droop.sp``), which shares the column
bench's netlist but holds only the worst step and took 27 s for the same
sample. Its address pins rise with the supplies at the old
word, en rises at 150 ns and the step comes at 450 ns, so the old word is
read for 300 ns as before. While the old word is read every stack node is
driven from the bit line or from vss, so the earlier steps of the column
bench left nothing behind that the droop depends on. Over the 40 samples
at sf and fs the droop bench gives 0.9142 to 0.9579 of vdd, worst at fs
sample 30, and the column bench 0.9140 to 0.9579, worst at the same sample
(``signoff sim signoff/bidrom.toml droop --corner sf,fs --samples 40``, and
the same for ``column``). The column bench keeps the bit-line edges and the
NAND2 trip for the crossings.

30. Wake from a settled sleep
=============================

The read bench raised both supplies from 0 V in 50 ns with en low, and the
ramp coupled vddv up to 0.44 V at ss before the first wake. The later sleeps
last 0.8 us and leave vddv at 0.51 to 0.56 V, so no wake of the read started
from the level that a long sleep settles to, and the enable-to-valid figure
(31.6 ns at ss) was short of what a chip sees after a long sleep.

The read bench now starts from the operating point with en low, where vddv
sits at its settled sleep level, and the ramp is gone. With the project's
vntol of 1 mV that operating point converges at the five corners, at ss,
85 C and at 0.5 V, and the post script still fails any run that fell back to
a transient operating point. The first wake at ss starts from vddv at
0.244 V (0.35 of vdd) and gives 35.07 ns to every output valid, the worst
of the four wakes. The post script prints the vddv level of every wake.

Without the ramp the read also runs with a 20 ns largest step, as the
access bench does (note 28). At ss the read took 98 s of one core against
234 s, and against a 2 ns run of the same deck it gave enable to valid
35.073 ns against 35.090 ns and 0.13311 pJ against 0.13325 pJ a read, with
the same clamp delay (6.523 ns). The five corners, ss at 85 C and tt at
0.5 V all read their 256 bits at 20 ns. At 0.5 V, ss, sf and fs stopped with
"timestep too small" in the en buffer at 10 and 20 ns, so below 0.7 V the
largest step is 5 ns, which at ss, 0.5 V gave 692.6 ns to valid against
692.1 ns with 2 ns (``signoff sim signoff/bidrom.toml read`` at each
corner, and the run folders rerun by hand with the other steps).

Every "timestep too small" stop of notes 27 and 28 named the inner node of
the en buffer. With the en driver moved below the four address drivers in
the deck, the stop at sf, 0.5 V came at the same instant and named the
inner node of the a0 driver, so ngspice names the first inner node of the
netlist, not the node in trouble, and the place of the stops is not known.

31. Sampled benches of the droop and power-good rows
====================================================

The two sampled rows took most of the core time of the macro's
configuration. The droop bench powered up from 0 V, read the old word for
300 ns and only then took the step, all at the 0.5 ns largest step of note
27, which cost 22 s of one core a sample. The power-good trip was read from
the output buffer bench, which runs for 7.5 us at a 2 ns step because it
also times the clamp and the bl-to-q delays, and cost 11 s a sample. At 80
samples a row the two came to about 44 core-minutes.

The droop bench now starts from the operating point, with both supplies and
en high and the old word on the address pins. The droop stimulus sets
awake=1 after the shared netlist, while the column bench keeps awake=0 and
its figures (all 22 of its measures at sf unchanged). The bench steps at
5 ns and stops 25 ns later, still at 0.5 ns, and takes 6.4 s a sample. Over
the same 40 samples at sf and fs each droop ratio lies within 0.0008 of the
300 ns read, and the worst is lower at both corners (0.9486 against 0.9487
at sf, 0.9137 against 0.9142 at fs). At a 0.1 ns step the two starts agree
within 0.0002 on three samples, so the scatter comes from where the 0.5 ns
step samples the trough, which it reads up to 0.002 high with either start.
In all 160 runs the trough comes at most 8 ns after the step.

The power-good row now runs ``benches/pg_trip.sp``, the first 4.5 us of the
output buffer bench with the same drivers, loads, instance order and vddv
ramp (``tests/test_benches.py``), at a 10 ns largest step, in 2.2 s a
sample. Its 80 samples lie within 0.0003 of the buffer bench's (worst 0.7165
against 0.7167 at sf, 0.5472 against 0.5474 at fs). At sf that is 0.0002
further from the 0.75 ceiling, which a 2 ns step removes at 5 s a sample. A
start from the operating point read the trip at fs 0.0015 higher on average,
so the power-up is kept. The runs are ``signoff sim`` of the old and new
benches with 40 samples at sf and fs on the same seeds.

32. Liberty output slews at the default trtol
=============================================

The first tt Liberty was characterised with ngspice's default trtol, which
ran each transient 2.6 times faster than the check's own options and moved
the delays by under 0.3%. A fast output edge then got too few time points,
and 41 output-slew entries at 2.5 to 6 fF came out 5 to 25% longer than
the check's ngspice runs, which failed them against its 5% or 2 ps. Rerun
at the check's trtol of 0.15, two of the failing cases gave 110.5 ps
against the check's 111.0 ps and 129.7 ps against 129.8 ps. The
characteriser now uses the check's options, with a tighter reltol and then
trapezoidal integration as fallbacks for the few slow address ramps that
stop with "timestep too small". ``make liberty`` then characterised all
three corners at these options, and their check passed every slew item
(datasheet section 9).

33. Output pulse on a wake from a settled sleep
===============================================

In the first drawing the outputs whose bit is 0 rose with the outputs that
are 1 on a wake from the settled sleep and fell back about a nanosecond
later. The short wake bench (``benches/wake.sp``, which wakes into word 4,
the word with the most 0 bits, with the address changed on the en edge)
gave a largest 0 output of 1.00 of vdd at tt, 0.98 at ff, 0.89 at sf, 0.99
at fs and 0.006 at ss on the first drawing's extraction (``signoff sim
signoff/bidrom.toml wake`` at the five corners on commit 02a9d0d). While
vddv ramped, the word lines lagged it, every pull-up conducted and every bit
line rose with vddv. pg, which sees vddv alone, released the clamp before
the 0 columns had fallen again.

The planned fix holds every word line at vddv while pg is low, with a PMOS
from vddv on each line and the a3 a2 predecoders gated by pg. On the
schematic that alone left the pulse at 1.01 of vdd at tt. Every PMOS of the
vddv blocks has its n-well on vdd, so below about 0.5 V of vddv these
devices are below threshold, and the header brought vddv from 0.1 to 0.63 V
in 3 ns. A hold of 2.4 um pulled the lines no faster, because the
drivers' first stage fought it: the deselected row selects rise through
their long 0.15u/0.40u pull-ups, lag vddv, and so turn the first stage on
and the last NMOS with it.

Four changes together remove the pulse.

* Each row select is pulled up to vddv by a 0.30u PMOS on pg, drawn as a
  column at the left edge of the word-line drivers. Without it the pulse
  stayed at 1.02 of vdd at tt on the schematic.
* The header's gate pull-down is three 0.15u/2.0u NMOS in series in place
  of 0.13u, so vddv ramps more slowly. At 1.0 um the pulse still reached
  0.14 of vdd at tt, at 2.0 um 0.013 and at 3.0 um 0.002 (schematic).
* The hold PMOS is 1.2u, three fingers of 0.4u. On the extracted macro the
  fs corner at 0 C first set this size: the largest 0 output was 0.167 of
  vdd at 0.4u, 0.003 at 0.6u and 0.001 at 0.8u. The corner crossings then
  gave 0.55 at fs, 0.7 V, 85 C with 0.8u, and 0.012 with 1.2u. A slower
  ramp did not help at either corner (0.18 and 0.67 with a 3.0 um
  pull-down), because there the lines lag vddv by a level rather than by a
  time.
* The pg inverter's PMOS is 0.15u/0.35u in place of 0.3u/0.13u, so pg
  rises about 2 ns after its trip at tt and the word lines catch up first.
  With the faster PMOS one of 80 mismatch samples at tt let a 0 output
  reach 0.66 of vdd.

With these in place the extracted macro gives at most 0.00031 of vdd at
the five corners and 0.0014 over 40 mismatch samples at each of them (fs,
sample 13), with one edge of pg every time (``signoff sim
signoff/bidrom.toml wake`` at the five corners with 40 samples each, run by
hand). The slower ramp lengthens enable to valid on this bench from 11.5 to
34.0 ns at tt and from 36.8 to 76.9 ns at ss, against the limit of 500 ns. With the
holds left out (``tests/faults/wake_hold_missing.patch``) the schematic
gives 1.02 of vdd at tt, 0.98 at fs and 1.00 at ff.

34. Word-line overlap after the gated predecoders
=================================================

The gated a3 a2 predecoders are NAND3 gates, and their outputs rise later
than the NAND2 predecoders' did. On the decoder bench at ss the new word
line then fell only 0.07 ns before the old one rose, on the step from word 0
to word 15, where both groups change and both of word 0's pull-ups help the
old line up. The project's row wants 0.1 ns. The drivers' last pull-up sets
the old line's rise, so it went from 0.40u to 0.30u wide at 0.22u, the
narrowest that takes a contact. The overlap is then 0.98 ns at ss and 0.65 ns
at ff, its worst corner, and the stray-select ratio keeps 0.84 at ff against
its 0.8 (``signoff sim signoff/bidrom.toml decoder`` at the five corners).
A longer gate of 0.30u would have needed the row's contacts moved, which
the drawn row does not allow without a redraw.

35. Top cell of the second drawing
==================================

The first route of the new top cell shorted pg to vdd and en to vddv, which
the top cell's LVS found. The decoder's pg stub runs on Metal3 from its
lowest gated predecoder to the top edge, and the vdd stripe placed over the
decoder put its via stacks on that stub. The stripes now keep 1.1 um from
every Metal3 shape of the leaves, and the via stacks keep Metal3 space from
every route. The header reaches its right edge with vddv on a stub of its
own, joined to its rail below by Metal1, and the bridge to the output
buffer had started from the rail and crossed the en bridge. Each bridge now
starts from the header's stub at the height of its pin on the output
buffer.

36. Outline of the second drawing, first attempt
================================================

The second drawing's outline is held to at most 1100 um2 by the project's
row ``macro_area``. This first attempt gives 1190.3 um2 (67.59 by 17.61 um,
``make layout``), against 1328.2 um2 for the first drawing. The header
became an 18.0 by 3.27 um strip above the decoder and the drivers (58.9 um2
against 85.8), the decoder was narrowed from 20.06 to 18.25 um where it was
cheap (243.5 um2 against 267.5, with eight more devices for the gated
predecoders), and the decoder sits 0.5 um from the drivers in place of
1 um. The drivers grew from 8.72 to 11.38 um (151.8 um2 against 116.3) for
the release column and the 1.2 um holds of note 33. The height is set by
the array and the output buffer, so at 17.61 um the outline needs the
decoder at about 13.5 um wide, which its select columns (10.2 um for 16
NAND2) and its two logic columns as drawn do not allow. The next attempt
must redraw the decoder near the output buffer's 1.3 um2 a device, with
the select cells packed closer than the 2.52 um pitch of four rows.

37. Supply rails closer than Mn.e
=================================

The band's vddv and vdd rails on Metal2 were each 0.40 um wide and 0.21 um
apart, the plain space of Mn.b, along the whole array, decoder, drivers and
top cell. Mn.e asks 0.24 um beside a Metal2 line wider than 0.39 um where the
two run side by side for more than 1.0 um, so each of the four cells broke
it once. The kit's KLayout deck ran the rule and reported nothing: it
measures Metal2 against its own wide part with ``sep``, and on the array
that form gave no edge pair where Metal2's ``space`` over the same
projection gave the one at the rails (a KLayout script on the array's GDS).
The rails are now 0.38 um wide, under the 0.39 um, and 0.25 um apart, over
the 0.24 um. Their outer edges stayed where they were, and the vias set at a
rail's centre (the array's vdd vias and the top cell's via stacks) moved
0.01 um with it.
