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
second reading of the plan added case C1, and the review of the first cut
added R10 to R20 (R18 belongs to the model). The review of the plan for the
hard macro, its views and the 64-word mode added R21 to R25, the review of
the signed-off 16-word macro added R26 to R31, the review of the drawn
macro added R32 to R38, and the review of the plan for its second drawing
added R39 to R43. The table below gives each failing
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
     - ``access`` bench at ss on the extracted array. The model carries the
       node charge with each node weighted by its depth in the stack, and
       ``tests/test_model.py`` checks that sum on a hand-worked case.
     - covered
   * - R5
     - signoff loads the mismatch sections only for sampled rows, so a spread
       measured inside the model command is zero and the failure probability
       reads as met.
     - serious
     - The spread comes from the kit's mismatch coefficients read at run time,
       and the model refuses a spread of zero.
     - ``tests/test_model.py`` gives 27.9 mV at 0.15 x 0.13 um2 and refuses
       a zero coefficient. The ``model`` bench at ss, 0.6 V, 85 C prints
       ``sigma_vth_mv`` (9.32 mV for the stack NMOS) and a failure
       probability that rises as the supply falls (``read_error.csv`` in its
       run folder).
     - covered
   * - R6
     - With no register, the standard-cell view's slack cannot fail under a
       1 us virtual clock.
     - minor
     - A 20 ns virtual clock with input and output delays leaves a 10 ns
       a-to-q budget, printed beside the slack.
     - ``python3 -m bidrom.flow --slow-path`` builds a copy with 480
       inverters on q[0] and gives a setup slack of -9.21 ns against the
       10 ns budget. The ``flow`` bench prints ``budget_ns`` beside the
       slack, read back from the a-to-q path report.
     - covered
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
   * - R10
     - A step between two words that are both 1 in a column joins
       discharged stack nodes to its bit line. On the schematic bit line 1
       fell to 0.359 V at fs, and with the drawn column's small wire load two
       steady-high outputs glitched at sf.
     - serious
     - The pull-up went from 0.15u to 0.6u. The droop bench takes the worst
       step from the ROM code and measures every column that stays high on
       it, fed by the real decoder and drivers and loaded by the output
       buffer and a 2 fF route estimate.
     - Project row ``bitline_droop``, at least 0.71 of vdd (the highest
       NAND2 trip of 0.606 plus 0.1), 40 samples at sf and fs on the
       extracted array: worst 0.898. Project rows ``wordline_overlap`` and
       ``wordline_stray`` at every corner.
     - covered
   * - R11
     - Size comments and design notes cited decks that were not in the
       project, so no figure behind a size could be rerun.
     - serious
     - Each block has a committed short bench (``header``, ``decoder``,
       ``column``, ``out_buffer``, with ``stack``, ``read``, ``access`` and
       ``standby`` for the whole macro), and every size comment cites one of
       them with its corner.
     - The block benches run under ``signoff sim`` and in ``make
       crossings``.
     - covered
   * - R12
     - The word-line drivers were sized for 100 fF of wire a line while the
       top level carried 10 fF.
     - minor
     - The driver rows were resized on the real array load (0.15u/0.40u and
       0.50u first stage, 1.50u and 0.40u second stage). Read energy at tt
       went from 0.247 pJ to 0.186 pJ and the ss access from 20.7 ns to
       19.8 ns, the latter with the decoder fix of design note 18 and the
       extracted array.
     - ``read`` at tt (``read_energy``), ``access`` at ss, ``decoder`` at
       every corner.
     - covered
   * - R13
     - The power-good trip was sampled nowhere. Its lowest sample at fs was
       0.514 of vdd, against a floor of half the supply.
     - minor
     - The output buffer bench prints the trip as a fraction of vdd. The
       trip PMOS went from 4 um to 2.5 um after the sf samples reached 0.742
       against the ceiling of 0.75.
     - Project row ``pg_trip_mismatch``, 0.5 to 0.75, 40 samples at sf and
       fs.
     - covered
   * - R14
     - Standby was measured at word 5 only.
     - minor
     - Five pin states were run at ff (a[3:0] at 0, 1, 5, 14 and 15). They
       lie within 0.012 nA, and the bench holds the highest, a[3:0] = 14.
     - ``standby`` at ff (``standby_current``).
     - covered
   * - R15
     - The read at ss, 0.7 V, 85 C was refused because the sleep operating
       point fell back to a transient one, so the read could not be judged
       at a point inside the ranges.
     - serious
     - The read and standby benches raise vdd from 0 V with en low, which
       always converges. The post script still refuses a fallback.
     - Project row ``read_ss_hot``.
     - covered
   * - R16
     - A word-line poly across a continuous p-active strip makes a PMOS in
       every row, while the netlist had pull-ups only at present cells.
     - serious
     - The strip stays continuous. Every diffusion of it is contacted to
       vddv or to the bit line as the code says, so a shorted row's PMOS has
       drain and source on one net, and the netlist carries all 256 PMOS from
       the same column plan. The code lives on Metal1 only. The edge dummy
       poly lies off active and is tied to vss and vdd.
     - ``lvs`` of ``signoff/array.toml``, ``tests/test_arraygen.py`` and
       ``tests/test_layout.py``.
     - covered
   * - R17
     - Magic puts a shared diffusion's area on one device and 0 on the
       others, and the kit then gives a device with as=0 isolated-device
       junctions. 70 of 156 nodes simulated more than 5% off the drawing,
       and the array as a whole at 269 um2 against 151 um2 drawn.
     - serious
     - The array is simulated from a copy of Magic's netlist in which every
       source and drain carries an equal share of its node's drawn area and
       perimeter (``extracted`` in both configurations).
     - ``layout/junctions.py`` in ``make extract`` compares every node with
       the drawing and must find no difference above 5% in the netlist that
       signoff simulates. ``tests/test_junctions.py`` tests its arithmetic.
     - covered
   * - R18
     - Magic's capacitor cards hold no gate or junction charge, so a word line
       shows 5 to 10 fF against about 46 fF of gate, and most of a bit line's
       charge sits in its stack nodes. The decoder, driver and output stages
       use devices that no stack or leakage bench measures. From the cards
       alone the model would give about 13 ns against 20.7 ns at ss.
     - serious
     - The ``model`` bench measures every node's capacitance on the macro
       with the array extracted, at the corner, by a source at the node's
       settled level and the imaginary part of its current at 1 MHz, before
       and after the step. Each stage's own devices are simulated for their
       effective current at the corner's supply and temperature.
     - The ``model`` bench compares each stage's crossing with a transistor
       run of the same step and prints both, at all five corners
       (``model_access_agreement``).
     - covered
   * - R19
     - The clamp fault reran an every-corner read, 300 s of a 660 s CI run,
       and the drawn array and the block rows add more.
     - minor
     - The clamp fault aims at the output buffer's own row ``output_clamp``
       at ss, the layout fault at ``lvs``. The Makefile prints the time of
       each stage.
     - The CI log.
     - covered
   * - R20
     - The read bench's sleep words were fixed for one code, and the netlist
       script refused a column with no present cell.
     - minor
     - The sleep words are taken from the code (fewest words whose OR covers
       every output that the code sets). A column with no present cell is
       drawn with its stack on the bit line and a tie NMOS to vss, and its
       output counts as clamped when it stays low.
     - ``tests/test_schedule.py``, ``tests/test_arraygen.py``,
       ``tests/test_layout.py`` and ``tests/test_readout.py`` on the
       committed code, seed 7's code and codes with an unused column.
     - covered
   * - R21
     - A replica word line launched from clk leads the data word line, which
       starts at the address register, by about 6.3 ns at ss, more than the
       6 ns margin, and more at fs or 0.9 V.
     - serious
     - The replica path starts at a seventh flip-flop of the address
       register and runs through loaded copies of the decoder stages.
     - The 64-word replica margin rows at five corners and with 40 samples,
       and a planted fault that launches the replica from clk.
     - open: the 64-word mode is not built
   * - R22
     - A data column held at one row gathers about 50% more stack-node
       charge than the replica, which discharges every cycle, and its
       bit-line stage grows by about 3.5 ns.
     - serious
     - The replica's inner nodes are precharged to vddv during reset, and
       the 64-word access bench starts from the settled operating point.
     - The 64-word access bench from the settled row 0 at ss and sf, and a
       planted fault without the precharge.
     - open: the 64-word mode is not built
   * - R23
     - A narrower replica stack slows only the bit-line term, and its own
       threshold spread eats the margin.
     - serious
     - Replica columns at data width with joined bit lines, the margin taken
       from the precharged nodes.
     - The 64-word margin row with 40 samples, replica and worst column
       printed apart.
     - open: the 64-word mode is not built
   * - R24
     - A flat 64-word read takes about 40 minutes a corner, and 40-sample
       rows on the whole macro tens of CPU-hours.
     - serious
     - Larger largest steps in idle stretches, a reduced margin bench, and a
       wall-time budget for every configuration.
     - The CI log's time of every configuration.
     - open: the 64-word mode is not built
   * - R25
     - A bench clock edge inside the wake-up reads at a low vddv, and the
       wake-up figure depended on the clock's phase.
     - serious
     - The latches and the replica stay in reset until vddv is up, and
       t_wake is given in the datasheet.
     - The 64-word read bench at ss with edges inside the wake-up, just
       before t_wake and at t_wake.
     - open: the 64-word mode is not built
   * - R26
     - ``make read`` failed on a fresh clone, because nothing built the
       layout and extraction that the configuration names. ``make model``
       and ``make datasheet-plots`` had the same gap.
     - serious
     - Every target that simulates depends on ``extract``, which draws every
       block and the top cell and extracts them.
     - CI runs ``make read`` on its clean checkout before the test command.
     - covered
   * - R27
     - The decoder and column benches never finished at ss, 0.9 V, 0 C
       (failed operating point) and the decoder bench at ss with bcs
       passives ("timestep too small"), so the overlap, stray and droop rows
       were unknown there.
     - serious
     - The decoder and column benches rise from 0 V with en low, raise en
       with an edge that the pin buffer passes at every corner, and take a
       largest step of 0.5 ns (design notes 23 and 27).
     - ``make crossings`` with every run finished, in
       ``doc/crossings.rst``.
     - covered
   * - R28
     - The model-moving fault was declared against a transistor row only.
     - minor
     - A second named entry of the pull-up width fault must fail
       ``model_access_agreement``.
     - The faults stage of CI.
     - covered
   * - R29
     - ``make read`` said "figures from the schematic" while it simulated
       the extracted array, and a size comment gave the array's pull-up as
       0.3u.
     - minor
     - ``make read`` prints the view of every cell from the run folder's
       netlist, and the comment gives 0.6u.
     - ``tests/test_cells.py`` and the ``make read`` log in CI.
     - covered
   * - R30
     - At tt, 0.5 V the read gave 256 bits but no output clamped within the
       20 ns window, and nothing said so.
     - minor
     - The datasheet gives the lowest supply at which every figure of the
       read holds, clamp included.
     - ``make supply-sweep`` (``bidrom/supply.py``, tested by
       ``tests/test_supply.py``), run outside CI.
     - covered
   * - R31
     - The header's own bench ran in no row.
     - minor
     - The drawn header's configuration holds the row ``header_droop`` on
       the header bench.
     - ``signoff/header.toml`` in CI.
     - covered
   * - R32
     - Every en rise of the read bench found vddv well above its settled
       sleep level, so the enable-to-valid figure never held a wake from a
       settled sleep.
     - serious
     - The read bench's first wake starts from the settled sleep level, and
       the figure is the worst of every wake.
     - The enable_to_valid row at ss with that wake in the run, in
       ``signoff/bidrom.toml`` in CI. The read starts from the sleep
       operating point, so its first wake starts from vddv at 0.244 V at ss,
       and the row's figure is 35.07 ns (design note 30).
     - covered
   * - R33
     - The LEF blocked Metal2 and Metal3 shape by shape only, so a chip's
       wires could cross the bit lines.
     - serious
     - The LEF blocks Metal1 to Metal3 over the whole macro.
     - The lef check in ``signoff/macro.toml`` and the integration run.
     - covered by the lef check in CI; the integration run is in
       section 10 of the datasheet
   * - R34
     - The address pins sat on Metal2 at the left edge, against the
       flow's vertical Metal2, and no input carried its gate area.
     - minor
     - Every signal pin on the bottom or top edge on Metal2, each input
       with its ANTENNAGATEAREA.
     - The integration run with no routing or antenna violation, and
       ``tests/test_draw_bidrom.py`` and ``tests/test_write_lef.py``
       (every signal pin on a track of its edge's layer, antenna areas of a
       known netlist).
     - covered by the tests; the integration run is in section 10 of the
       datasheet
   * - R35
     - A code with every output high in one word only, or with no 1 at all,
       stopped the read's post script, so no figure came out.
     - minor
     - The schedule ends a settling time after its last judged instant, and
       the post script names each figure that a code cannot give.
     - ``tests/test_codes.py``, ``tests/test_readout.py`` and
       ``tests/test_measure.py`` with both codes, and ``make code-reads``,
       which read both codes at tt: 256 bits each, every figure printed,
       and for the code with no 1 the clamp delay named as not measured.
     - covered
   * - R36
     - The CI run took 143 core-minutes, and the 64-word mode's 80 would
       take it past 200.
     - serious
     - Sampled rows on benches that hold only the step they judge, a large
       step where the access and read benches are idle, a core-minute
       budget for each configuration, and each configuration's core time
       in the log.
     - The CI log's core-minutes of every configuration.
     - covered: the droop samples start from the operating point with the
       step alone and the pg samples run on a bench that holds only the
       vddv ramp (design note 31), the read and access benches take a
       20 ns step (design notes 28 and 30), and the log prints each
       configuration's core-minutes. In CI on clean clones
       ``signoff/bidrom.toml`` took 65.0 core-minutes on 8 cores (commit
       72b6d73) and 68.3 pinned to 2 cores (b5f9364), against its 75; the
       whole runs took 87 and 93 core-minutes. With the wake bench, its 80
       samples and its fault it took 89.0 core-minutes on 6 cores (commit
       3d76d1d, 26 minutes and 116 core-minutes for the whole run), over
       its 75, which stays on ``signoff/pending``
   * - R37
     - signoff's check of a Liberty view on the flat extraction takes
       core-hours, so it cannot run in CI.
     - serious
     - Characterisation and check are make targets outside CI, and the
       committed Liberty carries the checksum of its layout and netlist,
       which CI compares with its own build.
     - The recorded ``make liberty-check`` run and the checksum in CI.
     - covered: ``make liberty-check`` ended SIGNOFF PASS at tt, ss and
       ff on commit b5f9364 (arcs 1896 of 1896, 72 minutes on 6 cores,
       303 core-minutes), and ``make views`` in CI matched all three files
       to its own build
   * - R38
     - Pinned to 2 cores, CI started 16 ngspice runs at once, and the
       access bench at ss passed signoff's 30-minute limit.
     - serious
     - ``make signoff`` runs the macro's configuration on most of the
       cores and the others one after another on the rest, from the core
       count of the machine, and below four cores runs each configuration
       alone on all of them, the macro's first.
     - The whole CI run pinned to 2 cores.
     - covered: pinned to 2 cores on a clean clone (commit b5f9364), CI
       ended green in 51.3 minutes and 93 core-minutes
   * - R39
     - On a wake from a settled sleep the outputs whose bit is 0 pulsed
       high before they settled (0.75 of vdd on q8 at tt in the read
       bench's first wake), because the word lines lagged the vddv ramp,
       every pull-up conducted and the clamp let go before the 0 columns
       had fallen again.
     - serious
     - While pg is low the a3 a2 predecoders deselect every row, a PMOS
       on pg pulls every row select up, and a 1.2u PMOS on pg holds every
       word line at vddv. The header's gate falls more slowly, and pg
       rises about 2 ns after its trip (design note 33).
     - Rows ``wake_zero_level`` (five corners), ``wake_zero_level_mismatch``
       (40 samples at tt and ff) and ``wake_zero_level_read`` (every wake
       of the read bench), all at most 0.1 of vdd, ``wake_pg_edges``, and
       the planted fault ``tests/faults/wake_hold_missing.patch``, which
       must fail ``wake_zero_level``.
     - partly covered: the largest 0 output is at most 0.00030 of vdd at
       the five corners (fs), 0.00016 over the 40 samples at tt and ff and
       0.00034 over every wake of the read bench, pg crosses vdd/2 once at
       every corner, and the planted fault failed ``wake_zero_level``
       (``signoff run signoff/bidrom.toml`` on this tree). These wakes go
       into words 4, 0, 9 and 15. A wake into word 1 at fs, 0.7 V, 85 C
       pulses q14 high after pg rises and fails the row
   * - R40
     - Eighty address edges had no Liberty arc, because each pin and
       output pair had one sense while the outputs are not unate in the
       address bits.
     - serious
     - Where the code's function allows both senses, the characteriser
       writes a positive-unate and a negative-unate group for the pair,
       each with its own slowest side state in its ``when``.
     - ``tests/test_liberty.py`` on the writer and the side-state pick,
       and the recorded ``make liberty-check`` with no missing arc.
     - open: the writer and its tests are in place, but the Liberty view
       is not yet characterised on the second drawing, so no check has
       run (``signoff/pending``)
   * - R41
     - A replica of the slowest 0 column that pg would wait for reads as
       done before it has run after a settled sleep, because its bit line
       starts low.
     - serious
     - The replica was dropped for the held word lines of R39.
     - The short wake bench counts the edges of pg (``wake_pg_edges``,
       one at every corner).
     - covered: one edge of pg at all five corners and in all 80 samples
   * - R42
     - A replica with empty stack nodes finishes before a data column with
       charged ones when the address changes on the en edge.
     - serious
     - As R41.
     - The short wake bench changes the address on the en edge.
     - covered by the short wake bench, which steps from the complement
       address into word 4 on the en edge (``wake_zero_level``)
   * - R43
     - The area aim was below the sum of the drawn leaves.
     - minor
     - The second drawing is held to at most 1100 um2 by the project's
       row ``macro_area`` in ``signoff/macro.toml``, with the standard-cell
       build's 943 um2 as a stretch row.
     - ``macro_area`` on the top cell's LVS.
     - open: the outline is 1190.3 um2 after the first attempt (design
       note 36) and stays on ``signoff/pending``

