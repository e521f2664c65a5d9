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
