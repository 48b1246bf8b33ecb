=====================
Design review table
=====================

These tables answer the findings of *Design review of the first plan*, both
its first part and its part *Second review: the V-to-I converter and
start-up*. Each row gives a finding's failing case, its severity, the fix made
to the plan (with the section of *Visal architecture* that holds it), and the
test or run that covers it.

Finding 6 is covered, by the geometry checker, its tests and its two fault
entries. Findings 3, 5 and 7 are covered on the buffer's schematic: by the
buffer's rows in ``signoff run signoff/modulator.toml`` and by ``make sizes``.
Their rows after extraction wait for the buffer's layout. No other finding is
covered yet. The row of finding 8 notes what the primitives now offer towards
its fix. The single-device runs of ``make review-cases`` (decks in
``benches/review``) show two cases of the second review on the plan they were
found on. They measure no part of the new design. Where a row says *not yet
covered*, it names the rows of the open-items list (``signoff/pending``) that
track what will cover it. Rows keyed ``modulator:spec:ROW`` are specification
rows that ``signoff run signoff/modulator.toml`` judges; rows keyed
``visal:...`` are the project's own. The section *Third review* answers
findings 16, 17 and 21 to 23 of the third part, *Third review: stability and
mismatch of the V-to-I converter, and the comparator's rows*, and holds the
two readings of the buffer's compensation change. The section *Reviews of the
buffer's topology* at the end holds the two readings of the buffer made before
it was signed off on its schematic.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 28 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - **Replica current copy follows VIN.** The output PMOS's VSD runs from
       1.6 V to 0.2 V while the replica's drain sits at the timing node. With
       long channels the copy is −15 % at VIN1 = 0.2 V and +12 % at 1.6 V at tt
       (1/T nonlinearity 2.3 to 3.7 % of full scale). At 1.62 V and
       VIN1 = 1.6 V the output device is in triode with 20 mV across it and the
       replica carries 3 to 5 times its current.
     - high
     - Replica drains held at the buffer output by an auxiliary amplifier and
       a cascode; cascoded discharge mirror; idle-device minimum current of
       20 nA or less. The second review withdrew the regulated replica in
       favour of the copy loop of finding 9. *Visal architecture, section
       V-to-I converter.*
     - Not yet covered. Current-copy bench at tt and 1.62 V before layout
       (``visal:study:current_copy``); linearity and formula rows
       (``modulator:spec:linearity``, ``modulator:spec:formula_match``).
   * - 2
     - **Comparator delay enters each phase twice.** A 0.4 µA telescopic
       comparator trips 110 to 200 ns late at 0.1 V/µs. The overshoot is
       recovered in the next phase, so the period error at
       VIN1 = VIN2 = 1.6 V is about 4·td, 7.5 % at tt against a 3 % limit, and
       T_LOW moves 4 % over the VIN2 range.
     - high
     - Series resistor Rs with Rs·C equal to the delay, the comparators
       watching the node above it; a regenerative stage after the
       preamplifier; an explicit formula error budget. *Visal architecture,
       sections Comparator and latch, and Budgets.*
     - Not yet covered. Formula row at tt (``modulator:spec:formula_match``);
       crosstalk stretch row (``visal:bench:crosstalk``); comparator delay
       bench at 0.1 V/µs before the current budget is frozen
       (``visal:study:comparator_delay``).
   * - 3
     - **Right-half-plane zero of plain Miller compensation.** Where both input
       pairs conduct (tt, VIN = 0.45 to 0.5 V), gm_out/gm_in is 1 to 1.6, the
       zero costs 30 to 34°, and the loop with the resistor and replica load
       has 38 to 50° of margin against 55°. At ff, 125 °C, 1.62 V and
       VIN = 0.3 V the zero alone costs 40°.
     - high
     - Indirect (cascode) Miller compensation into the summing stage's cascode
       nodes. *Visal architecture, section Buffer.*
     - On the schematic, for the buffer's own loop. C1 and C2 (0.8 pF) run
       from OUT to A2 and B2, the sources of the output branch's cascodes,
       and C3 and C4 (65 fF, each in series with about 660 kΩ to OUT since
       the third review) from GP and GN to OUT keep the local loop through
       them stable. ``benches/bufloop.sp`` probes the loop with Tian's method
       at 0.05 V, 0.3 to 0.7 V by 50 mV and 1.75 V, at five corners and three
       supplies, and ``benches/settle.sp`` looks for sustained oscillation at
       rest and after a power-down release. In the sign-off run named in the
       README, the project's row ``buffer_phase_margin`` (at least 55°) held
       at 61.4° or more, ``buffer_gain_margin`` (at least 10 dB) at 12.73 dB
       or more and ``buffer_settling`` (at most 1 mV) at 0.001 mV or less. Not yet covered after
       extraction (``modulator:spec:buffer_phase_margin``), nor for the V-to-I
       converter's two loops (``modulator:spec:phase_margin``,
       ``visal:bench:loop``).
   * - 4
     - **Quiescent current over 8 µA at fs, 125 °C, 1.98 V, hidden by the
       simulator.** A PTAT beta multiplier grows 1.95 times (UT up 1.33, R down
       to 0.68 with res low and the kit's coefficients). ngspice ignores
       res_xhigh_po's tc1 and tc2 because the body is a voltage-dependent
       resistor, so sign-off sees only 1.56 times and would pass 6.7 µA where
       the kit predicts 8.4 µA. The budget also left out the resistor and
       mirror-input currents.
     - high
     - Bias flattened with a CTAT current to 1.3 times from 27 to 125 °C; a
       3.7 µA budget at tt; a 'tool:' row with a check script that applies the
       kit's coefficients; a quiescent bench that defines the subtracted currents
       and extrapolates to zero. *Visal architecture, sections Modulator,
       Simulation hazard: the resistor's temperature coefficient, and
       Budgets.*
     - Not yet covered. Temperature-coefficient check script with its own
       tests (``visal:study:tc_check``, standing in for the 'tool:' row
       ``visal:tool:res_xhigh_po_tc``); quiescent row at five corners and
       three supplies (``modulator:spec:quiescent_current``,
       ``visal:bench:quiescent``).
   * - 5
     - **The 4x class-AB mirror fault may not be caught.** With 0.3 µA of
       class-AB current per buffer, a mirror at four times its ratio gives 5.2
       to 6.1 µA at tt, under 8 µA at every corner unless the design sits on
       its budget.
     - high
     - One class-AB reference mirror for both buffers, with the stacks in weak
       inversion, so the output and replica currents follow the square of the
       ratio; the patched current computed at every corner when the buffer is
       sized; a miss is listed, never fixed by weakening the design.
       *Visal architecture, section Verification.*
     - Computed, and listed as a miss. ``make sizes`` prints the buffer's
       quiescent current at every corner as built and with MNRS and MPRS
       repeated to four units. The fault raised one buffer from 0.75 to
       0.88 µA to 1.50 to 1.75 µA (tt 0.81 to 1.65 µA), about 0.8 µA a buffer,
       so two buffers add about 1.7 µA to the 4.0 µA budget and the modulator
       stays under 8 µA at every corner. The output devices' stacks run in
       moderate inversion, so the output current without a load rises 4.5 to
       5.6 times (124 to 668 nA at tt), not sixteen. Each buffer still holds its own class-AB reference mirror
       (``visal:block:modulator:shared_classab_mirror``). The fault entry
       waits for the quiescent bench (``visal:fault:classab_mirror_4x``).
   * - 6
     - **Geometry checker can pass a deleted ring side.** A checker that looks
       for closed tap loops finds none in a U-shaped ring and reports nothing;
       merged metal can close a ring whose diffusion is cut; a dummy missing
       inside an array's perimeter is not at a row end.
     - medium
     - Expectations taken from the netlist and the design: every matched group
       and n-well inside a closed loop of tap diffusion, metal excluded; the
       dummy rule extended to array perimeters. *Visal architecture, section
       Primitives.*
     - Geometry checker (``visal/check/geometry.py``), run over every
       primitive by ``make check-geometry``. Its tests in
       ``tests/test_geometry.py`` on the layouts of
       ``tests/cases/geometry``: a U-shaped ring, a diffusion-only cut and a
       5 nm diffusion cut fail, a metal-only cut passes, a dummy removed from a
       row end and one removed from an array's edge fail, and an n-well without
       a closed loop fails. The fault entries ``pair_dummy_deleted`` and
       ``guard_ring_segment_deleted`` of ``signoff/primitives.toml`` were both
       caught in the sign-off run of 2026-12-21. One case stays a listed miss
       (``miss_split_group``, see the README).
   * - 7
     - **No headroom above the PMOS output gate at 125 °C.** The lvt output
       PMOS needs only 0.17 to 0.26 V of VSG at 100 nA at fs and ff, 125 °C,
       while a current source and a cascode above its gate need 0.21 V or
       more.
     - medium
     - The floating class-AB transistors double as the output branch's
       cascodes; the sizing script checks 125 °C at fs and ff. *Visal
       architecture, sections Buffer and gm/ID sizing.*
     - On the schematic, with a shortfall listed. The buffer keeps separate
       cascodes MP6 and MN6 on the output branch, because indirect
       compensation needs their sources (see *Reviews of the buffer's
       topology*). ``make sizes`` checks every stack at ss, −40 °C, 1.62 V, at
       ff, 125 °C, 1.62 and 1.98 V, and at fs, 125 °C, 1.98 V. It finds the
       output PMOS gate 2 mV short of MP4's and MP6's saturation voltages at
       ff and 61 mV short at fs, and exits 1
       (``visal:unmet:buffer_headroom_output_pmos``). MP6 then runs in its
       knee at idle. The static error held within 1.42 mV at every corner and
       supply, fs_hot_high at 1.62 V being the worst, in the sign-off run
       named in the README (item ``static_error/schematic``). Not yet covered after extraction
       (``modulator:spec:static_error``), nor by the quiescent row
       (``modulator:spec:quiescent_current``).
   * - 8
     - **MiM dummy rings break the area budget.** An 8 pF array with a dummy
       ring takes about 10,300 µm², and rings on the Miller capacitors push
       the macro to about 44,800 µm² against 40,000 µm².
     - medium
     - A dummy ring only where a ratio matters; the timing capacitor as five
       large units, optionally over the resistor strings. *Visal architecture,
       sections Primitives, Modulator and Budgets.*
     - Not yet covered. Area row (``modulator:spec:area``). The MiM array
       primitive draws its dummy ring only when asked. Five 30 by 30 µm units
       without a ring (``mim_w30_l30_g5_d0``, 9.1 pF from the kit's 2 fF/µm² and
       0.19 fF/µm) take 6,580 µm²,
       (area figure of ``signoff run signoff/primitives.toml`` on 2026-12-21).
       The 1:2:4 array of 5 by 5 µm units with its ring
       (``mim_w5_l5_g1x2x4_d1``) takes 2,205 µm² with the shielded lanes that
       hold its ratio (area figure of the same run on 2026-12-22).

Second review
=============

Findings 9 to 11 are also the three cases that a second reading of the plan
filed against the project. Each was run as the shortest simulation that shows
it, where a part exists to run it on. The V-to-I converter and the bias
generator are not built, so findings 9 and 10 were run on single
pfet_01v8_lvt devices standing for the withdrawn design's output PMOS and its
replica, and finding 11 could not be run.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 28 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - **At 1.62 V the copy rests on millivolts of amplifier offset.** At
       VDD = 1.62 V and VIN1 = 1.6 V the output PMOS and its replica carry
       0.8 µA with 20 mV across them, so each millivolt of auxiliary-amplifier
       offset moves the copy by 3 to 5 %, and a 3 mV offset by 9 to 15 %
       against the 2 % linearity limit. No row runs linearity with mismatch.
       Held: in ``make review-cases`` (``triode_copy_ss_cold.sp`` and
       ``triode_copy_ff_hot.sp``, run on 2026-12-21) a pfet_01v8_lvt of
       W/L = 2/1 or 10/1 at 0.8 µA and 20 mV moves by 4.3 to 4.9 % per mV at
       ss_cold and ff_hot.
     - high
     - The copy comes from a copy loop that forces the string's midpoint
       VIN/2 across RC = R/2 through a cascoded PMOS M1, copied by a matched
       cascoded M2, never from the buffer's output stage; linearity with 30
       mismatch samples at 1.62 V. *Visal architecture, section V-to-I
       converter.*
     - At schematic level, by the copy bench (``benches/copy.sp``, rows
       ``copy_error`` and ``copy_nonlinearity``) in ``signoff run
       signoff/modulator.toml`` of 2026-12-22 at 02:03: at VIN1 = 1.6 V the
       copy is within -0.145 % at ss_cold and -0.004 % at ff_hot (IOUT at
       0.6 V), and M1 and M2 stay in saturation. Still open: the linearity
       row (``modulator:spec:linearity``) and linearity with mismatch at
       1.62 V (``visal:study:linearity_mismatch_1v62``).
   * - 10
     - **The regulated cascode can't correct the copy at low VIN.** At tt,
       1.8 V and VIN1 = 0.2 V the output PMOS has 1.6 V across it, while the
       replica's drain can't go below the timing node (0.6 to 1.0 V). T_LOW
       follows the relative error, and its 0.5 % budget is 0.5 nA of 100 nA.
       Held: in ``make review-cases`` (``copy_vds_tt.sp``, run on 2026-12-21)
       a pfet_01v8_lvt set for 100 nA at 1.6 V carries 3.6 to 7.4 % less at
       1.2 and 0.8 V with L = 4 µm, and 12.5 to 28.8 % less with L = 1 µm.
     - high
     - The copied device and its copy are cascoded alike, so that their
       drains match at every VIN. *Visal architecture, section V-to-I
       converter.*
     - At schematic level, by the copy bench in the same run: at tt and
       VIN1 = 0.2 V the copy is 0.157 % high with IOUT at 0.6 V and 0.152 %
       with it at 1.0 V, and over 0.2 to 1.6 V it moves by less than 0.02 %
       between the two at every corner. Still open: the formula row at tt
       (``modulator:spec:formula_match``).
   * - 11
     - **No bench starts the circuit.** A beta multiplier has a stable state
       at zero current, and PD and a supply ramp both put it there. Every
       bench may start from the running operating point, so a start-up
       circuit too weak at ss, −40 °C and 1.62 V passes every row. Not run:
       the bias generator is not drawn, and the case needs it.
     - high
     - A startup bench at all five corners ramps VDD from zero, then asserts
       and releases PD, and requires the third LOW and HIGH times within 1 %.
       *Visal architecture, sections Modulator and Verification.*
     - Not built yet. The project's own row ``startup`` of
       ``signoff/modulator.toml`` (1 %), listed open as
       ``modulator:spec:startup``; its bench (``visal:bench:startup``); the
       bias generator (``visal:block:bias:schematic``).
   * - 12
     - **The copy loop oscillates.** With a gain of 9 to 20 after the
       amplifier and a pole at RC with 50 to 100 fF, its phase margin without
       compensation is 8 to 19°.
     - high
     - A pfet_01v8 gate capacitor of 2 to 4 pF at the M1 and M2 gates,
       returned to VDD; the copy loop probed at 0.2 and 1.6 V at every
       corner. *Visal architecture, section V-to-I converter.*
     - At schematic level, by the loop bench (``benches/loop.sp``, row
       ``phase_margin``, item ``phase_margin/schematic``), both loops
       from 0.2 to 1.6 V by 50 mV at three supplies and five corners. The copy loop, with MC (W = L = 20 µm) behind RZ (about
       50 kΩ), keeps 78.2° at its worst (sf_cold_high, 1.98 V, VIN 1.6 V),
       and the buffer loop 59.1° (fs_hot_high, 1.62 V, VIN 1.55 V), in
       ``signoff sim signoff/modulator.toml loop --schematic`` of
       2026-12-22 at 03:00. Still open: the row after extraction.
   * - 13
     - **The auxiliary amplifier's range fails at the hot corners.** At
       fs_hot_high and VIN1 = 0.2 V a pfet_01v8_lvt pair's source sits at
       0.25 V, below its load's 0.38 V; at ss_cold and VIN1 = 1.6 V the tail
       has 0.14 V.
     - medium
     - Complementary inputs into a folded cascode, a pfet_01v8 pair for the
       low end and an nfet_01v8_lvt pair for the high end, with headroom
       printed at VM = 0.1 and 0.8 V. *Visal architecture, section V-to-I
       converter.*
     - At schematic level. ``make sizes`` sizes the copy amplifier from
       ``design/copyamp/targets.toml`` and prints every stack at VM = 0.1
       and 0.8 V at ss_cold, ff_hot and fs_hot_high; the least headroom is
       47 mV. The copy bench in the run above holds the copy within 0.25 %
       at ff_hot and 0.64 % at fs_hot_high at VIN1 = 0.2 V, where VM is
       0.1 V.
   * - 14
     - **Steering the discharge copy starves its mirror.** The mirror's gate
       falls by 0.2 to 0.3 V in each LOW phase and recharges at the start of
       HIGH, which loses 0.85 to 1.7 % of T_HIGH.
     - medium
     - The mirror stays fed and only the outputs are steered, to a dump node
       that sources and sinks. *Visal architecture, section V-to-I
       converter.*
     - Not yet covered. Formula and crosstalk rows
       (``modulator:spec:formula_match``, ``visal:bench:crosstalk``); the
       steering (``visal:block:vtoi:output_steering``).
   * - 15
     - **The startup bench can misjudge the copy loop.** With the
       compensation capacitor to ground, M2 delivers about 30 times VIN/R for
       the first phases after a ramp, and a wrong state that persists gives
       the same periods early and late.
     - medium
     - The capacitor returned to VDD, M1 and M2 held off until the bias is
       up, and the periods also compared with a run started at the DC
       operating point. *Visal architecture, sections V-to-I converter and
       Modulator.*
     - Studied on the converter alone by ``benches/ramp.sp`` (``signoff sim
       signoff/modulator.toml ramp --schematic``, 2026-12-22): MC returns to
       VDD and G stays at VDD until the copy amplifier's bias is up. The
       copy still peaks at 3.4 to 6.4 times its settled value at
       VIN = 0.2 V, because the buffer's output sits near 1.0 V for about
       40 µs after the ramp, and settles within 1 % in 56 to 76 µs. Still
       open: the ``startup`` row (``modulator:spec:startup``,
       ``visal:bench:startup``).

Third review
============

The part *Third review* of *Design review of the first plan* ran the landed
schematics at crossings outside the locked corners, with mismatch, with loops
broken by a large inductor and capacitor, and with small steps. This table
answers its findings 16, 17 and 21 to 23, which concern the buffer's local
loop, the loop benches and the MiM array. The section *Third review: the copy
amplifier* answers findings 18 to 20 and 24 to 26. Finding 27 (the comparator)
is not answered yet, and its item stays open in ``signoff/pending``
(``visal:bench:comparator_residual``).

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 28 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - **The buffer's local loop is lightly damped.** At ss_cold, 1.62 V and
       VIN = 0.7 V the buffer loop has 4.6 dB of gain margin, and a 5 mV step
       rings at 3.6 MHz for about seven cycles. Held: before the fix,
       ``signoff sim signoff/modulator.toml bufloop --schematic`` and
       ``loop --schematic`` (2026-12-22) read 4.17 dB and 4.61 dB there, and
       the step bench read 8.31 % overshoot at 0.7 V and nine cycles at
       0.6 V.
     - high
     - R3 and R4 (six res_xhigh_po_0p69 segments of L = 35 µm, about
       660 kΩ) in series with C3 and C4 on the OUT side, and C3 and C4
       raised from 50 to 65 fF. Own rows ``buffer_gain_margin`` (bufloop)
       and ``gain_margin`` (loop, the lower of both loops), at least 10 dB
       at the five corners and three supplies. *Visal architecture, section
       Buffer.*
     - Items ``buffer_gain_margin/schematic`` and ``gain_margin/schematic``
       in ``signoff run signoff/modulator.toml`` of 2026-12-22 at 15:49 (SIGNOFF OPEN): 12.73 dB at worst (ff_hot, 1.62 V, VIN 0.3 V), from 4.17 dB before and
       11.87 dB at worst, on the copy loop (sf_cold_high, 1.98 V), with the buffer loop at 12.64 dB (ff_hot, 1.62 V, VIN 0.3 V), from 4.61 dB before. The step bench at every corner before and after (README,
       section Class-AB buffer). Still open after extraction
       (``modulator:spec:buffer_gain_margin``,
       ``modulator:spec:gain_margin``).
   * - 17
     - **The loop benches read only the first crossing.** With C3 and C4 at
       23 fF the buffer oscillates while the loop bench prints 68.1° and no
       gain margin.
     - high
     - Both decks write T of each input as a table, and
       ``python -m visal.loopbench`` reads every fall of |T| through unity
       and every −180° crossing. The phase margin is the least over the
       falls, the gain margin the least over the crossings below unity. An
       input whose |T| rises back through unity, or passes −180° at or above
       unity, has no margin, and the row fails.
     - ``tests/test_buffer_benches.py`` and ``tests/test_vtoi_benches.py`` on
       case netlists in ``tests/cases/buffer`` and ``tests/cases/vtoi``: a
       loop that rises back through unity (``loop_rises_back_at_700mv``,
       ``copy_loop_rises_back_at_1000mv``), a loop that passes −180° above
       unity (``loop_conditionally_stable``,
       ``buffer_loop_conditionally_stable``), gain margins of 9.9 and
       10.1 dB either side of the row, unequal margins in both orders, and
       missing or garbled tables.
   * - 21
     - **A MiM array can leave a unit unpaired.** Four groups of one unit
       were drawn on a 3 by 3 grid with one unit alone in the top row, 0.89 %
       ratio error at 12 µm units and 2.32 % at 5 µm.
     - medium
     - The grid search goes on to longer grids where no grid up to twice as
       long as wide pairs every unit outside the centre row, and a list that
       no grid pairs is refused with an error that names it.
       ``mim_w5_l5_g1x1x1x1_d1`` is drawn in one row inside its dummy ring.
     - ``mim_w5_l5_g1x1x1x1_d1`` in ``signoff/primitives.toml`` and in the
       rows ``mim_ratio_error`` and ``mim_coupling``: ratio error 0 % and no
       coupling (``signoff run signoff/primitives.toml`` of 2026-12-22,
       SIGNOFF PASS). ``tests/test_mim.py`` checks the four-unit list, every
       list of up to six groups of one to four units, and the refusal by
       name.
   * - 22
     - **The kit's two ngspice libraries disagree on the resistor.** A unit
       of two 170 µm segments is 1.073 MΩ in the combined library and
       0.986 MΩ in the other.
     - low
     - The README names the combined library that sign-off simulates with
       and gives both figures. The formula row will read R from the netlist
       that sign-off simulates.
     - README, section Sign-off. The formula row is not written yet
       (``modulator:spec:formula_match``, ``visal:bench:formula``).
   * - 23
     - **Larger C3 and C4 cannot meet both margin rows.** 150 fF gave
       10.7 dB and 57.9° at ss_cold but 6.8 dB at ff_hot and 55.5° at
       fs_hot_high.
     - high
     - A resistor in series with each of C3 and C4, chosen over the
       candidates below on both rows at the five corners and three supplies.
     - As finding 16, and the offset row with 30 mismatch samples
       (−8.82 to 9.01 mV at 3σ in the same run). With 30 mismatch samples
       at 1.62 V the buffer loop keeps 11.38 dB and 62.1° at least at tt,
       ss_cold and ff_hot (README, section Class-AB buffer).

The candidates below were each run on both loop benches at the five corners
and three supplies. Each cell gives the buffer loop's lowest phase margin and
lowest gain margin over all of them, first on the buffer's own bench
(``bufloop``), then inside the V-to-I converter (``loop``). The rows marked
*study* come from runs of both decks on candidate netlists with a script
that was not kept. The others are ``signoff sim signoff/modulator.toml
bufloop loop --schematic`` on 2026-12-22. The resistor's length is its total
over all segments, 3.15 kΩ/µm at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 12 20 20 18

   * - R3, R4 and C3, C4
     - Source
     - bufloop
     - loop, buffer loop
     - Kept
   * - none, 50 fF (as built)
     - sign-off sim
     - 60.4°, 4.17 dB
     - 59.1°, 4.61 dB
     - replaced
   * - 276 µm, 75 fF (the review's start)
     - study
     - 62.1°, 12.6 dB
     - 59.5°, 12.5 dB
     - no
   * - 276 µm, 60 fF
     - study
     - 61.4°, 12.7 dB
     - 59.5°, 12.4 dB
     - no
   * - 276 µm, 90 fF
     - study
     - 61.8°, 11.9 dB
     - 59.3°, 11.8 dB
     - no
   * - 276 µm on the GP and GN side, 75 fF
     - study
     - 61.8°, 11.2 dB
     - 59.1°, 11.1 dB
     - no
   * - 330 µm, 75 fF
     - study
     - 62.3°, 12.0 dB
     - 59.7°, 10.8 dB
     - no
   * - 230 µm, 60 fF
     - study
     - 61.3°, 12.6 dB
     - 59.4°, 12.9 dB
     - no
   * - 220 µm, 75 fF
     - study
     - 61.9°, 12.1 dB
     - 59.3°, 12.0 dB
     - no
   * - 250 µm, 55 fF
     - study
     - 61.1°, 11.9 dB
     - 59.6°, 12.1 dB
     - no
   * - 250 µm (10 × 25 µm), 65 fF
     - sign-off run
     - 61.5°, 13.04 dB
     - 59.39°, 12.96 dB
     - read by the first reading below, then shortened for area
   * - 210 µm (6 × 35 µm), 75 fF
     - sign-off sim
     - 61.9°, 11.97 dB
     - 59.24°, 11.89 dB
     - no
   * - 210 µm (6 × 35 µm), 65 fF
     - sign-off sim
     - 61.4°, 12.73 dB
     - 59.26°, 12.64 dB
     - built

The first reading below read the 250 µm candidate. The built version is 16 %
shorter, so that R3 and R4 fit the area budget as one string (494 µm² a
buffer against 500). A second reading then read the built version.

First reading (250 µm candidate)
--------------------------------

One reader who had no part in the change read the specification, the plan,
findings 16 and 17 of the third review and the change. It ran the benches and
its own cases with ngspice at the locked corners and at crossings outside them,
its fault figures with sign-off's start-up file. It read the 250 µm candidate
(ten segments of 25 µm a side, 65 fF), which differs from the built version
only in the resistor's length. It reported three faults.

.. list-table::
   :header-rows: 1
   :widths: 3 40 7 50

   * - No.
     - Fault and failing case
     - Severity
     - What was done
   * - 1
     - **static_error is not measured at fs_hot_high, 1.98 V.** The nodes of
       the R4 string carry no current at DC, and ngspice settles on a false
       solution there and stops on an overflow of the resistor's expression
       (``signoff sim signoff/modulator.toml static --schematic``). The old
       netlist runs clean in the same deck.
     - high
     - Every bench now clamps NC3, NC4 and the joins of R3 and R4 by name,
       as it clamps the load's nodes. The same hazard showed at GC in the
       copy bench of the 250 µm candidate (ff_hot, VIN = 1.2 V, GC near
       −1e15 V, a nonlinearity of 71 %), so the converter's benches clamp GC
       too. In the sign-off run of 15:49 the static error is measured at every corner and supply (1.42 mV at worst), and the copy bench's nonlinearity is 0.120 % at worst.
   * - 2
     - **About 31 fF at NC3 and NC4, or 33 fF at GP and GN, takes the gain
       margin below 10 dB.** With capacitance added to VSS at 1.62 V the
       buffer loop falls to 9.63 dB with 35 fF at NC3 and NC4 (ss_cold,
       VIN = 0.7 V) and to 9.85 dB with 35 fF at GP and GN (ff_hot,
       VIN = 0.3 V). One of twelve mismatch samples at ff_hot falls to
       9.91 dB with 20 fF at GP and GN. The kit's MiM model is a bare
       capacitor, so no schematic run sees the bottom plate's capacitance.
     - medium
     - Kept, and set as a budget for the buffer's layout, whose extracted
       netlist the two gain-margin rows will judge. For the built 210 µm version, 10, 20 and 30 fF at GP and GN give 11.65, 10.74 and 9.96 dB at ff_hot, and the same at NC3 and NC4 give 12.50, 11.70 and 10.90 dB at ss_cold. The layout may add at most 10 fF to ground at each of these nodes (README, section Class-AB buffer, and ``visal:block:buffer:layout``).
   * - 3
     - **The damping resistor's temperature coefficient is not simulated.**
       Two 25 µm segments simulate as 157.7 kΩ at −40, 27 and 125 °C. With the
       kit's coefficients R3 and R4 are 1.17 to 1.19 times the simulated value
       at the cold corners and 0.77 to 0.80 at the hot ones. The resistor alone
       keeps the rows (12.59 dB at least), but with 30 fF at NC3 and NC4 the
       gain margin falls to 9.04 dB at ss_cold and 8.96 dB at sf_cold_high.
     - medium
     - The hazard row ``visal:tool:res_xhigh_po_tc`` now names the damping
       resistors, and the layout budget of fault 2 is set for the cold
       corners.

The reader found no fault in these parts. Over crossings of the five
processes at −40 and 125 °C with resistors and capacitors both low and both
high at 1.62 V, and of ff and fs at −40 °C and ss at 125 °C at 1.98 V, the
buffer loop kept 12.34 dB and 63.6° at least. R3, R4, C3 and C4 at 0.8 and 1.2
times their values kept 11.97 dB and 62.6° at least. The step bench showed no
local ringing at any corner. Its largest overshoot was 6.02 % at fs_hot_high,
1.62 V, VIN = 1.5 V, where the outer loop's phase margin is lowest, with at
most one cycle above 10 % of the first. A large step from 0.3 to 1.5 V and back settled within 1 mV at most
1.07 µs later than the old netlist, with up to 14 mV more undershoot on the
fall. The peak ratio kept 12.87, the settling row 0.001 mV and the offset
9.01 mV at 3σ. The resistors follow the kit's pin order with their bodies on
VSS.

Second reading (built version)
------------------------------

A second reader who had no part in the change read the built version (six
segments of 35 µm a side, 65 fF) with the first reading's faults, the layout
budget of 10 fF and the project's figures. It ran ``signoff run
signoff/modulator.toml`` (100 simulations), the step and ramp benches at every
corner and supply, and its own cases with sign-off's start-up file, and could
show no fault.

The three faults of the first reading stand as follows on the built version.

.. list-table::
   :header-rows: 1
   :widths: 3 45 52

   * - No.
     - First reading's fault
     - Built version
   * - 1
     - False DC solution on the damping nodes
     - No run of the sign-off run, the step bench or the ramp bench logs an
       error, and every row has its 15 points. A 1 MΩ resistor from
       ``xdut.xbuf.nc3`` to ground pulled NC3 to 0.12 V, so the clamps reach
       the nodes they name.
   * - 2
     - About 30 fF of layout capacitance takes the gain margin below 10 dB
     - With 10 fF at each of GP, GN, NC3 and NC4, R3 and R4 scaled by the
       kit's temperature coefficients (1.16 at ss_cold, 0.77 at ff_hot) and
       the worst of 30 mismatch samples, the buffer loop keeps 10.06 dB on
       the loop bench (ff_hot, 1.62 V, VIN 0.3 V, sample 4) and 10.12 dB on
       its own bench. The budget holds, with 0.06 dB to spare. GP and GN bind,
       and NC3 and NC4 barely count at ff_hot.
   * - 3
     - The resistor's temperature coefficient is not simulated
     - Still so (``visal:tool:res_xhigh_po_tc``). One 35 µm segment
       simulates as 93.85 kΩ at −40, 27 and 125 °C. It breaks no row within
       the budget of fault 2.

The reader also reproduced the project's figures (12.73 dB and 61.4° on the
buffer's bench, 12.64 dB and 59.3° on the converter's buffer loop, 11.87 dB on
the copy loop, the capacitance sweep and the 30 mismatch samples at ff_hot) to
the printed digits. Over 40 crossings of the five processes at −40 and 125 °C
with every pairing of resistor and capacitor corners at 1.62 V, the buffer
loop kept 12.10 dB and 61.9°. One mismatch sample at ss_cold (sample 8) gives
the buffer loop 56.9° inside the converter at VIN = 1.55 V without any added
capacitance. No row samples the phase margin with mismatch.

Third review: the copy amplifier
================================

This table answers findings 18 to 20 and 24 to 26 of the part *Third review*
of *Design review of the first plan*, which concern the copy amplifier's
offset, the copy's nonlinearity under mismatch, the supplies of the copy rows
and the copy loop's load at RCT. The figures after the fix are from
``signoff run signoff/modulator.toml`` of 2026-12-22 at 21:10, and the README's
section V-to-I converter gives them in full. That run ended in SIGNOFF FAIL
because one mismatch sample of the copy bench gave no value, so
``copy_nonlinearity_mismatch`` is taken from a rerun of the bench with
stronger clamps (README, section V-to-I converter).

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 28 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - **The copy amplifier's offset counts twice and nothing judged it.**
       With 30 samples at tt the copy error at VIN = 0.2 V lay between 1.0
       and 25 %, and the offset had a sigma of 8.7 mV at VM = 0.1 V. Held:
       ``copyoffset`` on the netlists before the fix gives a sigma of
       17.1 mV referred to VIN at 0.2 V and 9.05 mV at 1.6 V (candidate
       *as_built* below), −53.2 to 49.6 mV at 3σ.
     - high
     - Own row ``copy_offset_3sigma``, (V(RCT) − V(VM))·(RA + RB)/RB at VIN
       0.2 and 1.6 V, 30 samples at tt, ss_cold and ff_hot, within ±12 mV
       at 3σ. The PMOS pair's tail doubled and the folding sources halved at
       the same total current, the pairs at 40 and 28 µm² a device, and the
       bottom mirror's units at W = 6 µm, L = 20 µm.
     - Item ``copy_offset_3sigma/schematic``: −11.18 to 8.29 mV at worst
       (ss_cold, VIN 1.6 V), −10.53 to 9.71 mV at tt and VIN 0.2 V.
       ``tests/test_copy_offset.py`` checks the bench on a known offset and
       the sigma against a hand calculation. Open after extraction
       (``modulator:spec:copy_offset_3sigma``).
   * - 19
     - **The copy's nonlinearity under mismatch.** M2/M1 had a sigma of
       4.1 % at VIN = 0.2 V and 2.6 % at 1.6 V, and the nonlinearity was
       above 0.5 % in 6 of 90 samples (worst 0.61 %).
     - medium
     - Own row ``copy_nonlinearity_mismatch``, every one of 30 samples at tt,
       ss_cold and ff_hot within 0.5 %. M1 and M2 from 3/4 to 6/8 µm (four
       times the area at the same W/L, so the same gm and headroom).
     - Item ``copy_nonlinearity_mismatch/schematic``: 0.495 % at worst
       (ss_cold, sample 3), 0.306 % at tt and 0.177 % at ff_hot, against
       0.620 % at worst before on the same seeds.
   * - 20
     - **The copy rows ran at each corner's own supply.** At fs, 125 °C and
       1.62 V BOUT was 5.1 mV low at VIN = 1.6 V and the nonlinearity
       0.27 % against 0.12 % reported.
     - medium
     - ``copy_error`` and ``copy_nonlinearity`` at 1.62, 1.8 and 1.98 V.
     - Items ``copy_error/schematic`` and ``copy_nonlinearity/schematic``:
       0.058 % at worst (tt, 1.98 V) and 0.273 % at worst (fs_hot_high,
       1.62 V). The low BOUT at 1.62 V is the buffer's output
       headroom (``visal:unmet:buffer_headroom_output_pmos``).
   * - 24
     - **Offset and copy-loop margin conflict.** Pairs of 20 µm² left the
       copy loop 51.5° with 100 fF at RCT, and 40 µm² 36.7°.
     - high
     - MC from 20 to 56 µm wide (L = 20 µm) and RZ from 16 to 52 µm long,
       chosen over the candidates below, with the mirror's pole-zero pair
       put well below the crossover.
     - Items ``phase_margin/schematic`` and ``gain_margin/schematic`` with
       100 fF at RCT: the copy loop keeps 58.2° (sf_cold_high, 1.8 V, VIN
       1.45 V) and 12.14 dB (sf_cold_high, 1.98 V, VIN 1.6 V) without the
       resistor's temperature coefficients. With the kit's coefficients it
       fails 55° at sf_cold_high (``modulator:spec:phase_margin``). Not
       sampled with mismatch (``visal:unmet:copy_loop_margin_mismatch``).
   * - 25
     - **The join of RCT and CFB is in no extraction of the converter.**
       Pairs of 20 µm² read 63.4° without it and 51.5° with its 100 fF.
     - high
     - ``benches/loop.sp`` holds 100 fF from RCT to ground at every corner
       and supply, for both margin rows. The modulator's layout is to
       replace it with the join's extracted capacitance.
     - The loop bench; ``visal:block:modulator:layout``.
   * - 26
     - **A mismatch row at tt only would pass a failing corner.** Sample 3
       gave 0.414 % at tt and 0.590 % at ss_cold.
     - medium
     - ``copy_nonlinearity_mismatch`` at tt, ss_cold and ff_hot, and
       ``copy_offset_3sigma`` at the same three corners.
     - As findings 18 and 19.

Finding 5 of the issue that filed these findings, M2C out of saturation at
VIN = 0.2 V with IOUT at 1.0 V at ff_hot and at fs, 125 °C, 1.62 V, is
answered by a wider cascode-bias stack (W = 0.42 to 0.6 µm), which lifts ICASC.
The cascode bench prints the room of M2C and M2 above saturation at both
ends of the range (README, section V-to-I converter).

Candidates
----------

Each candidate below is a set of changes to the netlists before the fix,
listed in ``scripts/copy_candidates.toml``. Each was run with the offset bench
(30 samples at tt, VIN 0.2 and 1.6 V) and with the copy loop alone with 100 fF
at RCT (``scripts/copy_loop_study.sp``, VIN by 100 mV) at the five corners and
at 1.62 and 1.98 V, and for the last two also at 1.8 V. The runs were made
during the study by a harness of which ``scripts/copy_study.py`` is the kept
form. The kept script was then run on the candidates *as_built* and *bias* in
full, on *bias_long_m1* for its offset and on *first_reading* (under an earlier
name), and reproduced the figures below to the printed digits. The margins are the least over
the corners and supplies run, and are read by 100 mV, so the loop bench by
50 mV reads them a little lower.

.. list-table::
   :header-rows: 1
   :widths: 22 40 18 20

   * - Candidate
     - Change
     - Offset sigma at VIN, tt (0.2 / 1.6 V)
     - Least phase and gain margin
   * - as_built
     - none
     - 17.1 / 9.05 mV
     - 61.3°, 15.27 dB
   * - bias
     - PMOS tail four units, folding sources one a side
     - 8.94 / 6.34 mV
     - 44.4°, 8.14 dB
   * - bias_long_m1
     - and M1, M2 at 3/16 µm
     - 8.94 / 6.34 mV
     - 63.7°, 12.87 dB
   * - bias_long_mirror_pair
     - and mirror units 1/20 µm, PMOS pair 20/2 µm
     - 3.66 / 3.27 mV
     - 37.1°, 9.63 dB
   * - wide_mirror_rz100
     - mirror 8/20 µm, MC 28 µm, RZ 100 µm
     - 3.00 / 2.92 mV
     - 60.7°, 12.0 dB
   * - m1_6_8_rz80
     - M1, M2 back to W/L = 0.75 (6/8 µm), RZ 80 µm
     - 3.00 / 2.92 mV
     - 51.6°, 8.7 dB
   * - mc48_rz60
     - MC 48 µm, RZ 60 µm
     - 3.00 / 2.92 mV
     - 60.3°, 11.15 dB
   * - first_reading
     - mirror 6/20 µm, cascode-bias stack 0.6/16 µm
     - 3.03 / 2.94 mV
     - 61.6°, 11.1 dB
   * - nmos_pair_10
     - NMOS pair 10/2 µm
     - 3.54 mV at ss_cold, 1.6 V
     - 58.5°, 10.88 dB
   * - chosen
     - NMOS pair 14/2 µm, MC 56 µm, RZ 52 µm
     - 3.24 mV at ss_cold, 1.6 V
     - 58.6°, 12.14 dB

M1 and M2 at 3/16 µm gave the loop the most margin, but took G to 0.15 V at
ss_cold, 1.62 V and VIN 1.6 V, below the copy amplifier's output swing, and M2
out of saturation. They went back to W/L = 0.75 at four times the area. The
mirror at 4/20 µm gave the same offset as at 6/20 µm, but its pole-zero pair
sat near the crossover at sf_cold_high, 1.98 V, where a longer RZ took the
phase margin from 57.5 to 44.1°. Folding sources of 4/16 µm, tried against
the first reading's fault, took the phase margin to 11.3°, and sources of
8/16 µm halved the offset at ss_cold and VIN 1.6 V but left 53.6°. Neither was
kept.

Readings of the change
----------------------

Two readers who had no part in the change each read the specification, the
plan's section Budgets, findings 18 to 20 and 24 to 26 and the built netlists,
ran the benches and their own cases with ``signoff sim`` at the worst corners,
and reported only faults they could show. The first read the candidate
*first_reading*, the second the candidate *nmos_pair_10* (MC at 48 µm, RZ at
60 µm and the NMOS pair at 10/2 µm). Neither read *chosen* itself.

.. list-table::
   :header-rows: 1
   :widths: 3 45 52

   * - No.
     - Fault
     - Answer
   * - 1
     - First reading: ``copy_offset_3sigma`` failed at ss_cold and VIN 1.6 V
       (−20.3 to 20.8 mV), where the PMOS pair is cut off at VM = 0.8 V on
       1.62 V. The study had drawn mismatch at tt only.
     - The row now draws its samples at tt, ss_cold and ff_hot, and the
       NMOS pair grew to 14/2 µm: −11.18 to 8.29 mV. The second reading
       found the folding sources MP3A and MP4A to carry most of that offset
       (their threshold reaches the input at 1.12 times, the pair's at 1),
       and on that version another set of seeds gave −10.94 to 11.48 mV.
       The built version was run on the row's seeds only, so it holds
       with little margin and no second set.
   * - 2
     - First reading: the copy loop recovers three to four times more slowly
       after a PD release or a step of VIN, because the folding sources were
       halved and MC grew. The second reading measured 95.5 µs to 1 % after
       a PD release at ss_cold, 1.62 V, VIN 1.6 V, against 62.5 µs before,
       and 37.5 against 15.3 µs after a step from 1.6 to 0.2 V, with 1.5 %
       of overshoot.
     - Not fixed. The start-up row, on the modulator, is to judge it
       (``visal:study:copy_loop_recovery``).
   * - 3
     - First reading: MC at 48 by 20 µm is over the plan's compensation row
       of 28 by 20 µm, though the total area balances.
     - MC is now 56 by 20 µm. The README sets the converter's gate area
       against both of the plan's rows: about 104 µm² over a converter,
       inside the area row's margin.
   * - 4
     - Second reading: with 30 mismatch samples at sf_cold_high the copy
       loop's phase margin fell to 51.3° at 1.8 V (7 of 30 samples under
       55°) and 52.1° at 1.98 V, with MC at 48 µm and the NMOS pair at
       10/2 µm.
     - MC at 56 µm and RZ at 52 µm lowered the crossover. The same 30 samples at
       sf_cold_high and 1.8 V, on the copy loop alone by 100 mV, now give
       54.31° in one sample (12) and 56.31° or more in the rest, with
       13.08 dB at least. No row samples the loop with mismatch, and the item
       stays open (``visal:unmet:copy_loop_margin_mismatch``).
   * - 5
     - Second reading: ``copy_nonlinearity_mismatch`` at ss_cold is 0.498 %
       in sample 3, against 0.5 %.
     - Sample 3's nonlinearity comes mostly from the buffer: its offset
       moves by 4.0 mV between VIN 0.2 and 0.45 V as its input pairs hand
       over, and falls by 5.4 mV at VIN 1.6 V, where its output is short
       of headroom on 1.62 V (``visal:unmet:buffer_headroom_output_pmos``).
       With the NMOS pair at 14/2 µm it reads 0.495 %, and the row holds
       with that little margin.

Both readings found sound: the cascode bias (M2C saturated at every corner
with 36 mV at least, at ff_hot and 1.62 V), the supply current (the copy
amplifier's current is unchanged), the copy loop's nominal margins at
ss_cold on all three supplies, and at 125 °C with ss and sf at 1.98 V
(71.7° or more).

Notes that close with little margin
===================================

These stay in the plan as they are (*Design review of the first plan*, the
notes after its findings table).

Offset budget
   The kit's Pelgrom coefficient for pfet_01v8_lvt is about 10.9 mV·µm, so a
   20 µm² PMOS input pair alone gives σ of 2.9 mV, and mean plus three sigma
   near 9 mV where only that pair conducts, against the 12 mV limit. The
   summing stage's current sources are sized inside what is left. *Visal
   architecture, section Buffer.* Covered on the buffer's schematic: the
   summing sources needed far more area than the pair (see *Reviews of the
   buffer's topology*), and the offset row held at −8.82 to 9.01 mV in the
   sign-off run named in the README (item ``offset_3sigma/schematic``). Not
   yet covered after extraction (``modulator:spec:offset_3sigma``).

Power-down leakage
   Every lvt device has L ≥ 1 µm unless its leakage is budgeted: at
   L = 0.35 µm pfet_01v8_lvt leaks about 3.4 nA/µm at 27 °C and 1.5 µA/µm at
   125 °C. *Visal architecture, section Device cells.* Covered by the
   power-down stretch row (50 nA at 27 °C) and the quiescent row at the hot
   corners once their benches exist (``visal:bench:powerdown``,
   ``modulator:spec:quiescent_current``).

CI time
   The short forms must fit 60 minutes on a 2-core machine, and every ngspice
   start costs about 5 s of model loading, so each fault re-runs only the row
   it targets and no fault re-runs the long modulator transients. *Visal
   architecture, section Verification.* Partly covered: the buffer's five
   benches and the V-to-I converter's copy and loop benches ran at every
   corner in 255 s of sign-off on 8 cores, and the whole of ``.ci/run`` took
   788 s, in the clean-clone CI run at commit 303b8fd on 2026-12-22. The
   modulator's benches and the faults do not exist yet to time (the
   ``visal:bench:...`` and ``visal:fault:...`` rows).

Static-error range above a 1.62 V supply
========================================

The static-error row keeps its 3 mV limit over inputs from 0.05 to 1.75 V. Its
bench applies no input above VDD − 50 mV, so at a 1.62 V supply the inputs from
1.57 to 1.75 V, which lie above the supply, are not applied, and that part of
the range is listed as unmet (``visal:unmet:static_error_above_vdd``). At 1.8 V
and 1.98 V the whole range lies at or below VDD − 50 mV. The linearity row keeps 0.2 to 1.6 V at
every corner, including 1.62 V, where the regulated replica of *Visal
architecture, section V-to-I converter* is the design's attempt at it. Neither
is covered yet (``modulator:spec:static_error``,
``modulator:spec:linearity``).

Reviews of the buffer's topology
================================

Two readings of the buffer were made before it was signed off on its
schematic, each by a reader who had no part in the design. Each read the
specification, the plan and findings 3, 5 and 7, worked its cases with short
ngspice runs of the kit devices at the worst corners, and reported only faults
it could show. The first read a trial netlist, the second the revision that
answered it.

The buffer departs from the plan in one point, and both readings found the
departure sound. The plan lets the class-AB transistors double as the output
branch's cascodes (finding 7). With the class-AB pair in place of the cascodes,
the only nodes left on the output branch are GP and GN, so the Miller
capacitors would go back to plain Miller compensation. The first reading built
that topology: its phase margin was 23 to 46°, and its static error was −163
to −414 mV at VDD − 50 mV. The buffer therefore keeps separate cascodes MP6 and
MN6, and meets finding 7 by sizing, with the shortfall listed
(``visal:unmet:buffer_headroom_output_pmos``).

First reading (trial netlist)
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 40 7 50

   * - No.
     - Fault and failing case
     - Severity
     - What was done
   * - 1
     - **Offset fails.** 30 samples at VIN = 0.1 V gave 3σ bands of ±22 mV
       at tt and ±42 mV at ss_cold. The summing sources had more gm than the
       PMOS input pair.
     - high
     - Larger units (top pfet_01v8 W = 8, L = 8 um, three a side; bottom
       nfet_01v8 W = 3, L = 8 um, three a side), a pfet_01v8_lvt input pair
       of W = 20, L = 4 um, L = 2 um cascodes, and a 75 nA branch. The row
       ``offset_3sigma`` held at −8.82 to 9.01 mV on the schematic.
   * - 2
     - **Cascode bias leaves the summing sources in triode when cold.** MP3
       and MP4 had 12 to 21 mV at ss_cold, and the static error reached
       4.43 mV there.
     - high
     - MPC0 is set by simulation (pfet_01v8, W = 1.5 um, L = 16 um). MP3 and
       MP4 now have 70 mV or more at ss_cold, and every source stack of
       ``make sizes`` holds at every corner.
   * - 3
     - **The narrow output PMOS fails the top of the range at 125 °C**, and
       ngspice hides it because it ignores the resistor's temperature
       coefficient.
     - high
     - MPO is pfet_01v8_lvt W = 1 um, L = 2 um, as the reader proposed. On
       the revision, the second reading found the static error within
       1.28 mV with the coefficient applied.
   * - 4
     - **The 4x class-AB fault is not caught**, and each buffer holds its own
       class-AB mirror where the plan shares one.
     - high
     - Listed (``visal:fault:classab_mirror_4x``,
       ``visal:block:modulator:shared_classab_mirror``); see finding 5.
   * - 5
     - **Ratios set by width are wrong**, because the kit's models are binned
       by width (pfet_01v8 W = 9 against W = 3 um gives 1.87, not 3).
     - medium
     - Every ratioed device is a set of repeated unit instances.
   * - 6
     - **The PMOS class-AB reference is short of headroom** at sf, −40 °C,
       1.62 V (MNRS had 59 mV).
     - low
     - The second reading found MNRS at 110 mV or more in that case.
   * - 7
     - **The floating current source never conducts.**
     - low
     - Removed.

Second reading (revision)
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 40 7 50

   * - No.
     - Fault and failing case
     - Severity
     - What was done
   * - 1
     - **The output stage oscillates.** From the operating point with no
       stimulus, 78 of 130 cases (five corners, three supplies, inputs 0.05 to
       1.75 V) grew into a 3 to 6 MHz oscillation, 3.1 MHz and −464 to
       +768 mV at tt, 1.8 V, 0.9 V. It is a local loop from OUT through C1 and
       C2, the cascodes and the output devices, and opening the outer loop
       does not stop it.
     - high
     - C3 and C4 (50 fF) from OUT to GP and GN. With them all 85 cases of
       inputs 0.3 to 1.75 V at every corner and supply held still from the
       operating point, in a run made before MPC0 was widened. In the sign-off
       run named in the README the project's row ``buffer_settling`` held at
       0.001 mV or less at every corner and supply, after a power-down
       release too.
   * - 2
     - **Sign-off passes the oscillating buffer.** The loop probe reads its
       margin at the first unity crossing, which says nothing about a local
       loop, the class-AB bench's 10 pF hides it, and the static and offset
       benches are DC runs.
     - high
     - The bench ``benches/settle.sp`` and the row ``buffer_settling`` were
       added. Its cases in ``tests/test_buffer_benches.py`` include a quiet
       follower and two ringing cases whose worst falls at the low and at the
       high input.
   * - 3
     - **The 4x class-AB fault is missed at every corner.** Each buffer's
       current rises by 0.64 to 0.86 µA, and the NMOS output device's by 7.2
       times, not 16.
     - medium
     - Listed; see finding 5.

The second reading also found sound: the static error with the resistor's
coefficient applied (1.28 mV at worst), the offset over 300 seeds (a 3σ band of
−7.8 to 8.1 mV at 0.05 V), the cascode bias (79 mV or more on every summing
source), the bias branches, the power-down current at 27 °C (3.7 nA a buffer)
and the return to the operating point after a power-down release. It found the
mirror pole at D1 (0.69 to 0.77 pF of gate) costly, at 7 to 22° of margin,
though no row fails on it. It did not check layout, offset away from tt, slew,
noise or start-up from a supply ramp. The model-bin check of MPC0 that led to
W = 1.5 um was found after it, by a run with ngspice's model check on
(``visal:tool:model_check``).

Reviews of the V-to-I converter
===============================

Two readings of the V-to-I converter and its copy amplifier were made before
they were signed off on their schematics, each by a reader who had no part in
the design. Each read the specification, the plan's sections V-to-I converter
and Budgets and findings 9, 10, 12, 13 and 15, ran the benches and its own
cases with ngspice at the worst corners, and reported only faults it could
show. The first read a trial netlist in which MC (W = 24 µm, L = 20 µm) sat
directly on G, the second the revision that answered it.

The converter departs from the plan in three points. The string and RC return
through the pins STRB and RCB, so that the benches read each unit's current,
and the modulator ties them to VSS. Each 1 MΩ unit is two segments of
L = 170 µm, the segment of the library's string cell, which gives 1.07 MΩ at
tt. RZ (about 50 kΩ) in series with MC is added to the plan's compensation,
which brings the two converters' compensation to about 1,077 µm² as drawn
against the budget's 1,000 µm² (second reading, finding 6), with the macro
still near 35,700 of 40,000 µm².

First reading (trial netlist)
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 40 7 50

   * - No.
     - Fault and failing case
     - Severity
     - What was done
   * - 1
     - **The loop bench gives no margin at 1.62 V and 125 °C.** At
       VIN = 1.6 V the buffer's output PMOS has 20 mV across it and the buffer
       loop has no unity crossing at ff and fs, 125 °C, so no ``pm_deg`` is
       printed; at ss, −40 °C it reads 102° with a loop gain of 3.4.
     - high
     - A wider MPO was tried and left out, because it raised the static
       error at fs_hot_high to 2.6 and 3.9 mV. A 40 dB rule on the loop gain
       at 1 Hz was added, and withdrawn after the second reading (its
       findings 1 and 2).
   * - 2
     - **The input steps miss both loops' worst cases.** Both pairs of the
       copy amplifier conduct near VIN = 0.9 to 1.4 V; a 50 mV sweep found
       69.0° where the bench read 75.2° (ss, −40 °C, 1.62 V).
     - medium
     - Both loops are stepped by 50 mV from 0.2 to 1.6 V.
   * - 3
     - **The copy loop's margin is thin at sf_cold_high**: 59.7° at 1.98 V,
       VIN = 1.6 V, about 4° lost for every 25 fF added at RCT.
     - medium
     - RZ (res_xhigh_po_0p69, L = 16 µm) in series with MC, and MC reduced
       to W = L = 20 µm. The copy loop keeps 78.2° at its worst, and 68.4°
       with 50 fF added at RCT and 20 fF at G.
   * - 4
     - **MC takes more area than its budget row** (480 µm² of gate, about
       1,170 µm² for two).
     - low
     - MC is W = L = 20 µm, 400 µm² of gate (974.6 µm² for two as drawn).

Second reading (revision)
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 40 7 50

   * - No.
     - Fault and failing case
     - Severity
     - What was done
   * - 1
     - **At 1.62 V the row has no figure at all.** With the 40 dB rule no run
       at 1.62 V printed ``pm_deg``, so 400 fF added at RCT (copy loop at
       51.6°) went unseen; the buffer's lowest margin, 59.1° at fs_hot_high,
       1.62 V, VIN 1.55 V, was hidden.
     - high
     - The rule was withdrawn. The margin is read at every input where the
       loop crosses unity; the phase_margin row now reads 59.1° there.
   * - 2
     - **The 40 dB rule rejects stable loops.** At 1.62 V and VIN = 1.6 V the
       buffer loop stays below unity at ss and fs (26.5 and 26.7 dB of gain
       margin) and crosses with 77.5 to 137.5° elsewhere.
     - medium
     - An input where the loop stays below unity at every frequency is
       counted as stable and reported (``uncrossed_buf``); the listed miss
       was withdrawn and MPO kept at W = 1 µm. The bench's case
       ``copy_loop_grows_with_vin.spice`` shows the rule.
   * - 3
     - **The bench reads phase margin only.** The buffer loop has 4.6 dB of
       gain margin at ss, −40 °C, 1.62 V, VIN 0.7 V; a 10 mV step rings at
       3.3 MHz with 7.1 % overshoot.
     - low
     - The bench prints the gain margin at the first −180° crossing
       (``gm_buf_db``, ``gm_copy_db``), with a three-pole case worked in
       closed form. No row reads it, because the plan sets no gain-margin
       figure; the buffer's 4.6 dB stands as a weakness to look at before
       its layout.
   * - 4
     - **After a VDD ramp the copy reaches five times VIN/R at
       VIN = 0.2 V**, because the buffer's output sits near 1.0 V for about
       30 µs after the bias arrives.
     - low
     - Printed as the ramp study in the README. The startup bench's pending
       row (``visal:bench:startup``) now asks for VIN1 = VIN2 = 0.2 V too.
   * - 5
     - **MC gives 1.7 to 2.7 pF at its operating points**, below 2 pF at low
       inputs, because its gate sits one VSG below VDD.
     - low
     - Kept: the plan counts a gate of W = L = 20 µm as 3 pF, and the loop
       has 84° or more where MC is below 2 pF. The README gives both figures.
   * - 6
     - **RZ takes the compensation past its 1,000 µm² row** (1,077 µm² for
       two converters as drawn).
     - low
     - Recorded above as a departure from the budget; the area row is
       judged on the modulator's layout.

