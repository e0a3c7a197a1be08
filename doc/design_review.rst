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
     - ``residue`` bench at every corner on the schematic; the extracted run with a
       quarter-rate clock comes with the drawn core (later).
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
     - An NMOS pair resets both summing nodes to vcmi in the gap before step 1.
     - ``residue`` bench case with a clipped hold, then step 1 at c = 523, against the
       same step after an in-range hold.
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
     - The analog configuration's lvs with the patch applied (later, with the drawn
       core).
