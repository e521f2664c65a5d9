.. ----------------------------------------------------------------------------
.. design_review.rst  Findings against the Bidrom plan and their coverage
.. ----------------------------------------------------------------------------

==========================
Bidrom design review table
==========================

1. Findings
===========

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirement and the plan and who worked each case through by hand. A
second reading of the plan added case C1. The table below gives each failing
case, its severity, the fix taken and the test or run that covers it. The
state column says whether that test or run exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - With en lowered only at word 0, a column that is 0 there keeps its bit
       line low in every sleep, so an output NAND2 with its enable input tied
       high still counts as clamped. Column 15 is high for the buffer delay
       after en falls, so a strict "below 10% while en is low" fails a good
       macro.
     - serious
     - en falls at words 5, 9 and 12, whose OR is 0xFFFF. Each output is
       judged from 20 ns after en falls, only outputs that were high at some
       en fall count, and the en-to-clamp delay is printed.
     - Planted fault ``tests/faults/output_clamp_tied.patch`` must fail
       ``clamp_all_corners``. Measurement tests on synthetic waveforms: clamp
       after 5 ns passes, held high 30 ns fails, never high at an en fall is an
       error.
     - covered
   * - R2
     - At ss, 0.7 V, 0 C, en rises after a short sleep with a new address
       while vddv and the bit lines still hold the last word, and the header
       gate has not yet turned the switch on. q shows the old word, or mid-rail
       after a long sleep.
     - serious
     - The clamp is released by a power-good signal pg made on vdd from en and
       vddv, tripping between half and three quarters of vdd.
     - The read bench changes the address in every sleep and starts from the
       operating point with en low. Every q must stay below 10% of vdd until
       vddv reaches vdd/2, at all five corners (``clamp_all_corners``).
     - covered
   * - R3
     - The sequential read times 16 of 240 transitions, only outputs that
       change, and reaches column 14's shorted row only from row 0. A steady
       output that dips through vdd/2 for 70 ns would pass.
     - serious
     - A separate access bench at ss enters every word from its complement
       and from word 0, and times all 16 outputs after every edge to their
       last wrong-side instant, with a glitch count.
     - ``access`` bench at ss. Measurement tests: a steady output with a
       70 ns dip gives 70 ns and one glitch.
     - covered
   * - R4
     - The bit-line budget left out the charge on the stack nodes above row 0,
       which at about 2.5 fF/um per node adds 6 to 10 ns that no width removes.
     - serious
     - Column 14 is shorted in row 1 with row 0 at the vss end. The bit-line
       budget and the energy share carry the node charge, and the model
       carries the node term.
     - ``access`` bench at ss (schematic now, extracted array later). The
       model's unit tests come with the model.
     - covered on the schematic, model waiting
   * - R5
     - signoff loads the mismatch sections only for sampled rows, so a spread
       measured inside the model command is zero and the failure probability
       reads as met.
     - serious
     - The spread comes from the kit's mismatch coefficients read at run time,
       and the model refuses a spread of zero.
     - Model unit test at 0.15 x 0.13 um2 giving 27.9 mV, and the model at ss,
       0.6 V, 85 C printing a nonzero spread.
     - waiting for the model
   * - R6
     - With no register, the standard-cell view's slack cannot fail under a
       1 us virtual clock.
     - minor
     - A 20 ns virtual clock with input and output delays leaves a 10 ns
       a-to-q budget, printed beside the slack.
     - A copy with a long buffer chain gives negative setup slack.
     - waiting for the flow
   * - R7
     - The cap corners reached no element because wire and bench loads were
       plain capacitors.
     - minor
     - Every estimated wire load and bench load is the kit's cparasitic.
     - ``tests/test_netlists.py`` finds no plain capacitor card in the blocks,
       the top level or the decks. The ss read runs with the wcs cap corner.
     - covered
   * - R8
     - The plan let the header length trade droop against leakage, on the
       grounds that a longer device leaks more in this kit.
     - minor
     - The premise did not hold for the wide header PMOS. At ff, 0.9 V, 85 C
       it leaks 2.31 nA/um at 0.13 um and 0.37 nA/um at 0.3 um, for 33% less
       drive at ss. The header is 40 um at 0.3 um (see the design notes).
     - ``standby`` at ff and ``access`` at ss.
     - covered
   * - R9
     - Stress accesses in the read bench, a fine tstep or a fault on an
       every-corner row pushes the sign-off past 30 minutes.
     - minor
     - Stress accesses are a separate bench run only at ss, and no tstep is
       below 1 ns.
     - The CI log prints the time of the whole run.
     - covered
   * - C1
     - At ss, 0.7 V, 0 C the processor waits on word 0 with en high for 1 ms,
       then reads word 1. The stack nodes keep charging well past their 1 us
       level, and the bit-line stage grows beyond the budget.
     - serious
     - The access bench starts from the operating point with en high at word
       0, so its first edge (word 0 to word 1) sees nodes settled by an
       arbitrarily long stay. The array was sized with those settled node
       voltages.
     - ``access`` bench at ss, first edge. Its post script fails the run if
       the operating point fell back to a transient one.
     - covered
