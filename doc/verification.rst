Verification record
===================

Every section names the run that made its figures and whether the MDAC core in it
was the schematic or the extracted layout. All runs use ngspice 45 with one thread a
run, at the corners of the locked limits unless a section gives crossings. The drawn pairs and their extracted figures are in Layout of the MDAC core.

Whole-circuit conversion time
-----------------------------

The first whole-circuit conversion at slow_cold (dc_code 523, every analog block on
transistors, adc_control in Icarus through d_cosim, 2.1 us of simulated time)
converted to 523 and took 301.5 CPU seconds, 5.0 minutes against the budget of 4,
so 26 % over. The time went into forced time points: ``.tran 0.2n`` also sets the
largest step to 0.2 ns, so the run took at least 10,500 points, most of them in the
flat parts of the half-periods. With ``.tran 2n`` the local truncation error sets the
step, which stays short around every clock and phase edge, and the same conversion
took 215.9 CPU seconds (3.6 minutes) with the same code and the same CM error to
0.01 mV. A ``.tran 5n`` run gained only 4 % more (207 s), so 2 ns was kept. The
default trtol of 7 would save another 15 % at typical (184 s against 216 s), but the
phase generator's bench showed false glitches from trapezoidal ringing with it, so
every whole-circuit bench then kept ``trtol=1``; the whole-circuit decks now start at
the default trtol and only gear keeps ``trtol=1`` (see Integration), while the phase
bench keeps it. The saved nodes are the three that the
measurement reads, the d_cosim bridges are one per logic port, and the phase
generator has 330 transistors of its own (a first cut from kit cells had about 630
and took 489 s for the phase bench alone).

These runs were made outside CI with the bench's own deck, from the sign-off tool's
header and netlist of the same corner.

Integration
-----------

Every whole-circuit deck of the convert and power benches runs first with
the trapezoidal rule at its default trtol, with absolute tolerances of 0.1 nA, 10 uV
and 0.1 fC (``abstol=1e-10 vntol=1e-5 chgtol=1e-13``) and with ``rshunt=1e12``. The
residue, settling and start-up decks start at the default tolerances with rshunt. A run that
stops on a time step too small runs again with the next options of the chain (the
default tolerances, then gear and ``trtol=1``, then the loose tolerances), so every
deck gets each of the three once, and a run that all three stop runs once more with
gear at the loose tolerances. Its CPU time then holds every attempt. The stops
came at the reference pin vrefp, at iref, and 0.3 ns into clock edges with no node
named, most often at fast_cold.

The options were measured on the first-attempt decks of the CI run of 91efb86
(extracted core), run by ngspice by hand in scratch copies with only the option line
changed, eight to fifteen runs sharing the machine:

- Each deck stops, or runs through, the same way every time it runs: the fast_cold
  conversions of codes 150, 500 and 1015 stopped by hand at their CI instants.
- Damping the trapezoidal rule with ``xmu=0.4`` ran those three through, and 23 of
  the 24 conversions at the other corners (the typical one of code 383 stopped at
  88.1 ns), but it stopped both start-up decks at fast_cold, both at typical and the
  one from the operating point at slow_cold, and at slow_hot it moved pair B's gain
  error with D = 0 from -0.056 % to -0.130 % (``signoff sim`` residue, working tree).
  It was not kept (design failures).
- Gear with ``trtol=1`` ran seven of the eight fast_cold conversions through at 415 s
  to 507 s of CPU each and stopped code 383 at vrefp.
- At the default tolerances all eight start-up decks ran through: the five of
  slow_hot, slow_cold and typical's ramp by hand (119 s to 142 s of CPU each), the
  other three in CI's retries. They start there at every corner.

The residue gains need converged tolerances. The three gain decks of slow_hot gave,
in %:

.. list-table::
   :header-rows: 1

   * - Options
     - A, D=+1
     - B, D=-1
     - A, D=0
     - B, D=0
     - A, D=-1
     - B, D=+1
   * - loose tolerances (CI)
     - -0.0099
     - -0.0900
     - -0.0262
     - -0.0563
     - -0.0112
     - -0.0797
   * - default tolerances
     - -0.0189
     - -0.0686
     - -0.0214
     - -0.0878
     - -0.0231
     - -0.0671
   * - ``reltol=1e-4``
     - -0.0190
     - -0.0649
     - -0.0205
     - -0.0893
     - -0.0212
     - -0.0636
   * - gear, ``trtol=1``
     - -0.0191
     - -0.0649
     - -0.0204
     - -0.0897
     - -0.0212
     - -0.0641

The default tolerances lie within 0.004 % of ``reltol=1e-4`` and gear within
0.001 %, the loose ones up to 0.03 % away, so the residue decks run at the default
tolerances at every corner, and gear is their first retry. The static decks of
slow_hot at the default tolerances gave -0.0186, -0.0676, -0.0170, -0.0885, -0.0196
and -0.0679 % in the same order. At typical the gain deck of set 0 stopped at vrefp
at the default tolerances (3.42 us) and ran through with gear (735 s of CPU) and at
``reltol=1e-4``. A deck that stops in both runs on with the loose tolerances, and its
command log names the options each attempt ran with.
The settling deck of slow_hot at the default tolerances gave 0.00333 % against
0.00337 % with the loose ones (``signoff sim`` settling, working tree, extracted
core), at 328 s of CPU against 279 s; it runs at the default tolerances as well.

With the schematic core in place of the extracted one, the typical conversion of
dc_code 500 took 114.9 CPU seconds against 190.4 s. Magic extracts every finger as a
transistor of its own, 458 in the drawn core against 77 instances in its schematic,
and the devices' evaluation takes most of a run: in a 0.7 us run of that deck,
ngspice's matrix load took 89.7 s of 102.1 s of analysis.

The benches therefore simulate the extracted core with its parallel fingers folded.
``make extracted`` writes Magic's netlist with ``signoff extract`` (matched against
the schematic), and ``python/oshcyc/fold.py`` turns every set of fingers with the
same four nets, model, sizes and diffusion areas into one instance with ``m``, which
the kit's subcircuit passes to the PSP model's ``mult``. Devices with every terminal
on one net (30 dummy MIM units, two dummy fingers of the input pair) are left out, and
the wiring capacitors and resistors pass unchanged. The core then holds 84
transistors. Every configuration signs off on this netlist, and signoff's lvs check
matches it against the schematic (77 devices and 28 ports) besides the layout itself.

The first-attempt decks of the CI run of c7573f8 were run by ngspice by hand with
Magic's netlist and with the folded one, only the include line changed. The typical
conversion of dc_code 500 took 172.3 s against 107.6 s of CPU (run side by side), with
the same decisions and code (the d_cosim trace equal apart from its date). The
residue gains, in %, moved by no more than the tolerances move them (see above):

.. list-table::
   :header-rows: 1

   * - Decks, netlist
     - A, D=+1
     - B, D=-1
     - A, D=0
     - B, D=0
     - A, D=-1
     - B, D=+1
   * - slow_hot static, Magic's (CI)
     - -0.0186
     - -0.0676
     - -0.0170
     - -0.0885
     - -0.0196
     - -0.0679
   * - slow_hot static, folded
     - -0.0203
     - -0.0682
     - -0.0184
     - -0.0896
     - -0.0202
     - -0.0679
   * - typical gain, Magic's (CI)
     - -0.0180
     - -0.0508
     - -0.0188
     - -0.0698
     - -0.0192
     - -0.0527
   * - typical gain, folded
     - -0.0176
     - -0.0546
     - -0.0176
     - -0.0703
     - -0.0170
     - -0.0545

The folded static decks of slow_hot took 228 s to 231 s of CPU each, and the typical
gain decks 159 s to 164 s, six running at once. In CI the typical gain deck of set 0
had stopped at vrefp with Magic's netlist; folded it ran through at its first try.
``signoff sim`` convert at fast_cold (eight codes side by side, on the tree committed
as 277bdb2) gave every code right in 6.1 minutes of wall time, at 124 s to 128 s of
CPU for the three runs that did not stop and 233 s to 361 s for the five that stopped once
or twice before a retry ran them through, against 1212 s for code 1015 alone in the CI
run of c7573f8.

Two more ways to save time were tried on the same decks and not kept. ``gminsteps=0``
(straight to source stepping) halved the operating points' time over 64 decks
(745 s against 1465 s of CPU, ``.op`` alone) but failed the operating point of the
slow_cold conversion of code 873. The cmstart decks at the loose tolerances in place
of gear (``signoff sim`` cmstart at the four corners, working tree, extracted core)
took 200 s to 217 s of CPU against 230 s to 252 s in the CI run of 91efb86, and one
settling time moved by a half-period (slow_hot, control node high: 1.5 us against
1.667 us); for a gain of about 12 % they keep gear.

KLU in place of the default solver (with ``xmu=0.4``) ran the typical conversions
10 % faster but stopped two fast_cold conversions, the typical one of code 523 and
the power deck, so it was not kept.

rshunt stays in the decks. It gives a dc path to the nodes that only capacitors
reach (the summing nodes while a pair holds, the plates of the CMFB), and without it
the operating point failed at slow_cold for three of the eight conversions
(convert bench, extracted core, next section). The converter does not
depend on it: with the CMFB that steers the whole source current, the eight
conversions reach the normal state and the right codes at every corner with and
without rshunt (see Conversion over the corners below).

The noise deck keeps rshunt too. In the CI run of 277bdb2 its operating point for
the summing-node capacitance, with both sum switches open, failed at slow_hot on
the folded core after gmin and source stepping. Rerun by hand with rshunt, the run
went through and the output noise moved from 153.6586 uV to 153.6585 uV (the same
deck without rshunt, whose noise analysis came before the failing point). Resistors
of 1 Tohm from pair A's top plates to vcmi did not help, nor did a dc sweep of the
sum switch's drive before that operating point.

CPU time of one conversion
--------------------------

One conversion deck (fast_cold, dc_code 523, every analog block on transistors from
the schematic, adc_control in Icarus through d_cosim) was timed before and after the
simulation changes in one session, one ngspice thread each, on the eight-core machine
that runs CI. The first line is the deck of the first whole-circuit cut with its own
options, run by ``signoff sim`` at that commit; the others are the deck of the
redesigned op-amp (before the 160 uA output stage), run by ngspice on the same header
and netlist with only the ``.option`` line changed.

.. list-table::
   :header-rows: 1

   * - Deck
     - Options
     - CPU seconds
   * - first cut
     - ``rshunt=1e12 trtol=1 method=gear``
     - 150.9
   * - redesigned
     - ``rshunt=1e12 method=gear``
     - 146.0
   * - redesigned
     - ``method=gear``
     - 151.3
   * - redesigned
     - ``rshunt=1e12`` (trapezoidal, default trtol)
     - 108.5 and 114.4
   * - redesigned
     - ``rshunt=1e12 klu``
     - 97.8
   * - redesigned
     - ``rshunt=1e12 abstol=1e-10 vntol=1e-5 chgtol=1e-13``
     - 73.7

The looser tolerances and the trapezoidal rule at its default trtol take 49 % of the
first cut's time, and the conversion and power decks keep them; the residue, settling
and start-up decks run at the default tolerances (see Integration). The circuit itself costs no more: the
redesigned deck with the old options took 146.0 s. KLU was not kept: the kit's
ngspice set-up notes that it does not yet work for every simulation, and it gained
less than the tolerances. On the extracted core a
conversion took 124 s to 217 s in the runs of the next section, made with eight
simulations sharing the machine.

CPU time of the sign-off benches
--------------------------------

The table was made by ``python3 -m oshcyc.cputable`` from the run folders of the CI
run of ``.ci/run`` in a fresh clone of commit 99d4da1 (2026-12-26), with the
extracted core. Command benches give ngspice's user and system time as cpu_s, which
holds every attempt of a retried run and every deck of a bench that runs decks side
by side. Plain decks give ngspice's elapsed time, and the loop and noise decks print
none. The comparator runs shared the eight cores with the other runs, so their
elapsed times exceed their CPU time. Run for run, the times are 1.8 times those of
the CI run of 9526c3b at the median (252 CPU minutes in all there), on the same decks
but for the drawn core's TopVia2 strip: the comparator bench, which holds no part of
the drawn core, took 51 s to 280 s a sample against 41 s to 132 s, and the residue
bench at slow_hot 2310 s against 1139 s, so the machine ran slower. The largest
ratios, about 4, are the fast_cold conversions of codes 8 and 1015, which stopped on
their time step in this run and ran again with rshunt.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Seconds
     - From
   * - cmstart
     - fast_cold
     - 138
     - cpu_s
   * - cmstart
     - slow_cold
     - 131
     - cpu_s
   * - cmstart
     - slow_hot
     - 128
     - cpu_s
   * - cmstart
     - typical
     - 166
     - cpu_s
   * - comparator
     - fast_cold_sample_1
     - 59
     - elapsed
   * - comparator
     - fast_cold_sample_10
     - 60
     - elapsed
   * - comparator
     - fast_cold_sample_11
     - 60
     - elapsed
   * - comparator
     - fast_cold_sample_12
     - 54
     - elapsed
   * - comparator
     - fast_cold_sample_13
     - 77
     - elapsed
   * - comparator
     - fast_cold_sample_14
     - 55
     - elapsed
   * - comparator
     - fast_cold_sample_15
     - 69
     - elapsed
   * - comparator
     - fast_cold_sample_16
     - 73
     - elapsed
   * - comparator
     - fast_cold_sample_17
     - 69
     - elapsed
   * - comparator
     - fast_cold_sample_18
     - 58
     - elapsed
   * - comparator
     - fast_cold_sample_19
     - 71
     - elapsed
   * - comparator
     - fast_cold_sample_2
     - 51
     - elapsed
   * - comparator
     - fast_cold_sample_20
     - 68
     - elapsed
   * - comparator
     - fast_cold_sample_21
     - 62
     - elapsed
   * - comparator
     - fast_cold_sample_22
     - 67
     - elapsed
   * - comparator
     - fast_cold_sample_23
     - 67
     - elapsed
   * - comparator
     - fast_cold_sample_24
     - 63
     - elapsed
   * - comparator
     - fast_cold_sample_25
     - 61
     - elapsed
   * - comparator
     - fast_cold_sample_26
     - 67
     - elapsed
   * - comparator
     - fast_cold_sample_27
     - 59
     - elapsed
   * - comparator
     - fast_cold_sample_28
     - 74
     - elapsed
   * - comparator
     - fast_cold_sample_29
     - 64
     - elapsed
   * - comparator
     - fast_cold_sample_3
     - 73
     - elapsed
   * - comparator
     - fast_cold_sample_30
     - 66
     - elapsed
   * - comparator
     - fast_cold_sample_4
     - 61
     - elapsed
   * - comparator
     - fast_cold_sample_5
     - 73
     - elapsed
   * - comparator
     - fast_cold_sample_6
     - 81
     - elapsed
   * - comparator
     - fast_cold_sample_7
     - 82
     - elapsed
   * - comparator
     - fast_cold_sample_8
     - 68
     - elapsed
   * - comparator
     - fast_cold_sample_9
     - 61
     - elapsed
   * - comparator
     - slow_cold_sample_1
     - 88
     - elapsed
   * - comparator
     - slow_cold_sample_10
     - 88
     - elapsed
   * - comparator
     - slow_cold_sample_11
     - 98
     - elapsed
   * - comparator
     - slow_cold_sample_12
     - 83
     - elapsed
   * - comparator
     - slow_cold_sample_13
     - 83
     - elapsed
   * - comparator
     - slow_cold_sample_14
     - 82
     - elapsed
   * - comparator
     - slow_cold_sample_15
     - 82
     - elapsed
   * - comparator
     - slow_cold_sample_16
     - 77
     - elapsed
   * - comparator
     - slow_cold_sample_17
     - 77
     - elapsed
   * - comparator
     - slow_cold_sample_18
     - 86
     - elapsed
   * - comparator
     - slow_cold_sample_19
     - 78
     - elapsed
   * - comparator
     - slow_cold_sample_2
     - 88
     - elapsed
   * - comparator
     - slow_cold_sample_20
     - 82
     - elapsed
   * - comparator
     - slow_cold_sample_21
     - 79
     - elapsed
   * - comparator
     - slow_cold_sample_22
     - 80
     - elapsed
   * - comparator
     - slow_cold_sample_23
     - 73
     - elapsed
   * - comparator
     - slow_cold_sample_24
     - 82
     - elapsed
   * - comparator
     - slow_cold_sample_25
     - 72
     - elapsed
   * - comparator
     - slow_cold_sample_26
     - 64
     - elapsed
   * - comparator
     - slow_cold_sample_27
     - 71
     - elapsed
   * - comparator
     - slow_cold_sample_28
     - 89
     - elapsed
   * - comparator
     - slow_cold_sample_29
     - 81
     - elapsed
   * - comparator
     - slow_cold_sample_3
     - 83
     - elapsed
   * - comparator
     - slow_cold_sample_30
     - 70
     - elapsed
   * - comparator
     - slow_cold_sample_4
     - 84
     - elapsed
   * - comparator
     - slow_cold_sample_5
     - 89
     - elapsed
   * - comparator
     - slow_cold_sample_6
     - 91
     - elapsed
   * - comparator
     - slow_cold_sample_7
     - 92
     - elapsed
   * - comparator
     - slow_cold_sample_8
     - 85
     - elapsed
   * - comparator
     - slow_cold_sample_9
     - 89
     - elapsed
   * - comparator
     - slow_hot_sample_1
     - 63
     - elapsed
   * - comparator
     - slow_hot_sample_10
     - 79
     - elapsed
   * - comparator
     - slow_hot_sample_11
     - 77
     - elapsed
   * - comparator
     - slow_hot_sample_12
     - 80
     - elapsed
   * - comparator
     - slow_hot_sample_13
     - 75
     - elapsed
   * - comparator
     - slow_hot_sample_14
     - 78
     - elapsed
   * - comparator
     - slow_hot_sample_15
     - 78
     - elapsed
   * - comparator
     - slow_hot_sample_16
     - 76
     - elapsed
   * - comparator
     - slow_hot_sample_17
     - 68
     - elapsed
   * - comparator
     - slow_hot_sample_18
     - 72
     - elapsed
   * - comparator
     - slow_hot_sample_19
     - 54
     - elapsed
   * - comparator
     - slow_hot_sample_2
     - 72
     - elapsed
   * - comparator
     - slow_hot_sample_20
     - 67
     - elapsed
   * - comparator
     - slow_hot_sample_21
     - 71
     - elapsed
   * - comparator
     - slow_hot_sample_22
     - 72
     - elapsed
   * - comparator
     - slow_hot_sample_23
     - 71
     - elapsed
   * - comparator
     - slow_hot_sample_24
     - 64
     - elapsed
   * - comparator
     - slow_hot_sample_25
     - 56
     - elapsed
   * - comparator
     - slow_hot_sample_26
     - 52
     - elapsed
   * - comparator
     - slow_hot_sample_27
     - 57
     - elapsed
   * - comparator
     - slow_hot_sample_28
     - 63
     - elapsed
   * - comparator
     - slow_hot_sample_29
     - 77
     - elapsed
   * - comparator
     - slow_hot_sample_3
     - 58
     - elapsed
   * - comparator
     - slow_hot_sample_30
     - 80
     - elapsed
   * - comparator
     - slow_hot_sample_4
     - 62
     - elapsed
   * - comparator
     - slow_hot_sample_5
     - 60
     - elapsed
   * - comparator
     - slow_hot_sample_6
     - 65
     - elapsed
   * - comparator
     - slow_hot_sample_7
     - 68
     - elapsed
   * - comparator
     - slow_hot_sample_8
     - 66
     - elapsed
   * - comparator
     - slow_hot_sample_9
     - 77
     - elapsed
   * - comparator
     - typical_sample_1
     - 215
     - elapsed
   * - comparator
     - typical_sample_10
     - 209
     - elapsed
   * - comparator
     - typical_sample_11
     - 188
     - elapsed
   * - comparator
     - typical_sample_12
     - 174
     - elapsed
   * - comparator
     - typical_sample_13
     - 133
     - elapsed
   * - comparator
     - typical_sample_14
     - 131
     - elapsed
   * - comparator
     - typical_sample_15
     - 147
     - elapsed
   * - comparator
     - typical_sample_16
     - 140
     - elapsed
   * - comparator
     - typical_sample_17
     - 121
     - elapsed
   * - comparator
     - typical_sample_18
     - 116
     - elapsed
   * - comparator
     - typical_sample_19
     - 108
     - elapsed
   * - comparator
     - typical_sample_2
     - 204
     - elapsed
   * - comparator
     - typical_sample_20
     - 105
     - elapsed
   * - comparator
     - typical_sample_21
     - 103
     - elapsed
   * - comparator
     - typical_sample_22
     - 91
     - elapsed
   * - comparator
     - typical_sample_23
     - 93
     - elapsed
   * - comparator
     - typical_sample_24
     - 93
     - elapsed
   * - comparator
     - typical_sample_25
     - 85
     - elapsed
   * - comparator
     - typical_sample_26
     - 91
     - elapsed
   * - comparator
     - typical_sample_27
     - 88
     - elapsed
   * - comparator
     - typical_sample_28
     - 91
     - elapsed
   * - comparator
     - typical_sample_29
     - 79
     - elapsed
   * - comparator
     - typical_sample_3
     - 232
     - elapsed
   * - comparator
     - typical_sample_30
     - 77
     - elapsed
   * - comparator
     - typical_sample_4
     - 222
     - elapsed
   * - comparator
     - typical_sample_5
     - 234
     - elapsed
   * - comparator
     - typical_sample_6
     - 227
     - elapsed
   * - comparator
     - typical_sample_7
     - 253
     - elapsed
   * - comparator
     - typical_sample_8
     - 259
     - elapsed
   * - comparator
     - typical_sample_9
     - 280
     - elapsed
   * - convert
     - fast_cold_dc_code_1015
     - 518
     - cpu_s
   * - convert
     - fast_cold_dc_code_150
     - 232
     - cpu_s
   * - convert
     - fast_cold_dc_code_383
     - 277
     - cpu_s
   * - convert
     - fast_cold_dc_code_500
     - 230
     - cpu_s
   * - convert
     - fast_cold_dc_code_523
     - 215
     - cpu_s
   * - convert
     - fast_cold_dc_code_640
     - 230
     - cpu_s
   * - convert
     - fast_cold_dc_code_8
     - 555
     - cpu_s
   * - convert
     - fast_cold_dc_code_873
     - 227
     - cpu_s
   * - convert
     - slow_cold_dc_code_1015
     - 173
     - cpu_s
   * - convert
     - slow_cold_dc_code_150
     - 186
     - cpu_s
   * - convert
     - slow_cold_dc_code_383
     - 178
     - cpu_s
   * - convert
     - slow_cold_dc_code_500
     - 182
     - cpu_s
   * - convert
     - slow_cold_dc_code_523
     - 178
     - cpu_s
   * - convert
     - slow_cold_dc_code_640
     - 172
     - cpu_s
   * - convert
     - slow_cold_dc_code_8
     - 183
     - cpu_s
   * - convert
     - slow_cold_dc_code_873
     - 174
     - cpu_s
   * - convert
     - slow_hot_dc_code_1015
     - 167
     - cpu_s
   * - convert
     - slow_hot_dc_code_150
     - 158
     - cpu_s
   * - convert
     - slow_hot_dc_code_383
     - 156
     - cpu_s
   * - convert
     - slow_hot_dc_code_500
     - 166
     - cpu_s
   * - convert
     - slow_hot_dc_code_523
     - 165
     - cpu_s
   * - convert
     - slow_hot_dc_code_640
     - 182
     - cpu_s
   * - convert
     - slow_hot_dc_code_8
     - 151
     - cpu_s
   * - convert
     - slow_hot_dc_code_873
     - 174
     - cpu_s
   * - convert
     - typical_dc_code_1015
     - 169
     - cpu_s
   * - convert
     - typical_dc_code_150
     - 175
     - cpu_s
   * - convert
     - typical_dc_code_383
     - 188
     - cpu_s
   * - convert
     - typical_dc_code_500
     - 184
     - cpu_s
   * - convert
     - typical_dc_code_523
     - 172
     - cpu_s
   * - convert
     - typical_dc_code_640
     - 179
     - cpu_s
   * - convert
     - typical_dc_code_8
     - 181
     - cpu_s
   * - convert
     - typical_dc_code_873
     - 177
     - cpu_s
   * - loop
     - fast_cold
     - no time in the log
     - none
   * - loop
     - slow_cold
     - no time in the log
     - none
   * - loop
     - slow_hot
     - no time in the log
     - none
   * - loop
     - typical
     - no time in the log
     - none
   * - noise
     - slow_hot
     - no time in the log
     - none
   * - power
     - typical
     - 173
     - cpu_s
   * - residue
     - fast_cold
     - 2749
     - cpu_s
   * - residue
     - slow_cold
     - 1286
     - cpu_s
   * - residue
     - slow_hot
     - 2310
     - cpu_s
   * - residue
     - typical
     - 1032
     - cpu_s
   * - settling
     - slow_hot
     - 431
     - cpu_s
   * - startup
     - fast_cold
     - 690
     - cpu_s
   * - startup
     - slow_cold
     - 294
     - cpu_s
   * - startup
     - slow_hot
     - 269
     - cpu_s
   * - startup
     - typical
     - 312
     - cpu_s

Sum over the runs with a time: 464 CPU minutes.

CI
--

The CI run of ``.ci/run`` in a fresh clone of commit 99d4da1 (2026-12-26, empty
HOME, extracted core with its fingers folded) took 3826 s of wall time on eight
cores and exited 0. ``signoff/mdac_core.toml`` ended ``SIGNOFF PASS`` and
``signoff/oshcyc.toml`` ended ``SIGNOFF OPEN`` with only the model, logic and flow
rows open. Its main job, ``make convert``, ran beside the tests (147) and the drawn
core's sign-off and converted code 523 to 523 at typical on the extracted core in
212 s of CPU; the specification rows took 3297 s and the planted faults 290 s. Of
the 464 minutes in the table above, the comparator bench's 120 runs hold 185, the
residue runs 123 and the conversions 111. The CI runs of 9526c3b and 1cbb1bd, on
the same circuits with the earlier drawn core, took 2053 s and 1935 s; the slower
machine, and not the change of the drawn core, made the difference (CPU time of the
sign-off benches).

Comparator offset
-----------------

The ``comparator`` bench drives both comparators as adc does: their signal inputs
come through the comparator mux of mdac_switches, from the op-amp outputs (50 ohm a
side) on the residue path and from the input source (200 ohm a side) on the input
path, and their thresholds from the bias block's ladder taps with their 5 pF. The
latch clock comes from a kit buffer with the high time of lclk in the phases bench
(2.48 ns at typical, 2.79 ns at slow_hot, 2.93 ns at slow_cold, 2.24 ns at
fast_cold), and q_hi and qb_lo carry the capture latch's 20 fF. Each of the four
thresholds is bisected to 0.5 mV and taken against the ladder's own span at the
decision, so ladder error is not counted. The input path is measured without pair
A's tracking capacitors on vinp, which would take part of the kickback.

The table gives mean - 3 sigma to mean + 3 sigma over 30 fixed-seed samples, with
sigma in parentheses (``signoff sim`` comparator, one corner a call, schematics of
comparator, mdac_switches and bias). The rows of the CI run of 99d4da1 hold the same
bounds.

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - offset_mv (comparator_hi, residue)
     - -22.0 to 21.3 (7.21)
     - -23.8 to 22.7 (7.75)
     - -25.1 to 24.8 (8.32)
     - -20.9 to 19.9 (6.80)
   * - offset_lo_mv (comparator_lo, residue)
     - -16.7 to 16.6 (5.55)
     - -18.2 to 17.9 (6.02)
     - -21.4 to 20.0 (6.90)
     - -15.7 to 15.9 (5.26)
   * - offset_input_mv (comparator_hi, input)
     - -18.6 to 25.9 (7.41)
     - -21.8 to 25.6 (7.90)
     - -23.9 to 28.0 (8.65)
     - -15.6 to 27.3 (7.15)
   * - offset_input_lo_mv (comparator_lo, input)
     - -20.5 to 12.9 (5.56)
     - -19.8 to 15.6 (5.90)
     - -22.0 to 18.2 (6.69)
     - -22.6 to 10.3 (5.48)

Without mismatch the thresholds lie 0.2 mV inside their ideal on the residue path at
every corner, and outward by 3.8 mV (typical), 1.8 mV (slow_hot), 1.3 mV (slow_cold)
and 6.3 mV (fast_cold) on the input path, whose 200 ohm source has no counterpart on
the threshold side. A sample took 46 s (slow_hot) to 55 s (slow_cold) of CPU time.

Phase generator and switches
----------------------------

The ``phases`` bench ran at each corner on the schematic of clock_phases with the
switch gates of mdac_switches as its load (``signoff sim``, one corner a run). Every
run had no decode error and no glitch. The break-before-make margins below are the
least over the 28 checked half-periods, between 50% crossings of the drives. Pairs of
switches that never meet in one gap (for example a_in and a_cso) read a whole
half-period or more and are left out of the table.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - bbm_a_sum_s_rst_ns
     - 0.216
     - 0.343
     - 0.344
     - 0.144
   * - bbm_b_sum_s_rst_ns
     - 0.200
     - 0.318
     - 0.288
     - 0.134
   * - bbm_a_top_a_sum_ns
     - 1.339
     - 1.550
     - 1.582
     - 1.179
   * - bbm_b_top_b_sum_ns
     - 1.332
     - 1.528
     - 1.558
     - 1.183
   * - bbm_a_sum_b_sum_ns
     - 1.494
     - 1.741
     - 1.784
     - 1.300
   * - bbm_a_in_a_fb_ns
     - 1.439
     - 1.654
     - 1.696
     - 1.262
   * - bbm_a_in_a_up_ns, a_dn, a_zero (least)
     - 1.432
     - 1.642
     - 1.684
     - 1.258
   * - bbm_a_cso_a_up_ns, a_dn, a_zero (least)
     - 1.423
     - 1.627
     - 1.669
     - 1.252
   * - bbm_b_cso_b_up_ns, b_dn, b_zero (least)
     - 1.496
     - 1.720
     - 1.771
     - 1.306
   * - bbm_mux_vin_mux_res_ns
     - 0.210
     - 0.332
     - 0.341
     - 0.139
   * - bbm_ph1_ph2_ns
     - 1.429
     - 1.632
     - 1.672
     - 1.258
   * - ref_delay_min_ns
     - 0.306
     - 0.481
     - 0.482
     - 0.207
   * - ref_delay_max_ns
     - 0.342
     - 0.537
     - 0.537
     - 0.232
   * - early_lead_min_ns
     - 0.374
     - 0.318
     - 0.347
     - 0.394
   * - early_lead_max_ns
     - 0.436
     - 0.418
     - 0.452
     - 0.439
   * - gap_min_ns
     - 1.332
     - 1.528
     - 1.558
     - 1.179
   * - gap_max_ns
     - 1.544
     - 1.807
     - 1.856
     - 1.336
   * - s_rst_margin_ns
     - 0.346
     - 0.305
     - 0.268
     - 0.333

The block draws 50.0 uA at typical (43.6 uA before the reference-drive chain and the
larger zero drives), 40.4 uA at slow_hot, 38.7 uA at slow_cold and 64.6 uA at
fast_cold. A run took 119 s (fast_cold) to 157 s (slow_cold) of ngspice analysis time.

The capture latch was checked once outside CI with the same deck, with the high
comparator's decision for D2 made to arrive in steps of 10 ps to 20 ps across the
capture edge at slow_cold and fast_cold. A decision arriving 0.22 ns (slow_cold) or
0.08 ns (fast_cold) or more before the latch closes turns on only its own reference
switch, and one arriving less than 0.17 ns (slow_cold) or 0.06 ns (fast_cold) before
it is not captured and gives D = 0. In between, at slow_cold, the latch settled
slowly (up to 2.7 ns), the zero switch closed first and the up switch replaced it:
33 ps and 29 ps after it opened in two steps, and 70 ps before it opened in a third
(vrefp to vcm through the two switches). At fast_cold no step fell in between.

The zero switches (16u/32u at l = 0.26 um) read 0.68 kohm at vcm and 0.90 kohm at
most within 0.24 V to 0.84 V at slow_cold, 0.55 kohm at most at slow_hot and 0.16 kohm
at fast_cold (dc sweep of one switch on the kit's models).

Conversion over the corners
---------------------------

The eight conversions ran at every corner on the extracted core, once with the decks'
options and once with rshunt taken out of every attempt of the retry chain, the
circuit and every other option the same (``signoff sim signoff/oshcyc.toml convert``
at commit d7529fc, and at 47e2dca with only the option lines changed, three runs at
a time). Each cell gives the code error and the output common-mode error at the
start of h15.

.. list-table::
   :header-rows: 1

   * - dc_code
     - typical, rshunt
     - typical, none
     - slow_hot, rshunt
     - slow_hot, none
     - slow_cold, rshunt
     - slow_cold, none
     - fast_cold, rshunt
     - fast_cold, none
   * - 8
     - 0 LSB, -0.9 mV
     - 0 LSB, -2.5 mV
     - 0 LSB, -1.6 mV
     - 0 LSB, -8.0 mV
     - 0 LSB, 11.0 mV
     - 0 LSB, 11.0 mV
     - 0 LSB, -7.7 mV
     - 0 LSB, -10.5 mV
   * - 150
     - 0 LSB, -2.5 mV
     - 0 LSB, -2.5 mV
     - 0 LSB, -2.9 mV
     - 0 LSB, -2.9 mV
     - 0 LSB, 11.0 mV
     - no operating point
     - 0 LSB, -7.1 mV
     - 0 LSB, -7.5 mV
   * - 383
     - 0 LSB, -0.9 mV
     - 0 LSB, -2.5 mV
     - 0 LSB, -1.7 mV
     - 0 LSB, -2.8 mV
     - 0 LSB, 11.0 mV
     - no operating point
     - 0 LSB, -7.9 mV
     - 0 LSB, -10.2 mV
   * - 500
     - 0 LSB, -0.9 mV
     - 0 LSB, -2.4 mV
     - 0 LSB, -1.8 mV
     - 0 LSB, -2.8 mV
     - 0 LSB, 11.0 mV
     - no operating point
     - 0 LSB, -7.0 mV
     - 0 LSB, -10.3 mV
   * - 523
     - 0 LSB, -0.9 mV
     - 0 LSB, -2.4 mV
     - 0 LSB, -1.8 mV
     - 0 LSB, -2.9 mV
     - 0 LSB, 11.0 mV
     - 0 LSB, 11.0 mV
     - 0 LSB, -7.7 mV
     - 0 LSB, -10.1 mV
   * - 640
     - 0 LSB, -0.9 mV
     - 0 LSB, -2.3 mV
     - 0 LSB, -1.8 mV
     - 0 LSB, -2.8 mV
     - 0 LSB, 11.0 mV
     - 0 LSB, 11.0 mV
     - 0 LSB, -7.8 mV
     - 0 LSB, -10.2 mV
   * - 873
     - 0 LSB, -2.5 mV
     - 0 LSB, -2.5 mV
     - 0 LSB, -1.7 mV
     - 0 LSB, -7.9 mV
     - 0 LSB, 11.0 mV
     - 0 LSB, 10.9 mV
     - 0 LSB, -7.4 mV
     - 0 LSB, -7.2 mV
   * - 1015
     - 0 LSB, -0.9 mV
     - 0 LSB, -2.5 mV
     - 0 LSB, -1.5 mV
     - 0 LSB, -2.9 mV
     - 0 LSB, 11.0 mV
     - 0 LSB, 11.0 mV
     - time-out
     - 0 LSB, -9.5 mV

Every conversion that ran converted to its code, with and without rshunt, and the
output common mode came up in its normal state in all of them, so the state does not
depend on rshunt. Without rshunt the operating point failed at slow_cold for codes
150, 383 and 500 in all three attempts, before any time point, because the nodes
that only capacitors reach have no dc solution there. The start from a supply ramp
(startup bench) reaches the same state at every corner. The fast_cold conversion of
code 1015 with rshunt stopped on its time step in both tolerance attempts and ran out
of the bench's time-out of 15 minutes in the gear attempt; without rshunt it ran
through on its second attempt.

The output common-mode error at h15 stays within 10 mV at typical and slow_hot, and at
fast_cold with rshunt. It reaches -10.5 mV at fast_cold without rshunt and 11.0 mV at
slow_cold, against the design target of 10 mV. Every code is right there too, and the
miss of the target is listed in ``signoff/pending``.

Residue gain for each decision
------------------------------

The ``residue`` bench forces D = +1, 0 and -1 on each pair: two inputs for each set
of decisions (pair A, pair B) = (+1, -1), (0, 0) and (-1, +1), chosen so that r1 lies
within 0.4 V and r2 at +/-0.3 V. Every input is converted twice in a row and the gains
come from the second conversion of each pair, whose previous conversion held the same
input and decisions, so they are static gains. Each set runs in its own deck, led in
by a conversion with the previous set's decisions, and the three decks run side by
side. At slow_hot the same decks run once more at a quarter of the clock rate (the
``static_`` figures), and the row judges both. Every residue deck runs at the
default tolerances (see Integration). The figures below come from the extracted core
in the CI run of ``.ci/run`` in a fresh clone of commit 99d4da1 (2026-12-26), in
which the fast_cold decks of the sets (0, 0) and (-1, +1) stopped at the default
tolerances and ran through with gear; the clipped-hold decks ran at the default
tolerances at both corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - gain_err_a_p1_pct
     - -0.01695
     - -0.01598
     - -0.008524
     - -0.01138
   * - gain_err_a_0_pct
     - -0.01586
     - -0.01946
     - -0.007895
     - -0.01375
   * - gain_err_a_m1_pct
     - -0.01555
     - -0.02132
     - -0.006439
     - -0.01607
   * - gain_err_b_p1_pct
     - -0.05212
     - -0.06371
     - -0.03979
     - -0.03736
   * - gain_err_b_0_pct
     - -0.06435
     - -0.08371
     - -0.05586
     - -0.03841
   * - gain_err_b_m1_pct
     - -0.04991
     - -0.06561
     - -0.03796
     - -0.06286
   * - static_gain_err_a_p1_pct
     - not run
     - -0.0159
     - not run
     - not run
   * - static_gain_err_a_0_pct
     - not run
     - -0.01448
     - not run
     - not run
   * - static_gain_err_a_m1_pct
     - not run
     - -0.01723
     - not run
     - not run
   * - static_gain_err_b_p1_pct
     - not run
     - -0.06481
     - not run
     - not run
   * - static_gain_err_b_0_pct
     - not run
     - -0.08481
     - not run
     - not run
   * - static_gain_err_b_m1_pct
     - not run
     - -0.06462
     - not run
     - not run
   * - offset_mv
     - -0.01284
     - -0.01183
     - -0.0124
     - -0.0161
   * - offset_b_mv
     - 0.0007938
     - 0.003016
     - 0.001154
     - -0.002065
   * - memory_a_uv
     - 276.9
     - 262.3
     - 174.6
     - 257.1
   * - static_memory_a_uv
     - not run
     - 261.8
     - not run
     - not run
   * - vcm_kick_mv
     - 6.058
     - 5.619
     - 5.626
     - 6.404
   * - vcm_err_zero_mv
     - 0.6548
     - 0.9681
     - 0.8161
     - 0.4828
   * - vcm_err_reference_mv
     - 0.1406
     - 0.4389
     - 0.3937
     - 0.08615
   * - clip_shift_mv
     - not run
     - not run
     - 3.895
     - 4.302
   * - cpu_s
     - 1032
     - 2310
     - 1286
     - 2749

Pair A's gain error stays within 0.022 % at every corner, near the 1/(A beta) of the
op-amp (0.031 % at slow_hot with 77.8 dB and beta of 0.41). Pair B reads up to
-0.085 % (static, D = 0 at slow_hot), and as much at a quarter of the clock rate as
at the full rate, so its excess over pair A is static and not settling. Its source is
not found yet: a top-plate switch four times wider moved nothing at ss, 85 C, 1.08 V
with bcs passives, where pair B misses the row (see Crossings). The comparators'
kickback through the comparator mux takes part: with the mux six times wider, pair
B's gain errors at fast_cold moved from -0.069 %, -0.041 % and -0.068 % (D = +1, 0
and -1) to -0.043 %, -0.106 % and -0.043 % (``signoff sim`` residue, extracted
core, see the design failures). It is the least margin of the row.

The first conversion of each pair differs from the second by the memory of the
previous conversion. Pair A's first residue moves by 0.35 mV to 0.55 mV over the
corners when its decision differs from the previous conversion's (memory_a_uv is the
largest such shift referred to the input, 175 uV to 277 uV), while the sampled charge itself lies within 10 uV of the source (a
slow_hot run on the schematic, read from its waveforms). Read from conversions with
different predecessors, as the bench first did, this shift showed up as gain errors
of up to 0.3 % that changed with the decision.

Crossings
---------

The specification's ranges allow four corners beyond those of the locked limits, in
which process, supply, temperature and the passives are crossed. They are set in
signoff/crossings/oshcyc_crossings.toml, which CI does not read. Its rows hold the
locked limits where a locked row applies, and add the project's own rows for the
saturation margin, the common-mode recovery and the phase generator.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
     - HBT
   * - slow_cold_high
     - ss
     - 1.32
     - -20
     - wcs
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - bcs
   * - slow_bcs_passives
     - ss
     - 1.08
     - 85
     - bcs
     - wcs
   * - fast_wcs_passives
     - ff
     - 1.32
     - -20
     - wcs
     - bcs

``make crossings`` runs each block's shortest bench once at every crossing, in three
calls of ``signoff sim`` with one thread for each ngspice run. The table gives each
call with the commit from the ``.run`` file beside its out folder and the blocks that
signoff's closing line names as schematics. In ``blocks`` and ``cmstart`` the MDAC
core is the layout extracted by Magic (build/layout/mdac_core.gds), and bias,
mdac_switches, comparator, clock_phases and the kit's logic cells are schematics. The
closing line of ``blocks`` shortens the last of them to "and 4 more". The
``schematic`` call runs loop and noise once more with every block as a schematic, the
core included, so that the saturation check can name the devices. The calls ran on a
work branch from d7529fc, whose later commits changed only the records script, its
tests, the Makefile and the cell list of the cmstart bench in the crossings
configuration, and were then applied to the main line. No file under spice/ or
layout/ changed between them.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - Netlists
   * - blocks
     - ``signoff sim signoff/crossings/oshcyc_crossings.toml loop noise comparator phases residue convert --corner slow_cold_high,fast_hot_low,slow_bcs_passives,fast_wcs_passives -j 2 --out build/crossings/blocks``
     - d7529fc
     - Schematic of bias, mdac_switches, comparator, sg13g2_inv_1, sg13g2_buf_1 and 4 more
   * - cmstart
     - ``signoff sim signoff/crossings/oshcyc_crossings.toml cmstart --corner slow_cold_high,fast_hot_low,slow_bcs_passives,fast_wcs_passives -j 1 --out build/crossings/cmstart``
     - d7529fc and the cmstart cell list
     - Schematic of bias, mdac_switches, comparator
   * - schematic
     - ``signoff sim signoff/crossings/oshcyc_crossings.toml loop noise --corner slow_cold_high,fast_hot_low,slow_bcs_passives,fast_wcs_passives -j 2 --schematic --out build/crossings/schematic``
     - d7529fc and the records script
     - Schematic of bias, mdac_switches, mdac_core, comparator

The ``blocks`` call took 33 minutes of wall time with two jobs, the ``schematic`` call
2 minutes, and ``cmstart`` 9 minutes with one job, which runs two decks at once.

The first ``cmstart`` call stopped before any simulation with ``SIGNOFF ERROR: opamp
is not in library.cells and has no [[cell]] entry``. The bench listed opamp and
capacitor_array, the children of the drawn mdac_core, as its cells, in the crossings
configuration and in signoff/oshcyc.toml alike. Both now list mdac_core in their
place, and the call above is the rerun.

Rows
~~~~

signoff's verdict on each row, as its log prints it, is given below. A row line
counts every crossing of its call. "Not measured" means that at least one run gave no
value, and the line names the first such run.

.. list-table::
   :header-rows: 1

   * - Run
     - signoff's row line
   * - blocks
     - ``row stability, not measured: 2 of 4 runs gave no value: at fast_hot_low, the post of bench loop exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.287 V, vdsat 0.252 V; n.xbias.xmpcr.nsg13_l under 50 mV above saturation: vds 0.199 V, vdsat 0.151 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds 0.222 V, vdsat 0.191 V; n.xcore.x106.n; see build/crossings/blocks/spec/loop/fast_hot_low/post.log``
   * - blocks
     - ``row cm_stability, not measured: 2 of 4 runs gave no value: at fast_hot_low, the post of bench loop exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.287 V, vdsat 0.252 V; n.xbias.xmpcr.nsg13_l under 50 mV above saturation: vds 0.199 V, vdsat 0.151 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds 0.222 V, vdsat 0.191 V; n.xcore.x106.n; see build/crossings/blocks/spec/loop/fast_hot_low/post.log``
   * - blocks
     - ``row noise, not measured: 2 of 4 runs gave no value: at fast_hot_low, the post of bench noise exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.287 V, vdsat 0.252 V; n.xbias.xmpcr.nsg13_l under 50 mV above saturation: vds 0.199 V, vdsat 0.151 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds 0.222 V, vdsat 0.191 V; n.xcore.x106.n; see build/crossings/blocks/spec/noise/fast_hot_low/post.log``
   * - blocks
     - ``row comparator_offset, met on the schematic: -0.625 mV (at least -30, at most 30) at fast_hot_low; 4 values from -0.625 to -0.125``
   * - blocks
     - ``row residue_gain, missed on the schematic: -0.192037 % (at least -0.1, at most 0.1) at slow_bcs_passives; 24 values from -0.19204 to -0.0091517, 3 outside``
   * - blocks
     - ``row conversion, met on the schematic: 0 LSB (at most 2) at slow_cold_high dc_code=523; 4 values from 0 to 0``
   * - blocks
     - ``row saturation, not measured: 2 of 4 runs gave no value: at fast_hot_low, the post of bench loop exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.287 V, vdsat 0.252 V; n.xbias.xmpcr.nsg13_l under 50 mV above saturation: vds 0.199 V, vdsat 0.151 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds 0.222 V, vdsat 0.191 V; n.xcore.x106.n; see build/crossings/blocks/spec/loop/fast_hot_low/post.log``
   * - blocks
     - ``row phase_decode, met on the schematic: 0 (at most 0) at slow_cold_high; 4 values from 0 to 0``
   * - blocks
     - ``row phase_glitches, met on the schematic: 0 (at most 0) at slow_cold_high; 4 values from 0 to 0``
   * - cmstart
     - ``row cm_recovery, met on the schematic: 1.667 us (at most 2) at fast_hot_low; 4 values from 1.333 to 1.667``
   * - schematic
     - ``row stability, not measured: 2 of 4 runs gave no value: at fast_hot_low, the post of bench loop exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.287 V, vdsat 0.252 V; n.xbias.xmpcr.nsg13_l under 50 mV above saturation: vds 0.199 V, vdsat 0.151 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds 0.222 V, vdsat 0.191 V; n.xcore.xopamp; see build/crossings/schematic/spec/loop/fast_hot_low/post.log``
   * - schematic
     - ``row cm_stability, not measured: 2 of 4 runs gave no value: at fast_hot_low, the post of bench loop exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.287 V, vdsat 0.252 V; n.xbias.xmpcr.nsg13_l under 50 mV above saturation: vds 0.199 V, vdsat 0.151 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds 0.222 V, vdsat 0.191 V; n.xcore.xopamp; see build/crossings/schematic/spec/loop/fast_hot_low/post.log``
   * - schematic
     - ``row noise, not measured: 4 of 4 runs gave no value: at slow_cold_high, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/schematic/spec/noise/slow_cold_high/run.log``
   * - schematic
     - ``row saturation, not measured: 2 of 4 runs gave no value: at fast_hot_low, the post of bench loop exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.287 V, vdsat 0.252 V; n.xbias.xmpcr.nsg13_l under 50 mV above saturation: vds 0.199 V, vdsat 0.151 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds 0.222 V, vdsat 0.191 V; n.xcore.xopamp; see build/crossings/schematic/spec/loop/fast_hot_low/post.log``

The rows that signoff gives as missed or not measured are these:

* residue_gain, missed at slow_bcs_passives. Pair B reads -0.120 % (D = +1),
  -0.192 % (D = 0) and -0.121 % (D = -1) there, and pair A stays within -0.034 %.
  At the other three crossings every gain error lies between -0.009 % and -0.077 %.
* stability, cm_stability and saturation, not measured at fast_hot_low and
  slow_bcs_passives, on the extracted core and on the schematic. The loop post stops
  on its operating-point check, because op-amp and bias devices sit less than 50 mV
  above saturation there.
* noise, not measured at fast_hot_low and slow_bcs_passives on the extracted core,
  for the same reason. On the schematic it is not measured at any crossing. At
  slow_cold_high and fast_wcs_passives ngspice stops on "Transient op failed, timestep
  too small" in the operating point that follows the .noise analysis, where the deck
  opens the sum switch to measure the summing-node capacitance. signoff voids a run on
  any ngspice error. The extracted core's noise at those two crossings is measured.

Every other row is met at every crossing: comparator_offset (one run without
mismatch), conversion at code 523, phase_decode, phase_glitches and cm_recovery. The
comparator runs of the crossings fed comparator_hi straight from 200 ohm, with no
switches on its threshold inputs; the crossings have not been run again since the
comparator bench drives both comparators through the mux.

Figures
~~~~~~~

The figures below come from the ``blocks`` and ``cmstart`` calls, with the extracted
core. A figure printed more than once in a run is given by its largest magnitude.
"none" marks a run that printed no value.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - slow_bcs_passives
     - fast_wcs_passives
   * - loop.pm_deg
     - 100.1
     - none
     - none
     - 100.9
   * - loop.unity_mhz
     - 39.56
     - none
     - none
     - 40.03
   * - loop.dc_gain_db
     - 82.97
     - none
     - none
     - 83.41
   * - loop.cm_pm_deg
     - 65.19
     - none
     - none
     - 64.17
   * - loop.cm_unity_mhz
     - 10.04
     - none
     - none
     - 10.54
   * - loop.overshoot_pct
     - 0.002285
     - none
     - none
     - 0.002254
   * - loop.cm_err_mv
     - 2.42
     - none
     - none
     - 1.012
   * - loop.sat_margin_mv
     - 112
     - none
     - none
     - 71.55
   * - noise.vin_uv
     - 115
     - none
     - none
     - 127.9
   * - noise.opamp_out_uv
     - 110.1
     - none
     - none
     - 144.1
   * - noise.ktc_uv
     - 76.32
     - none
     - none
     - 76.32
   * - noise.out_core_extracted_uv
     - 97.52
     - none
     - none
     - 109.8
   * - noise.out_pair_b_sampling_uv
     - 69.36
     - none
     - none
     - 69.14
   * - noise.sat_margin_mv
     - 112
     - none
     - none
     - 71.55
   * - comparator.offset_mv
     - -0.375
     - -0.625
     - -0.625
     - -0.125
   * - phases.decode_errors
     - 0
     - 0
     - 0
     - 0
   * - phases.glitch_count
     - 0
     - 0
     - 0
     - 0
   * - phases.gap_min_ns
     - 1.416
     - 1.143
     - 1.164
     - 1.417
   * - phases.bbm_a_sum_s_rst_ns
     - 0.218
     - 0.2246
     - 0.2687
     - 0.1508
   * - phases.bbm_b_sum_s_rst_ns
     - 0.2093
     - 0.2148
     - 0.2806
     - 0.1448
   * - phases.bbm_mux_vin_mux_res_ns
     - 0.1962
     - 0.2017
     - 0.326
     - 0.136
   * - phases.ref_delay_min_ns
     - 0.2938
     - 0.31
     - 0.4809
     - 0.207
   * - phases.s_rst_margin_ns
     - 0.3919
     - 0.2771
     - 0.2026
     - 0.4221
   * - phases.capture_to_reset_ns
     - 0.6352
     - 0.4911
     - 0.5416
     - 0.6271
   * - cmstart.settle_operating_point_us
     - 1.333
     - 1.333
     - 1.333
     - 1.167
   * - cmstart.settle_outputs_high_us
     - 1.333
     - 1
     - 0.6667
     - 1.167
   * - cmstart.settle_outputs_low_us
     - 0.5
     - 1.333
     - 1.333
     - 0.8333
   * - cmstart.settle_control_high_us
     - 1.333
     - 1.667
     - 1.5
     - 1.333
   * - cmstart.settle_control_low_us
     - 1.333
     - 1.333
     - 1.5
     - 1.5
   * - cmstart.settle_us
     - 1.333
     - 1.667
     - 1.5
     - 1.5
   * - residue.gain_err_a_p1_pct
     - -0.01255
     - -0.02794
     - -0.02109
     - -0.009152
   * - residue.gain_err_a_0_pct
     - -0.0123
     - -0.03275
     - -0.03395
     - -0.01146
   * - residue.gain_err_a_m1_pct
     - -0.01543
     - -0.02786
     - -0.03075
     - -0.01664
   * - residue.gain_err_b_p1_pct
     - -0.0372
     - -0.04409
     - -0.1204
     - -0.07711
   * - residue.gain_err_b_0_pct
     - -0.05046
     - -0.04183
     - -0.192
     - -0.06179
   * - residue.gain_err_b_m1_pct
     - -0.03465
     - -0.04203
     - -0.1214
     - -0.04858
   * - residue.offset_mv
     - -0.01151
     - -0.01539
     - -0.01353
     - -0.01255
   * - residue.offset_b_mv
     - 0.0006098
     - 0.004373
     - 0.00675
     - -0.04409
   * - residue.memory_a_uv
     - 106.3
     - 174.9
     - 278.6
     - 82.47
   * - residue.vcm_kick_mv
     - 7.662
     - 5.001
     - 6.636
     - 7.322
   * - residue.cpu_s
     - 818.2
     - 351.5
     - 379.3
     - 847.3
   * - convert.code
     - 523
     - 523
     - 523
     - 523
   * - convert.code_err_lsb
     - 0
     - 0
     - 0
     - 0
   * - convert.cm_err_mv
     - 8.637
     - -16.96
     - -15.28
     - -4.23
   * - convert.cpu_s
     - 204.3
     - 134.3
     - 143.7
     - 223.2

The runs that signoff gives without figures are listed below with its line for each.

.. list-table::
   :header-rows: 1

   * - Run
     - Bench
     - Crossing
     - signoff's line
   * - blocks
     - loop
     - fast_hot_low
     - the post of bench loop exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.287 V, vdsat 0.252 V; n.xbias.xmpcr.nsg13_l under 50 mV above saturation: vds 0.199 V, vdsat 0.151 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds 
   * - blocks
     - loop
     - slow_bcs_passives
     - the post of bench loop exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.266 V, vdsat 0.256 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds 0.214 V, vdsat 0.193 V; n.xcore.x108.nsg13_lv under 50 mV above saturation: vds 
   * - blocks
     - noise
     - fast_hot_low
     - the post of bench noise exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.287 V, vdsat 0.252 V; n.xbias.xmpcr.nsg13_l under 50 mV above saturation: vds 0.199 V, vdsat 0.151 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds
   * - blocks
     - noise
     - slow_bcs_passives
     - the post of bench noise exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.266 V, vdsat 0.256 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds 0.214 V, vdsat 0.193 V; n.xcore.x108.nsg13_lv under 50 mV above saturation: vds
   * - schematic
     - loop
     - fast_hot_low
     - the post of bench loop exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.287 V, vdsat 0.252 V; n.xbias.xmpcr.nsg13_l under 50 mV above saturation: vds 0.199 V, vdsat 0.151 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds 
   * - schematic
     - loop
     - slow_bcs_passives
     - the post of bench loop exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.266 V, vdsat 0.256 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds 0.214 V, vdsat 0.193 V; n.xcore.xopamp.xm3n.n under 50 mV above saturation: vds 
   * - schematic
     - noise
     - slow_cold_high
     - ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/schematic/spec/noise/slow_cold_high/run.log
   * - schematic
     - noise
     - fast_hot_low
     - the post of bench noise exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.287 V, vdsat 0.252 V; n.xbias.xmpcr.nsg13_l under 50 mV above saturation: vds 0.199 V, vdsat 0.151 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds
   * - schematic
     - noise
     - slow_bcs_passives
     - the post of bench noise exited with 1: oshcyc.measure.MeasureError: operating point: n.xbias.xmnm.nsg13_lv under 50 mV above saturation: vds 0.266 V, vdsat 0.256 V; n.xbias.xmpr.nsg13_lv under 50 mV above saturation: vds 0.214 V, vdsat 0.193 V; n.xcore.xopamp.xm3n.n under 50 mV above saturation: vds
   * - schematic
     - noise
     - fast_wcs_passives
     - ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 8 more; see build/crossings/schematic/spec/noise/fast_wcs_passives/run.log

Code 523 converts to 523 at every crossing. At fast_hot_low and slow_bcs_passives the
output common mode at the start of h15 is 17.0 mV and 15.3 mV below vcm, against the
10 mV that finding R3 of the design review asks of it. Pair A's memory of the previous
conversion, referred to the input (memory_a_uv), is 82 uV to 279 uV, the most at
slow_bcs_passives. The least gap of the phase generator is 1.14 ns to 1.42 ns across
the crossings, and at least 0.49 ns pass from the decision capture to the comparator
reset.

Saturation margin
~~~~~~~~~~~~~~~~~

At slow_cold_high and fast_wcs_passives every op-amp and bias device that carries
current sits at least 50 mV above saturation. The least margins are 112.1 mV
(xbias.xmpr) and 71.6 mV (xbias.xmpcr) on the schematic, within 0.1 mV of those on
the extracted core. At the two crossings with 1.08 V and 85 C the check fails. Their loop and noise
figures are read below from the same run folders past that check, so signoff holds no
value for them. On the extracted core the op-amp's devices are the drawn fingers,
numbered anew, so the count there is of fingers.

.. list-table::
   :header-rows: 1

   * - Run
     - Bench
     - Crossing
     - Devices under 50 mV
     - Least
     - Least margin (mV)
     - Figures read past the operating-point check
   * - blocks
     - loop
     - fast_hot_low
     - 157
     - ``n.xbias.xmpr.nsg13_lv``
     - 31.8
     - pm 81.66 deg, cm pm 57.81 deg
   * - blocks
     - loop
     - slow_bcs_passives
     - 124
     - ``n.xcore.x147.nsg13_lv``
     - 6.2
     - pm 80.59 deg, cm pm 59.29 deg
   * - blocks
     - noise
     - fast_hot_low
     - 157
     - ``n.xbias.xmpr.nsg13_lv``
     - 31.8
     - vin 153.7 uV
   * - blocks
     - noise
     - slow_bcs_passives
     - 124
     - ``n.xcore.x147.nsg13_lv``
     - 6.2
     - vin 140.3 uV
   * - schematic
     - loop
     - fast_hot_low
     - 10
     - ``n.xbias.xmpr.nsg13_lv``
     - 31.7
     - pm 83.32 deg, cm pm 58.62 deg
   * - schematic
     - loop
     - slow_bcs_passives
     - 7
     - ``n.xcore.xopamp.xmc.ns``
     - 6.2
     - pm 82.4 deg, cm pm 60.26 deg
   * - schematic
     - noise
     - fast_hot_low
     - 10
     - ``n.xbias.xmpr.nsg13_lv``
     - 31.7
     - vin 156.3 uV
   * - schematic
     - noise
     - fast_wcs_passives
     - unreadable
     - build/crossings/schematic/spec/noise/fast_wcs_passives/csum.txt is missing
     - 
     - 
   * - schematic
     - noise
     - slow_bcs_passives
     - 7
     - ``n.xcore.xopamp.xmc.ns``
     - 6.2
     - vin 139.8 uV

The schematic names the devices under 50 mV in its loop run. The noise run at each
crossing has the same operating point.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Device (schematic loop run)
     - vds above vdsat (mV)
   * - fast_hot_low
     - ``n.xbias.xmpr.nsg13_lv``
     - 31.7
   * - fast_hot_low
     - ``n.xcore.xopamp.xmc.ns``
     - 33.0
   * - fast_hot_low
     - ``n.xcore.xopamp.xm5n.n``
     - 33.6
   * - fast_hot_low
     - ``n.xcore.xopamp.xm5p.n``
     - 33.6
   * - fast_hot_low
     - ``n.xbias.xmnm.nsg13_lv``
     - 35.1
   * - fast_hot_low
     - ``n.xcore.xopamp.xm6n.n``
     - 36.0
   * - fast_hot_low
     - ``n.xcore.xopamp.xm6p.n``
     - 36.0
   * - fast_hot_low
     - ``n.xcore.xopamp.xm3n.n``
     - 36.9
   * - fast_hot_low
     - ``n.xcore.xopamp.xm3p.n``
     - 36.9
   * - fast_hot_low
     - ``n.xbias.xmpcr.nsg13_l``
     - 47.9
   * - slow_bcs_passives
     - ``n.xcore.xopamp.xmc.ns``
     - 6.2
   * - slow_bcs_passives
     - ``n.xbias.xmnm.nsg13_lv``
     - 10.4
   * - slow_bcs_passives
     - ``n.xcore.xopamp.xm3n.n``
     - 12.1
   * - slow_bcs_passives
     - ``n.xcore.xopamp.xm3p.n``
     - 12.1
   * - slow_bcs_passives
     - ``n.xbias.xmpr.nsg13_lv``
     - 21.3
   * - slow_bcs_passives
     - ``n.xcore.xopamp.xm5n.n``
     - 23.4
   * - slow_bcs_passives
     - ``n.xcore.xopamp.xm5p.n``
     - 23.4

At fast_hot_low the least margin is that of the bias block's PMOS reference
xbias.xmpr (31.7 mV), and every op-amp device under 50 mV lies between 33.0 mV and
36.9 mV. At slow_bcs_passives the CMFB control device xopamp.xmc is least, with
6.2 mV, followed by the bias mirror xbias.xmnm (10.4 mV) and the first-stage sinks
xm3p and xm3n (12.1 mV). Read past the check, the input-referred noise at fast_hot_low is 153.7 uV
on the extracted core and 156.3 uV on the schematic, above the 150 uV of the noise
row.

Mismatch
--------

``make mismatch`` runs the residue and convert benches at the typical corner with five
fixed-seed mismatch samples and the run without mismatch, on the extracted core with
the other blocks as schematics, as signoff's closing line gives. Sample N loads the
kit's mismatch libraries (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch,
hbt_typ_mismatch) with ``.option seed=N``, so the seeds are 1 to 5. signoff's help
gives ``--samples`` as "this many samples for the rows that have any". Neither the
residue_gain row nor the conversion row has samples, yet ``signoff sim --samples 5``
made the samples of both benches. The samples carry none of a row's ``at`` values,
so the first convert call ran its eight codes without mismatch and
stopped each of its five samples with "convert needs dc_code". The convert call below
names the eight codes with ``--at``.

The kit's cap_cmim in its mismatch library scales each instance by
1 + (agauss(1, 0.01, 1) - 1)/sqrt(A), with A the capacitor's area in square
micrometres. This is a sigma of 1 % divided by the square root of the area, 0.071 %
for the 14.12 um units of the capacitor pairs. The extracted core holds its MIM
capacitors as cap_cmim instances, so the samples carry capacitor mismatch as well as
that of the MOS devices and resistors. A deck of three such units with the mismatch
library and seed 3, run outside the project, gave 300.98 fF, 301.30 fF and 301.24 fF
against 301.32 fF without it, so each instance draws its own value.

The convert decks of one seed differ only in their input, so they draw the same device
values at every code. The residue and convert decks contain different instances, so
seed N need not give the same device values in both, and the two tables below are not
paired by seed.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - Netlists
   * - residue
     - ``signoff sim signoff/oshcyc.toml residue --corner typical --samples 5 -j 1 --out build/mismatch/residue``
     - d7529fc and the mismatch target's variables
     - Schematic of bias, mdac_switches, comparator, clock_phases
   * - convert
     - ``signoff sim signoff/oshcyc.toml convert --corner typical --samples 5 --at dc_code=8,150,383,500,523,640,873,1015 -j 3 --out build/mismatch/convert``
     - d7529fc and the mismatch target's code sweep
     - Schematic of bias, mdac_switches, comparator, clock_phases

signoff's row lines follow. Neither row has samples, so each counts the run without
mismatch alone, and signoff prints the samples of a bench as a separate line of
ranges and sigmas.

.. list-table::
   :header-rows: 1

   * - Run
     - signoff's row line
   * - residue
     - ``row residue_gain, met on the schematic: -0.0741966 % (at least -0.1, at most 0.1) at typical; 6 values from -0.074197 to 0.0025199``
   * - convert
     - ``row conversion, met on the schematic: 0 LSB (at most 2) at typical dc_code=8.0; 8 values from 0 to 0``
   * - convert
     - ``row conversion_typical, met on the schematic: 0 LSB (at most 2) at typical dc_code=8.0; 8 values from 0 to 0``
   * - convert
     - ``row model_agreement, not measured: 8 of 8 runs gave no value: at typical dc_code=8.0, no line 'model_err_lsb = number' was printed (only: code, code_err_lsb, cm_err_mv, valid_us, cpu_s); see build/mismatch/convert/spec/convert/typical_dc_code_8.0/command.log``

Residue gain and offset
~~~~~~~~~~~~~~~~~~~~~~~

The gain errors of each pair and decision and the op-amp's input offset (offset_mv,
which also holds the mismatch of the switches' charge injection) are given without
mismatch and over the five samples. Sigma is the sample standard deviation, and worst
is the value of largest magnitude.

.. list-table::
   :header-rows: 1

   * - Figure
     - Without mismatch
     - Mean
     - Sigma
     - Worst
     - Samples
   * - gain_err_a_p1_pct
     - 0.00252
     - 0.04485
     - 0.1272
     - 0.2715
     - 5 of 5
   * - gain_err_a_0_pct
     - -0.01776
     - -0.01782
     - 0.03272
     - -0.06078
     - 5 of 5
   * - gain_err_a_m1_pct
     - -0.009265
     - -0.02253
     - 0.0319
     - -0.07185
     - 5 of 5
   * - gain_err_b_p1_pct
     - -0.05288
     - -0.0719
     - 0.03322
     - -0.111
     - 5 of 5
   * - gain_err_b_0_pct
     - -0.0742
     - -0.09202
     - 0.04201
     - -0.1527
     - 5 of 5
   * - gain_err_b_m1_pct
     - -0.05551
     - -0.07487
     - 0.03056
     - -0.1089
     - 5 of 5
   * - offset_mv
     - -0.01382
     - -0.07643
     - 0.9564
     - -1.779
     - 5 of 5
   * - offset_b_mv
     - 0.002956
     - -0.1186
     - 0.9619
     - -1.821
     - 5 of 5

Without mismatch every gain error lies within 0.075 %. With mismatch, pair B reads
beyond 0.1 % in two seeds (seed 1 at D = 0, and seed 3 at every decision, down to
-0.153 %), and seed 3 gives pair A +0.271 % with D = +1 against -0.061 % and
-0.072 % with D = 0 and -1. In that seed the residue for x = 0.05 (r1 near -0.4 V)
moves 0.14 mV from the run without mismatch and that for x = 0.2 moves 0.95 mV. The
cause was not traced further. The residue_gain row is set without capacitor mismatch,
so no row judges these samples. The op-amp's input offset has a sigma of 0.96 mV over
the five seeds and reaches -1.78 mV in seed 1.

Conversion
~~~~~~~~~~

The code error (code less dc_code, in LSB) of the eight DC inputs without mismatch and
in each sample follows. The bench's own code_err_lsb is its magnitude.

.. list-table::
   :header-rows: 1

   * - dc_code
     - without mismatch
     - seed 1
     - seed 2
     - seed 3
     - seed 4
     - seed 5
     - Mean
     - Sigma
     - Worst
   * - 8
     - 0
     - -1
     - 1
     - -2
     - -3
     - 3
     - -0.4
     - 2.408
     - -3
   * - 150
     - 0
     - -2
     - 0
     - -2
     - -3
     - 3
     - -0.8
     - 2.387
     - -3
   * - 383
     - 0
     - -2
     - 0
     - -2
     - -3
     - 3
     - -0.8
     - 2.387
     - -3
   * - 500
     - 0
     - -1
     - 0
     - -3
     - -3
     - 3
     - -0.8
     - 2.49
     - -3
   * - 523
     - 0
     - -2
     - 0
     - -3
     - -3
     - 3
     - -1
     - 2.55
     - -3
   * - 640
     - 0
     - -1
     - 1
     - -3
     - -3
     - 3
     - -0.6
     - 2.608
     - -3
   * - 873
     - 0
     - -1
     - 0
     - -3
     - -3
     - 3
     - -0.8
     - 2.49
     - -3
   * - 1015
     - 0
     - -2
     - 0
     - -3
     - -3
     - 3
     - -1
     - 2.55
     - -3

Over all 40 conversions with mismatch the code error (code less dc_code) has a mean
of -0.78 LSB, a sigma of 2.26 LSB and a worst of -3 LSB.


In each seed the error is the same within 1 LSB at all eight codes, so it acts as an
offset of the converter rather than a gain error. Seeds 4 and 5 put every code 3 LSB
off (-3 and +3, where the table's worst gives the first of the tie), beyond the 2 LSB
of the conversion row, which signoff applies to the
runs without mismatch alone. The model_agreement row is not measured, because the
converter's model is not built yet and convert prints no model_err_lsb.

The residue call ran with one job beside the crossings and took 54 minutes of wall
time (392 s to 897 s of CPU a run). The convert call ran with three jobs and took
43 minutes (129 s to 205 s of CPU a run).
