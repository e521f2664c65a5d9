.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met on Bidrom, with cause and fix
.. ----------------------------------------------------------------------------

=====================
Bidrom design notes
=====================

Each note records a failure met while the first cut was built, what caused
it and how it was fixed. Numbers name the run that gave them.

1. Header length
================

The plan sized the header at minimum length, because the kit's threshold
falls as the length grows and a longer device was expected to leak more.
For the wide header PMOS the opposite was measured. At ff, 0.9 V, 85 C a
10 um device leaks 2.31 nA/um at 0.13 um and 0.37 nA/um at 0.3 um, while at
ss, 0.7 V, 0 C and 50 mV of drop it carries 4.92 and 3.30 uA/um (the power
path's block runs ``lsw10_ff`` and ``lsw10_ss``). A minimum-length header
meeting the 50 mV droop needs about 20 um and leaks about 47 nA, against a
20 nA share. The header is four 10 um by 0.3 um devices, with 37 mV of droop
at a 100 uA step at ss and 15 nA off at ff with vddv at 0 V. The rule holds
for narrow NMOS (0.44 nA at 0.13 um and 5.0 nA at 0.5 um for 0.15 um width),
which is why the output slices keep minimum-length NMOS.

2. Stack-node voltages
======================

The plan took the stack nodes at 0.3 V after a 1 us read of word 0 and at
0.45 V after 1 ms. With 0.7 um by 0.25 um stack devices the array block runs
gave 0.37 to 0.44 V after 1 us and 0.52 to 0.60 V at the settled operating
point, about 52 mV per decade of dwell time (``read_short_ss``,
``read_long_ss``, ``read_settled_ss``). The access bench therefore starts
from the operating point with en high at word 0, and the array was sized on
that case, which gave an 8.6 ns bit-line fall at ss, 0.7 V, 0 C.

3. Bit-line charge estimate
===========================

The plan's estimate of the bit-line stage, (C_bl vdd/2 + sum of C_node
V_node) / I_stack, gives about 12.5 ns for the chosen cell, where the
transistors give 8.6 ns (``read_settled_ss``). The estimate takes the full
stack current from the start of the fall, but the node charge is removed
while the word line is still falling and the upper nodes discharge through
fewer series devices. The model must be checked against the transistors on
this stage before it is trusted.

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

The row path's block runs with the real array found that at fs, 0.7 V, 0 C a
step from word 15 to word 0 pulls bit line 1 down to 0.359 V by charge
sharing into its stack nodes, 9 mV above half the supply (``row_array_fs``).
The design review had judged that this case cannot cross vdd/2. It did not
cross in that run, but the margin is small, and whether it reaches q depends
on the output NAND2's trip point. The access bench was therefore run by hand
at sf and fs (``signoff sim signoff/bidrom.toml access --corner sf,fs``, with
``benches/post.py access`` run on each run folder afterwards). It counted no
glitch on a steady output at either corner, and the worst access was 9.8 ns
at sf and 10.4 ns at fs, both word 0 to word 1 on q14.
