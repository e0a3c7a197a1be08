Verification record
===================

All figures on this page come from the schematic (no layout is drawn yet), simulated
in ngspice 45 with one thread a run, at the corners of the locked limits.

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

CPUTABLE

CI
--

CIWALL
