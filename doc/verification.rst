Verification record
===================

All figures on this page come from the schematic, simulated before the capacitor
pairs were drawn, in ngspice 45 with one thread a run, at the corners of the locked
limits. The drawn pairs and their extracted figures are in Layout of the MDAC core.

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
every whole-circuit bench keeps ``trtol=1``. The saved nodes are the three that the
measurement reads, the d_cosim bridges are one per logic port, and the phase
generator has 330 transistors of its own (a first cut from kit cells had about 630
and took 489 s for the phase bench alone).

These runs were made outside CI with the bench's own deck, from the sign-off tool's
header and netlist of the same corner.

Integration
-----------

Every whole-circuit deck uses ``trtol=1`` and ``rshunt=1e12``, with the trapezoidal
rule at typical, slow_hot and slow_cold and gear at fast_cold, where the trapezoidal
rule stopped on a time step too small in a third of the runs. A run that stops this way
is run once more with the other method, and its CPU time then holds both attempts. At typical the gear run of code 523 took 268 CPU seconds against 205 for
the trapezoidal one, with the same code and a CM error within 0.02 mV of it (runs outside
CI, from the sign-off tool's deck and header of that corner).

CPU time of the sign-off benches
--------------------------------

The table was made by ``python3 -m oshcyc.cputable`` from the logs of the final CI run
(``.ci/run`` in a fresh clone, 2026-12-23). Command benches give ngspice's user and
system time as cpu_s, plain decks give ngspice's elapsed time. The loop and noise
decks print no time (each took under a minute of wall time, read from the file times
of their run folders), and the start-up run at fast_cold stopped before printing one.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Seconds
     - From
   * - comparator
     - typical_sample_1
     - 14
     - elapsed
   * - comparator
     - typical_sample_10
     - 17
     - elapsed
   * - comparator
     - typical_sample_11
     - 23
     - elapsed
   * - comparator
     - typical_sample_12
     - 13
     - elapsed
   * - comparator
     - typical_sample_13
     - 14
     - elapsed
   * - comparator
     - typical_sample_14
     - 14
     - elapsed
   * - comparator
     - typical_sample_15
     - 15
     - elapsed
   * - comparator
     - typical_sample_16
     - 21
     - elapsed
   * - comparator
     - typical_sample_17
     - 14
     - elapsed
   * - comparator
     - typical_sample_18
     - 18
     - elapsed
   * - comparator
     - typical_sample_19
     - 14
     - elapsed
   * - comparator
     - typical_sample_2
     - 16
     - elapsed
   * - comparator
     - typical_sample_20
     - 17
     - elapsed
   * - comparator
     - typical_sample_21
     - 14
     - elapsed
   * - comparator
     - typical_sample_22
     - 16
     - elapsed
   * - comparator
     - typical_sample_23
     - 20
     - elapsed
   * - comparator
     - typical_sample_24
     - 13
     - elapsed
   * - comparator
     - typical_sample_25
     - 24
     - elapsed
   * - comparator
     - typical_sample_26
     - 14
     - elapsed
   * - comparator
     - typical_sample_27
     - 15
     - elapsed
   * - comparator
     - typical_sample_28
     - 14
     - elapsed
   * - comparator
     - typical_sample_29
     - 21
     - elapsed
   * - comparator
     - typical_sample_3
     - 16
     - elapsed
   * - comparator
     - typical_sample_30
     - 15
     - elapsed
   * - comparator
     - typical_sample_4
     - 14
     - elapsed
   * - comparator
     - typical_sample_5
     - 23
     - elapsed
   * - comparator
     - typical_sample_6
     - 14
     - elapsed
   * - comparator
     - typical_sample_7
     - 16
     - elapsed
   * - comparator
     - typical_sample_8
     - 14
     - elapsed
   * - comparator
     - typical_sample_9
     - 22
     - elapsed
   * - convert
     - fast_cold_dc_code_1015
     - 334
     - cpu_s
   * - convert
     - fast_cold_dc_code_150
     - 326
     - cpu_s
   * - convert
     - fast_cold_dc_code_383
     - 302
     - cpu_s
   * - convert
     - fast_cold_dc_code_500
     - 331
     - cpu_s
   * - convert
     - fast_cold_dc_code_523
     - 318
     - cpu_s
   * - convert
     - fast_cold_dc_code_640
     - 303
     - cpu_s
   * - convert
     - fast_cold_dc_code_8
     - 313
     - cpu_s
   * - convert
     - fast_cold_dc_code_873
     - 325
     - cpu_s
   * - convert
     - slow_cold_dc_code_1015
     - 206
     - cpu_s
   * - convert
     - slow_cold_dc_code_150
     - 215
     - cpu_s
   * - convert
     - slow_cold_dc_code_383
     - 212
     - cpu_s
   * - convert
     - slow_cold_dc_code_500
     - 204
     - cpu_s
   * - convert
     - slow_cold_dc_code_523
     - 209
     - cpu_s
   * - convert
     - slow_cold_dc_code_640
     - 206
     - cpu_s
   * - convert
     - slow_cold_dc_code_8
     - 199
     - cpu_s
   * - convert
     - slow_cold_dc_code_873
     - 226
     - cpu_s
   * - convert
     - slow_hot_dc_code_1015
     - 193
     - cpu_s
   * - convert
     - slow_hot_dc_code_150
     - 188
     - cpu_s
   * - convert
     - slow_hot_dc_code_383
     - 191
     - cpu_s
   * - convert
     - slow_hot_dc_code_500
     - 220
     - cpu_s
   * - convert
     - slow_hot_dc_code_523
     - 200
     - cpu_s
   * - convert
     - slow_hot_dc_code_640
     - 195
     - cpu_s
   * - convert
     - slow_hot_dc_code_8
     - 188
     - cpu_s
   * - convert
     - slow_hot_dc_code_873
     - 192
     - cpu_s
   * - convert
     - typical_dc_code_1015
     - 192
     - cpu_s
   * - convert
     - typical_dc_code_150
     - 246
     - cpu_s
   * - convert
     - typical_dc_code_383
     - 208
     - cpu_s
   * - convert
     - typical_dc_code_500
     - 238
     - cpu_s
   * - convert
     - typical_dc_code_523
     - 206
     - cpu_s
   * - convert
     - typical_dc_code_640
     - 204
     - cpu_s
   * - convert
     - typical_dc_code_8
     - 230
     - cpu_s
   * - convert
     - typical_dc_code_873
     - 198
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
     - 206
     - cpu_s
   * - residue
     - fast_cold
     - 940
     - cpu_s
   * - residue
     - slow_cold
     - 633
     - cpu_s
   * - residue
     - slow_hot
     - 172
     - cpu_s
   * - residue
     - typical
     - 198
     - cpu_s
   * - settling
     - slow_hot
     - 449
     - cpu_s
   * - startup
     - fast_cold
     - no time in the log
     - none
   * - startup
     - slow_cold
     - 401
     - cpu_s
   * - startup
     - slow_hot
     - 374
     - cpu_s
   * - startup
     - typical
     - 393
     - cpu_s

Sum over the runs with a time: 196 CPU minutes.

CI
--

The final CI run took 1758 s of wall time on eight cores: 108 s of tests, 1644 s of
sign-off, and the rest for set-up. Three earlier runs took 1871 s, 1919 s and 1898 s,
over the 30 minutes that CI aims at (see the design failures).
