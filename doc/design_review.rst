Design review
=============

The plan was reviewed before design by reviewers who had no part in it and worked
concrete cases through it. The table keeps each finding, its failing case, the fix
in the design and the test or run that covers it. A test named "later" belongs to a
part of the design that is not built yet and is listed in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 30 33

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At slow_hot a design at the plan's first GBW floor held 0.19 % to 0.44 % of a
       full-scale step at the sampling instant, and the D = 0 short was never settled.
     - serious
     - Gap 1 ns to 2 ns, early lead 0.3 ns to 0.5 ns, at least 80 ns to the sampling
       instant. Phase margin 70 degrees at slow_hot as the target, GBW at least 52 MHz
       on the schematic. Input, residue and short switches under 1 kohm at slow_cold.
     - ``settling`` bench (full-scale step from the opposite end and a D = 0 step, read
       on the held charge at the sampling instant and on the output at 80 ns), ``loop``
       bench at slow_hot, ``phases`` bench for the gap and lead.
   * - R2
     - With the capacitors open at DC the summing nodes and the CMFB float, so .ac
       linearises an op-amp in triode and .noise reads kT/C alone.
     - serious
     - Bench-only 1 Tohm paths give the summing nodes vcmi and the CMFB its clocked
       state. Noise is integrated from 1 kHz.
     - ``loop`` and ``noise`` benches fail unless the output CM is within 5 mV of vcm,
       the summing nodes within 10 mV of vcmi and every op-amp device is saturated.
   * - R3
     - One CMFB refresh a clock with a refresh ratio of 1/4 left 94 mV of CM error at
       step 1 after a start from the operating point.
     - serious
     - CMFB refreshed in both phases with refresh capacitors of at least a third of the
       sense capacitors. Transient benches wait 15 half-periods before a measured step.
     - ``convert`` prints the output CM error at the start of h15 at every corner;
       ``startup`` runs from a supply ramp and from the operating point.
   * - R4
     - The mux left vin while D1 was still being decided, so c = 873 converted to 767.
     - serious
     - The mux selects vin from phi1's rise in h0 to phi2's rise in h15, so the
       comparator inputs hold from the latch clock's rise to the capture.
     - ``test_decision_path`` (comparators, mux and clock_phases at slow_cold and
       fast_cold, vin_d = +/-0.35 V against a held -/+0.5 V, and the mirror case for
       D10), and ``convert`` at c = 873 and 150.
   * - R5
     - The comparator reset began on the capture edge, and at fast_cold every decision
       read 00, so c = 873 converted to 511.
     - moderate
     - The latch clock falls at least 0.3 ns after the capture edge.
     - ``phases`` bench prints the capture-to-reset margin; ``test_decision_path`` prints
       it at slow_cold and fast_cold.
   * - R6
     - At slow_hot the gain terms of the plan added to 0.111 % against 0.1 %.
     - moderate
     - Budget 0.04 % for 1/(A beta), 0.03 % for settling, 0.02 % for summing-node
       coupling and 0.01 % to spare.
     - ``residue`` bench at every corner on the extracted core, with each input
       converted twice and the gains read from the second; at slow_hot the same
       conversions once more at a quarter of the clock rate (static_gain_err_*),
       judged by the same row.
   * - R7
     - With Cc = 1 pF the noise row read 167 uV, and 50 V/us a side at 2 pF needed
       930 uA.
     - moderate
     - Cc of at least 1.5 pF, set by noise, slew 30 V/us a side, about 500 uA in the
       op-amp.
     - ``noise`` bench at slow_hot, ``settling`` from the opposite end, ``power`` at
       typical.
   * - R8
     - Power, start-up, mismatch, faults and the model's characterisation brought CI
       near 29 minutes on eight cores.
     - moderate
     - One slow_cold conversion is timed before the other benches, conversions stay
       under 4 CPU minutes, start-up runs without the logic for at most 2.5 us, other
       runs under 1 CPU minute.
     - CPU time of every run in ``doc/verification.rst`` and CI wall time.
   * - R9
     - After vin_d = +0.6 V the clipped hold leaves charge on the summing nodes that
       shifts r1 of the next conversion (c = 523) by 4.6 LSB.
     - moderate
     - An NMOS pair resets both summing nodes to vcmi in the gap before step 1, and
       pair B stays on the summing nodes through the gaps inside the track. The
       shift is 1.7 mV at fast_cold (schematic) against 0.5 mV, open after three
       attempts (see the design failures) and listed in ``signoff/pending``.
     - ``residue`` bench case with a clipped hold, then step 1 at c = 523, against the
       same step after an in-range hold, at slow_cold and fast_cold.
   * - R10
     - Inputs a quarter LSB above a bin edge put r8 exactly on a threshold.
     - moderate
     - Inputs at the bin centres, vin_d = ((c + 0.75)/512 - 1) x 0.5 V.
     - ``test_adc_control`` converts bin centres through the RTL; the logic bench at
       the centre and +/-0.45 LSB comes with the model (later).
   * - R11
     - A swapped Cs and Cf unit leaves LVS clean and no figure moved.
     - moderate
     - The planted layout fault wires one Cs unit of pair A to Cf's node.
     - lvs of the drawn core with ``tests/faults/layout_cs_to_cf.patch`` applied
       fails, the ``[[fault]]`` entry of ``signoff/mdac_core.toml``. A Cs unit left
       out of schematic and layout alike (``capacitor_miscount.patch``) keeps LVS
       clean and fails residue_gain at the typical corner (the project's row
       residue_gain_typical), a ``[[fault]]`` of ``signoff/oshcyc.toml``.

Findings on the phase-generator timing
--------------------------------------

The timing of the phase generator and the conversion control (see Timing of the
phase generator) changed against the plan: ``track`` moved to the edges that start
h14 and h23 and is retimed on both clock edges, and captures stop inside the track so
that pair B keeps D10. A reviewer who had no part in the change worked it through
edge by edge and ran the RTL in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Capture latches open at the early fall let the comparators' reset state and
       then the new decision reach the reference drives while the amplify phase is
       still on for its last 0.4 ns (c = 640 off by 3 to 9 codes, vrefp shorted to
       vrefn through the reference and short switches).
     - serious
     - The capture latches open at the main fall of the ending phase and close at
       the next phase's rise.
     - ``phases`` bench (decode errors and glitches at every corner) and ``convert``.
   * - T2
     - The hold time of dec_up and dec_dn at the logic, on the edge that ends each
       amplify phase, was bounded by nothing.
     - moderate
     - T1 moves the earliest change of the decisions past the main fall. The flow
       must set that time as the minimum input delay of dec_up and dec_dn and a
       matching minimum output delay on track.
     - The flow's hold check (later, with the flow).
   * - T3
     - ``return`` inside a function stops the flow's standard front end.
     - moderate
     - The functions assign their result to their own name.
     - Yosys ``read_verilog -defer -sv`` reads the RTL (149 cells); the flow run comes
       later.
   * - T4
     - A comparator that resolves exactly as the capture closes makes a_zero turn on
       with the phase and a_up a latch delay later, shorting vrefp to vrefn for that
       time. The code stays right.
     - minor
     - The capture latches close on the next phase's gate output, the decode is one
       gate deep, and a gate chain turns the reference drives on 0.21 ns (fast_cold)
       to 0.54 ns (slow corners) after the phase rise. A comparator that resolves
       within about 40 ps of the latch's setup edge can still leave it metastable
       past the wait (no margin between the zero and the up switch, 70 ps of overlap
       at worst in a 10 ps sweep at slow_cold).
     - ``phases`` bench (ref_delay and every break-before-make margin at every
       corner). A sweep of the comparator's resolution time across the capture edge
       at slow_cold and fast_cold, run once outside CI.
   * - T5
     - mux_vin opened and mux_res closed on the same edge, joining vinp to outp
       through the two switches.
     - minor
     - The new mux switch closes 0.14 ns to 0.34 ns after the old one opens.
     - ``phases`` bench prints the mux gap at every corner.
   * - T6
     - The timing description left a_top out of the drives that open in the gaps
       inside the track.
     - minor
     - Added to Timing of the phase generator.
     - ``phases`` bench checks a_top in those gaps.
   * - T7
     - At every bin centre but c = 1023, r9 lies exactly on -1/4, so D10 and the last
       pair of raw can read 00 or 01 on offset alone. The code does not change.
     - minor
     - The logic bench must accept either value for D10 in raw.
     - Logic bench (later, with the model).

The reviewer found these sound: the tracking state over 2048 back-to-back
conversions, the glitch-free track output, the reset state and the first conversion
after reset, the recording edges of D1 to D10, setup margins, the correction
arithmetic at every bin centre and 0.01 LSB inside each bin edge, the decision
encoding, a comparator that never resolves, the width of valid, overrange inputs, the
bottom-plate order at every sampling instant, and the openings inside the track.

Findings on the summing-node reset in every gap
-----------------------------------------------

The plan resets the summing nodes only before step 1. In simulation the op-amp's
inputs drifted by about 11 mV differentially in each gap, while the op-amp runs
open-loop, and pair B carried that charge into its step, so its residue gain read
1.985 at typical. The reset now pulses in every gap, and the reset devices are 4 um
wide. With it both pairs read 1.9992 at typical (``residue`` bench, schematic). A
reviewer who had no part in the change worked it through against the plan and the
waveforms of those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - After a +0.6 V clipped hold, r1 at c = 523 read 12.8 mV off the same step after
       an in-range hold. The reset equalises the op-amp's inputs, but its first-stage
       outputs stay railed on the Miller capacitors, and the input pair's gate-drain
       overlap carries about 6.4 fC into the next step.
     - serious
     - Equalise the first-stage outputs in the gap before step 1 as well. Not done
       yet: the op-amp needs a control input for it.
     - ``residue`` bench, clipped-hold case at slow_cold and fast_cold (open, listed).
   * - S2
     - The output common mode moves by +77 mV at the r1 sampling instant after a
       clipped hold, and the tail's headroom falls under its vdsat for about 20 ns.
     - moderate
     - The clipped-hold case prints the output CM at the sampling instant.
     - ``residue`` bench, clipped-hold case.
   * - S3
     - The clipped-hold case tracked 4 half-periods after each hold, not 15, and ran
       only at typical.
     - moderate
     - The holds now last 14 half-periods, in a run of their own at slow_cold and
       fast_cold.
     - ``residue`` bench.
   * - S4
     - The noise estimate left out the kT/C that the reset leaves on the summing nodes
       in every gap, about 66 uV a step at 85 C with 0.11 pF.
     - moderate
     - Each step adds 2kT Csum/Cf^2, with Csum at the plan's bound of 0.11 pF until the
       node is measured.
     - ``noise`` bench and ``test_input_noise_budget_figure``.
   * - S5
     - The reset's break-before-make is timed against ph1 and ph2, not against a_sum
       and b_sum. At fast_cold a sum drive falls only 93 ps before s_rst rises, both at
       vdd/2.
     - minor
     - s_rst waits for both sum drives to be low, sensed on the drive nets.
     - ``phases`` bench, bbm_a_sum_s_rst_ns and bbm_b_sum_s_rst_ns at every corner
       (0.13 ns at fast_cold).
   * - S6
     - The timing description and a switch comment still described the old reset.
     - minor
     - Updated.
     - Reading Timing of the phase generator.

The reviewer found these sound: break-before-make of s_rst against the next sum
switch (0.37 ns to 0.43 ns at fast_cold), the openings inside the track, the gap
before h15, the step gaps, the capture of D10, the injection when the reset opens
(common mode only, about 3.8 fC a side), the reset's resistance at the corners, its
parasitic capacitance (1.6 fF a side more, 0.07 % of beta) and its load on vcmi.

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The plan left open the edge on which track changes. Taken as falling on the
       edge that ends h14, it would either start step 1 late (retimed on a later
       phase edge) or tie the sampling instant and the reset to the logic's output
       delay (used directly), and DC inputs in RTL benches would hide both.
     - track falls on the clock rise that starts h14 and rises on the fall that starts
       h23, and the phase generator samples it on both clock edges, so each change
       takes effect from the next half-period and every switch edge is set by a phase
       edge. The flow must hold track's output delay under a half-period.
     - ``test_adc_control`` checks the track edges in Icarus. The ``phases`` bench at
       fast_cold was run once more with the track source moved 39 ns later, and no
       drive edge moved by more than 3.6 ps. The flow constraint comes with the flow
       (later).

Findings on the first whole-circuit cut
---------------------------------------

A reviewer read the landed schematics, benches and records of the first cut and
checked them against a fresh CI run. The op-amp was then redesigned (see Findings on
the op-amp change below). C9 came from a measurement of the comparators driven as
adc drives them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At slow_hot seven of eight conversions kept both op-amp outputs at a rail. The
       CMFB steered 20 uA of the 90 uA sources through a cascode that limited it, and a
       high summing-node common mode starved the PMOS tail.
     - serious
     - The CMFB steers the whole source current through a 1:4 mirror with no limiting
       cascode, so a low pg can buy more than the sink current. Pair B stays on the
       summing nodes through the gaps inside the track, so the reset there returns its
       top plates to vcmi. The output stage sinks 160 uA.
     - ``cmstart`` (forced states: both outputs at each rail, vctrl at each rail, and
       the operating point) at every corner, row cm_recovery; ``startup``;
       ``convert`` at every corner with and without rshunt (verification record).
   * - C2
     - Noise 187.6 uV at slow_hot; the op-amp's noise factor near 2.4 and pair B's
       sampling switches counted twice.
     - serious
     - Cc 4 pF with the tail at 270 uA, 1.2 pF sampled a side, top-plate switches of
       1 um that limit the sampling bandwidth to about 70 MHz, pair B's own switches
       taken out of the .noise total, the summing-node capacitance measured.
     - ``noise`` at slow_hot lists every contributor group and the kT/C terms.
   * - C3
     - For D = 0 the Cs bottom plates floated in common mode, and pair B read -11 % at
       fast_cold.
     - serious
     - The plates are joined p to n and held at vcm through small switches.
     - ``residue`` prints each pair's gain with D = +1, 0 and -1.
   * - C4
     - Saturation margins of 10 mV to 70 mV at slow_hot.
     - moderate
     - pbias devices at gm/ID 10, the nbias reference cascoded to the sinks' vds, a
       48 kohm pcas resistor, the output device at gm/ID 12.
     - ``loop`` and ``noise`` print the least margin of every op-amp and bias device
       that carries current, and fail under 50 mV; ``make crossings``.
   * - C5
     - 1.1 kohm resistors in the op-amp served only the loop bench.
     - minor
     - Removed. The core has separate op-amp and network output ports, and the loop
       bench cuts both loops there with voltage and current injections.
     - ``loop`` on the core as built; ``test_loop_gain_recovers_the_return_ratio``.
   * - C6
     - S5, T4 and the clipped hold (R9) were open.
     - moderate
     - See S5, T4 and R9 above; the reset waits for both sum drives, the reference
       drives wait for the decision.
     - ``phases`` prints every break-before-make margin at every corner;
       ``residue`` clipped-hold case.
   * - C7
     - ``make convert`` exited 1 because model_agreement had no model.
     - moderate
     - ``make convert`` converts one input on the schematic outside the sign-off tool
       and exits 0 on a right code.
     - ``make convert`` in a fresh clone with an empty HOME (``.ci/run``).
   * - C8
     - A conversion took 93 s to 334 s of CPU and the extracted core adds to it.
     - moderate
     - The trapezoidal rule with its default trtol and looser absolute tolerances
       for the conversion and power decks, the default tolerances for the residue,
       settling and start-up decks, whose figures need them; a run that stops runs
       again with each other option set once, gear among them.
     - The same deck before and after, side by side (verification record); CI wall
       time, 3826 s in the CI run of 99d4da1 with the core's fingers folded, on a
       machine that ran the decks 1.8 times slower at the median than in the CI run
       of 9526c3b (2053 s).
   * - C9
     - Through the comparator mux (4u/8u) the thresholds moved outward by 40.8 mV at
       slow_cold; the comparator bench bypassed the mux.
     - serious
     - Each threshold input through switches matched to the mux leg.
     - ``comparator`` bench through both mux paths; four offset rows at every corner.

Findings on the op-amp change
-----------------------------

The redesigned op-amp (CMFB steering the whole source current, 4 pF Miller
capacitors, 1.2 pF sampled, small top-plate switches, the loop cut at the outputs) was
reviewed before it was built further by a reviewer who had no part in it, with
schematic runs of the benches and scratch decks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Settling at slow_hot read 0.0512 % on the held full-scale step: the output
       slewed at 20 V/us, overshot by 6 % and the 1 um top-plate switch lagged it.
     - serious
     - The output stage runs at 160 uA a side, so the falling output slews at
       25 V/us and the step ends without a ringing tail.
     - ``settling`` at slow_hot on the extracted core.
   * - F2
     - The output common-mode error grew with the current the CMFB steers, and pair B's
       top plates kept the summing nodes 0.2 V to 0.5 V above vcmi through the track;
       the start-up from the operating point did not settle at slow_hot.
     - serious
     - Pair B stays on the summing nodes through the gaps inside the track, so the
       reset returns its top plates to vcmi; C3 as above.
     - ``startup`` and ``cmstart`` at every corner; ``residue`` at every corner.
   * - F3
     - Saturation margins under 50 mV at the crossings (ff at 85 C and 1.08 V, and the
       passives against the devices), xm6 in triode at ff with wcs passives.
     - moderate
     - Not fixed in this cut: the cascode biases follow 5 uA through rppd, not the
       devices' vdsat. A replica (wide-swing) cascode bias is the fix.
     - ``make crossings`` (verification record, Crossings): under 50 mV at both
       1.08 V, 85 C crossings, xopamp.xmc at 6.2 mV with bcs passives. Listed in
       ``signoff/pending``.
   * - F4
     - The reset-noise term used 0.11 pF; the summing node measures about 0.25 pF.
     - moderate
     - The noise bench measures the summing-node capacitance with opposite currents
       into both nodes and uses it.
     - ``noise`` prints sum_cap_ff and the estimate built from it.

The reviewer found these sound: both loops in every switch state at fast_cold, the
clipped hold's CM loop, the output swing at slow_hot, power at typical, the noise
accounting apart from F4, the loop-bench cut (Middlebrook's figures agree with the
step response) and the start-up at fast_cold.

Findings on the drawn core
--------------------------

A reviewer read the landed schematics, the residue, settling and noise benches, the
conversion control and the records of the drawn core, and checked them against a
fresh CI run and a new user's ``make convert``. Findings whose fix is not built yet
are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - ``make convert`` stopped on an unknown mdac_core: its own leaf list had lost the
       core, and CI did not run the main job.
     - serious
     - The main job takes the configuration's cells, with the drawn core extracted
       where it is built and its schematic otherwise.
     - ``.ci/run`` runs ``make convert`` and fails on a wrong code;
       ``test_convert``.
   * - D2
     - Pair A's gain is read only where it samples the input, never where it samples
       a residue, which it does in four of its five steps.
     - serious
     - Forced sets of four steps, pair A's gain on step 3 and pair B's on step 4.
     - ``residue`` over steps 1 to 4 (later).
   * - D3
     - Cascode and tail biases come from 5 uA through rppd, so at ss, 85 C, 1.08 V
       with bcs passives the sinks sit 12.1 mV above saturation and xmc 6.2 mV.
     - serious
     - Replica cascode and tail biases set by device ratios.
     - ``make crossings`` with the 50 mV check at every crossing (later; F3).
   * - D4
     - The raw decisions fix the first two weights, the loop gain of both pairs and
       the offset, not each pair's gain.
     - serious
     - The estimator reports what the decisions fix and each pair's gain through the
       flip-around relation, saying so.
     - Estimator tests with unequal gains in both orders (later).
   * - D5
     - With mismatch at typical the code error has a sigma of 2.26 LSB, the op-amp's
       offset reaching the code at twice its size.
     - moderate
     - The datasheet states offset and gain error with their spread over seeds.
     - ``make mismatch`` recorded in the datasheet (later).
   * - D6
     - dec_up and dec_dn have no measured delay from the clock edge for the flow's
       constraints, and rst_n is released with no synchroniser.
     - moderate
     - The phases bench prints those delays; a two-flop synchroniser on the reset.
     - Logic bench releasing reset at several clock phases; flow setup and hold rows
       (later).
   * - D7
     - The settling bench steps pair A alone.
     - moderate
     - A full-scale and a D = 0 step with pair B amplifying.
     - ``settling`` at slow_hot takes the worst of both pairs (later).
   * - D8
     - The power figure leaves out adc_control and its port cells on vdd_logic.
     - moderate
     - The routed logic's power at typical from the flow, in the datasheet.
     - The flow prints logic_power_uw (later).
