Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix
that the design carries now. Every figure comes from the schematic unless the entry
says extracted. Where an entry names no bench, the figure comes from a design run of
that block's bench at one corner, outside CI.

Conversion control
------------------

Logic counted twice as fast in ngspice
   The RTL counted each clock edge twice under d_cosim. Cause: the adc_bridge
   had separate low and high thresholds, and an input between them reads as
   unknown, so each edge gave the RTL two events (0 to x to 1). Fix: one
   threshold at vdd/2 for every bridge into the logic.

Registers unknown after reset in ngspice
   With rst_n held low from time zero the RTL never saw an edge on it, so its
   asynchronous reset never ran and every register stayed unknown. Fix: the
   benches give a reset pulse before the first clock rise, as a power-on reset
   would.

Return statements in functions
   The flow's standard front end stops on ``return`` inside a function. Fix: the
   functions assign their result to their own name.

Op-amp and bias
---------------

CMFB of the wrong sign
   A control device acting directly on the first stage gave positive common-mode
   feedback through the two inverting stages. Fix: an NMOS control device whose
   current is mirrored into steered PMOS sources of the first stage.

Leakage swamped the 1 Tohm bench paths
   The input pair's gate leakage (about 60 pA) moved the summing nodes by 0.3 V
   to 0.4 V through 1 Tohm, and the CMFB sense node's leakage overwhelmed its path.
   Fix: the .ac and .noise benches give the DC state through 1 GH inductors, and
   the sense node's DC source is solved by nested DC sweeps.

Negative CM loop gain at the CMFB gate
   The output common mode also reaches the first stage through Cf and the tail's
   output conductance, a positive path inside that cut. Fix: the loop is cut at
   the series resistors at the first-stage outputs, which hold both paths.

DC gain 74 dB at slow_hot
   The NMOS cascodes had gm/gds of 18 at 0.22 V of vds. Fix: cascodes of
   l = 2 um and a wider output device, for 78.9 dB.

Flicker noise of the steered sources
   The steered PMOS sources at l = 0.26 um and a 1.1 kohm nulling resistor gave
   313 uV of output noise. Fix: l = 1 um and 0.83 kohm (301 uV, still over budget).

CMFB cascode out of saturation at slow_hot
   It sat 24 mV above vdsat. Fix: the CMFB diode and steered sources run at half
   density.

Comparator
----------

Threshold moved by the source impedance
   The first cut (4 um tail, reset released on the clock itself) read +8.6 mV
   through 200 ohm and -4.1 mV through 10 ohm. Cause: the pairs' channel charge is
   drawn through the signal source but not through the stiff ladder as the tail
   turns on. Fix: a 1 um tail, and the integration nodes released eight gate
   delays after the tail turns on.

Kickback from two comparators on one source
   At fast_cold two comparators on a 600 ohm source moved the threshold by
   25.7 mV. Cause: the integration nodes couple through the pairs' overlap
   capacitance while the two sides enter triode unevenly. Fix: 4 um NMOS
   cascodes between the pairs and the integration nodes (8.5 mV).

Thresholds moved by the comparator mux
   The comparator bench fed comparator_hi from 200 ohm and ran its samples at
   typical alone, while adc feeds both comparators through the comparator mux. With
   the mux in the bench, its 4u/8u legs (2.7 kohm at vdd/2 at slow_cold) moved both
   thresholds outward by 12.3 mV at typical and 40.8 mV at slow_cold without
   mismatch, and over 30 samples comparator_lo reached -36.0 mV at 3 sigma at
   typical and -68.4 mV at slow_cold. Cause: the signal pairs draw their channel
   charge through the mux as the tails turn on, and the threshold pairs sit on the
   ladder's 5 pF. A mux of 24u/48u (0.45 kohm) brought every offset row within
   25.6 mV, but moved pair B's residue gain with D = 0 at fast_cold from -0.041 % to
   -0.106 % (residue bench, extracted core): there lclk rises 38 ps after pair B's
   top-plate drive falls through vdd/2, and the lower resistance lets the
   comparators' kickback reach the residue as it is sampled. Fix: the mux stays at
   4u/8u, and each comparator's threshold inputs go through an on switch of half
   the mux leg beside an off one, so both pairs meet the same impedance (-0.2 mV on
   the residue path at every corner without mismatch).

Slow reset of the outputs
   q stayed high 0.83 ns after the clock fell at slow_cold because reset went
   through the same delay chain. Fix: a NAND in the chain and output pull-downs
   (0.25 ns).

Long-channel delay stages too slow
   Delay stages of l = 1 um and 0.5 um gave 1.59 ns and 1.53 ns for 5 mV at
   slow_cold. Fix: minimum-length stages (1.30 ns).

MDAC and residue
----------------

Clipped hold shifts the next first residue
   After a +0.6 V input the residue of step 1 at code 523 read 11.1 mV (slow_cold)
   and 12.9 mV (fast_cold) off the same step after an in-range input (residue bench,
   clipped-hold run, schematic), against 0.5 mV. Cause: in the clipped hold the
   first-stage outputs rail on the Miller capacitors, and they have not recovered
   when step 1 starts. The summing-node reset in the gap removes the charge on the
   summing nodes but not this state. A switch across the first-stage outputs, closed
   with the reset in every gap, made whole-circuit runs stop on a time step too
   small and was taken out. Holding pair B on the summing nodes through the gaps
   inside the track brought the shift to 1.7 mV at fast_cold (residue bench,
   schematic). Open after three attempts, listed in ``signoff/pending``.

Residue gain of pair B read from drifting summing nodes
   Pair B's gain read from the output voltages changed with the hold time. Cause:
   the summing nodes drift while a pair holds, and the output follows them. The
   first fix read each held sample as the charge across the sampling capacitor and
   its top plate at the instant the top-plate switch opens, but on the extracted core
   that charge sits partly on parasitics the bench can't see, and the comparators'
   kickback reaches the plates as they open. Fix: the input and each residue are read
   on the input pins and the op-amp outputs 1 ns ahead of the instant the sampling
   pair's top plate opens.

Last hold of the residue run had no sampling edge
   The gain run ended with its last step, so the drive that ends that step never fell
   and the reading failed at every corner. Fix: two tracking half-periods after the
   last step.

Input noise over budget
   The first op-amp read 208.3 uV at slow_hot and the second 183.6 uV (noise bench,
   schematic), against 150 uV, and the first whole-circuit cut 187.6 uV. Cause: an
   op-amp noise factor near 2.4, 0.6 pF sampled a side, and pair B's sampling
   switches counted both in the .noise total and as kT/C. Fix: Cc of 4 pF with the
   tail at 270 uA, 1.2 pF sampled a side, top-plate switches of 1 um that hold the
   sampling bandwidth near 70 MHz, and pair B's own switches taken out of the .noise
   total. The reset term now takes the summing-node capacitance that the bench
   measures (about 0.25 pF against the 0.11 pF first assumed), which moved the
   estimate from 132.5 uV to 137 uV at slow_hot on the schematic.

Pair A's residue remembered the previous conversion
   Read from six conversions of different inputs, pair A's gain error spread with
   the decision, for example +0.130 %, -0.170 % and -0.180 % for D = +1, 0 and -1 at
   slow_hot (residue bench, schematic), while longer tracks, wider top-plate switches
   and more reference decoupling moved nothing. Cause: the first residue of a
   conversion shifts by about 0.45 mV when pair A's decision differs from the
   previous conversion's, and a two-point gain from conversions with different
   predecessors takes that shift as a slope. The sampled charge itself was within
   10 uV of the source. Fix: the residue bench converts every input twice and reads
   the static gain from the second conversion of each pair (+0.003 %, -0.021 % and
   +0.003 % for pair A at slow_hot on the schematic), and prints the shift referred
   to the input as memory_a_uv. The source of the memory is not found yet, so the
   model must carry it.

Cascode biases that do not track the devices
   At the 1.08 V, 85 C crossings op-amp and bias devices sit under 50 mV above
   saturation, the CMFB control device xopamp.xmc at 6.2 mV with slow devices and
   bcs passives (loop bench, schematic, make crossings). Cause: ncas and pcas follow
   5 uA through rppd, whose best-case value shrinks the drops while the slow devices'
   vdsat grows. Open: a replica cascode bias, listed in ``signoff/pending``.

Pair B's gain at the passives' best case
   With slow devices, 85 C, 1.08 V and bcs passives pair B reads -0.192 % (D = 0)
   against 0.1 %, while pair A stays within 0.034 % (residue bench, extracted core,
   make crossings). bcs resistors alone give -0.160 % and bcs capacitors alone
   -0.133 %, and a top-plate switch four times wider moved nothing. Cause not found;
   listed in ``signoff/pending``.

Output common mode 11 mV off at slow_cold
   The output common mode at h15 is 11.0 mV above vcm at slow_cold against the
   design target of 10 mV, with every code right (convert bench, extracted core). The
   loop bench reads under 3.1 mV there, so the excess comes with the switching of the
   whole circuit. Open, listed in ``signoff/pending``.

Output stage too slow for the held full-scale step
   With the output stage at 120 uA a side, settling at slow_hot read 0.0512 % on the
   held full-scale step (settling bench, schematic). Cause: the falling output slewed
   at 20 V/us, overshot by 6 %, and the 1 um top-plate switch lagged it. Fix: 160 uA
   a side, so the output slews at 25 V/us and the step ends without a ringing tail.

CMFB mirror of 1:8
   With the whole source current steered through a 1:8 mirror the common-mode phase
   margin read 30 to 39 degrees over the corners (loop bench, schematic). Fix: a 1:4
   mirror and a sense node divided by 200 fF against vss, for 57 to 66 degrees.

Capacitor units off the via grid
   The first unit size put the MIM PCell's vias off the manufacturing grid, and the
   drawn pairs failed DRC. Fix: units of 14.12 um (0.3 pF), whose vias land on the
   grid, in the schematic and the layout script alike.

Drawn core behind the schematic
   The output devices were resized in the schematic (xm7 to 20 fingers, xm8 to 32)
   after the core was drawn, and CI failed on LVS of mdac_core. Fix: the layout
   script draws the present sizes. The core's LVS runs in CI, so a resize that
   skips the layout cannot land.

TopVia2 beside the positive summing node's strip
   The TopVia2 row on each positive unit spanned 6 um, and the TopMetal2 strip of
   the lower positive row ended 1.5 um past the centre of its last unit, so one
   via of each pair lay wholly outside TopMetal2. The kit's TV2.d deck measures the
   enclosure only of a via that overlaps TopMetal2, and the sign-off DRC passed.
   Fix: the strip runs 3 um past that centre, and each via row is placed 0.5 um
   inside the strip's length. A KLayout query of the drawn core of 99d4da1, outside
   CI, finds no cut of Via1 to TopVia2 outside the metal above or below it.

Benches and simulation
----------------------

Port cells wired output first
   The benches' kit buffers were connected as if their first pin were the input, so
   the logic drove its own input bridge. The kit's buffer lists X before A. Fix: the
   pin order is taken from the kit's subcircuit line.

Forced time points
   ``.tran 0.2n`` also sets the largest step, so a conversion took at least 10,500
   points and 5 CPU minutes. Fix: ``.tran 2n``, which leaves the step to the
   truncation error.

Tighter reltol broke the operating point
   ``reltol=1e-4`` with the whole circuit gave no operating point at all. Fix: the
   default reltol in the whole-circuit decks. The plain decks of the loop and noise
   benches keep it.

Operating point with the op-amp at the rails
   The whole circuit's operating point at slow_hot (with ``rshunt=1e12``) came up
   with both op-amp outputs near a rail in seven of the eight conversion runs, and the
   conversion kept that state. The output common mode was 235 mV low at the start of
   step 1 and the codes were 14 to 42 LSB off (convert bench, schematic). Cause: the
   CMFB steered only 20 uA of the 90 uA sources, through a cascode that limited it,
   and a high summing-node common mode starved the PMOS tail. Fix: the CMFB steers
   the whole source current through a 1:4 mirror, and pair B stays on the summing
   nodes through the gaps inside the track, so the reset there returns its top plates
   to vcmi. The cmstart bench starts bias and mdac from both outputs at each rail and
   from vctrl at each rail at every corner. Without rshunt the operating point of the
   cmstart deck still failed at slow_cold, so the decks keep rshunt (see Integration
   in the verification record).

Summing nodes high through the track
   After the op-amp change pair B's top plates held the summing nodes 0.2 V to 0.5 V
   above vcmi through the track, and the start-up from the operating point did not
   settle at slow_hot (startup bench, schematic). Fix: as above, pair B stays on the
   summing nodes in the gaps inside the track and the reset returns it to vcmi.

Looser tolerances stopped on the reference nodes
   With ``abstol=1e-10``, ``vntol=1e-5`` and ``chgtol=1e-13`` some whole-circuit runs
   stopped on a time step too small at vrefp, three of the eight conversions at
   fast_cold on the extracted core among them. Fix: a run that stops this way is run
   again at the default tolerances with rshunt, then with gear (retry chain in the
   bench code). The default charge tolerance alone at fast_cold ran two of the failed
   decks through but stopped the decision-path test's deck at vrefp, and gear with
   the loose tolerances stopped too, so neither was kept. One fast_cold conversion
   (code 1015, rshunt set) stopped in both tolerance attempts and ran out of the
   bench's 15 minutes in the gear attempt, with eight runs sharing the machine. A run
   said to be of the same deck alone went through at the first attempt, but the
   first-attempt deck of a later CI run, run alone, stopped at its CI instant (see
   Time-step stops that belong to the deck
   The first-attempt deck of the fast_cold conversion of code 1015 from the CI run of
   91efb86, run again by hand with nothing else on the machine, stopped at the same
   instant as in CI (1.7548 us, a time step too small, cause unrecorded), and the
   decks of codes 150 and 500 stopped at their CI instants too (0.2548 us and
   1.0048 us). The stops are therefore fixed by the deck, not by the load of the
   machine, and each came 0.3 ns into a falling clock edge. Between time points the
   logic nodes dec_up and dec_dn swung from +0 to -0 from one point to the next, the
   undamped ringing of the trapezoidal rule. Damping the rule with ``xmu=0.4`` ran the
   three decks through with the same codes, and ran through two residue decks that
   had stopped in CI, but it stopped the typical conversion of code 383 and three
   start-up decks, and it moved pair B's gain error with D = 0 at slow_hot from
   -0.056 % to -0.130 % (static: -0.059 % to -0.128 %), past the row's 0.1 %
   (residue bench, extracted core, ``signoff sim`` in the working tree). The damped
   rule is first order, and the residue gain depends on the integration of the
   switch transients at that level, so it was not kept. Gear with ``trtol=1`` ran
   seven of the eight fast_cold conversions through, at twice the CPU time, and
   stopped code 383 at vrefp, so it was not put first either. Fix: none that holds
   for every deck. The conversions keep the undamped rule first, and the retry chain
   now goes round from any link, so a deck that starts further down still gets every
   option once (see Integration in the verification record).

Decision-path test stopped with the damped rule
   With ``xmu=0.4`` in the first options, the decision-path test's deck (schematic)
   stopped at vrefp at slow_cold, and the test failed, because it ran ngspice once
   with no retry. Fix: the test runs its deck through the bench's retry chain, as the
   whole-circuit benches do; the damped rule itself was then dropped.

Residue gains that followed the tolerances
   At slow_hot the loose tolerances (``abstol=1e-10 vntol=1e-5 chgtol=1e-13``) gave
   pair B's gain error with D = -1 as -0.090 % and with D = 0 as -0.056 %; the same
   decks at the default tolerances gave -0.069 % and -0.088 %, and at
   ``reltol=1e-4`` -0.065 % and -0.089 % (residue gain decks of the CI run of
   91efb86, extracted core, run by hand with only the option line changed). The loose
   tolerances, chosen on the conversion decks, where a code does not move, left the
   gains 0.03 % from the converged figure, a third of the row's margin. Fix: the
   residue decks run at the default tolerances at every corner.

Stops at the reference pin not found
   The start-up decks at fast_cold and two of the four residue decks at fast_cold
   stopped at vrefp (trouble with node vrefp, a time step too small) with and without
   ``xmu=0.4``, and with gear. In scratch copies of the start-up deck at fast_cold
   (the first-attempt deck of the CI run of 91efb86, extracted core), an
   ideal capacitor in place of the vrefp decoupling MIM, an ideal resistor in place
   of the ladder's top resistor, or the four reference switches left out each let it
   run through; in the residue deck at fast_cold the ideal top resistor did not. A
   damping resistor of 25 ohm in series with each reference decap ran the start-up
   decks through, but the residue decks still stopped and, with ``xmu=0.4`` also set,
   the fast_cold conversion of code 8 then stopped at a clock edge, so it was not
   kept. The swaps were diagnostics
   only; the product keeps its kit devices. The cause is not found. The residue decks
   start at the default tolerances at fast_cold, and the start-up decks at every
   corner, where each of them ran through (verification record, Integration).

Main job stopped on an unknown core
   ``make convert`` stopped at once on an unknown subckt mdac_core: its standalone
   path built the netlist from its own list of leaf blocks, which had lost the core
   when it became a level of its own, and CI never ran the main job. Fix: the
   standalone path takes the cells of signoff/oshcyc.toml, with the drawn core's
   extracted netlist where ``make extracted`` has built it, and ``.ci/run`` runs
   ``make convert``, which exits 1 on a wrong code (code 523 at typical, extracted
   core, 83 s of CPU).

Start-up ramp stopped in every option set
   With switches on the comparators' threshold inputs, the start-up ramp deck at
   fast_cold stopped at vrefp 0.3 ns into a clock edge at the default tolerances
   (1.338 us), with gear (1.255 us) and at the loose tolerances (2.005 us) in the CI
   run of 98cd8ad, so the startup row had no figure there and the sign-off failed.
   Run by hand, the same deck ran through with gear at the loose tolerances (110 s of
   CPU) and with gear at ``reltol=1e-4`` (215 s), and stopped again with gear and
   ``gmin=1e-11``. Its cause is that of the stops at the reference pin, not found.
   Fix: a run that every option set of the chain stops runs once more with gear at
   the loose tolerances, after the others, so no run that they carry through changes
   its options (``signoff sim`` startup at fast_cold: 1.167 us).

A bench that named cells the library no longer has
   After the op-amp and the capacitor pairs became the drawn cell mdac_core, the
   cmstart bench still listed opamp and capacitor_array as its cells, and
   ``signoff sim`` refused the whole configuration (opamp is not in
   library.cells). Fix: cmstart lists mdac_core, as the other benches do.

Time step too small at fast_cold
   At fast_cold, codes 383 and 1015, the residue gain run and the start-up run from
   the operating point stopped with a time step too small near a phase edge. Without
   rshunt and with ``xmu=0.4`` code 383 ran through, but three typical and four
   fast_cold runs stopped. Fix: a run that stops this way is run once more with the
   other integration method, and at fast_cold gear goes first. Gear costs about 30 %
   more CPU time.

Noise bench stopped at slow_hot
   With the core's fingers folded, the noise deck's last operating point, taken with
   both sum switches open for the summing-node capacitance, failed at slow_hot in the
   CI run of 277bdb2, so the noise row had no value there. The deck had no rshunt, and
   the earlier noise and operating points had converged. Fix: ``rshunt=1e12`` in the
   deck's options, which left the noise the same to 0.00003 %.

CI over 30 minutes
   With the trapezoidal rule first at every corner, CI took 1871 s, then 1919 s with
   the tests, the start-up runs and the residue runs side by side, which oversubscribed
   the eight cores, then 1898 s with only the start-up runs side by side. The last
   minutes held the fast_cold runs that had stopped late and started again with gear
   (10 minutes each). Fix: gear first at fast_cold, the start-up bench's two runs side
   by side, because start-up runs last, and start-up runs of 2.35 us instead of 2.5 us.
   With the drawn core extracted in every run, CI took 3628 s (fresh clone of
   91efb86): the extracted core's per-finger transistors, 458 against 77 instances
   in its schematic, take about 40 % of every whole-circuit run's CPU time, and the
   fault check ran the residue bench at every corner. With the capacitor-miscount
   fault at the typical corner alone and the comparator deck's step at 1 ns, and
   with the residue, settling and start-up decks moved to the default tolerances
   that their figures need, CI took 2925 s (fresh clone of c7573f8). Every run but
   one had ended 1908 s into the specification rows; the fast_cold conversion of
   code 1015 stopped with the loose and the default tolerances and took 1212 s before
   gear ran it through. Fix: the extracted core is simulated with its identical
   parallel fingers folded into one instance with m (84 transistors), the
   comparator deck's largest step is 0.5 ns in place of the 0.1 ns that ngspice had
   chosen, and the tests run beside the drawn core's sign-off. CI then took 1765 s
   (fresh clone of 75f39c6). The stops at vrefp at fast_cold remain and still cost
   about 1250 s of CPU time a run.

Fault builds that raced on the kit's temporary files
   In the CI run of 00c1c90 the half-compensation fault's build failed: the kit's
   PCell library, loaded by KLayout to draw the device cells, writes each
   preprocessed module to the temporary folder under a fixed name
   (``via_stack_code_pre.py``) and deletes it after loading, and the two fault copies
   of the converter's configuration built their layouts side by side, so one build
   found the other's file gone. A fault whose build fails is no catch, so the
   sign-off failed. Fix: every KLayout run of the Makefile has its own temporary
   folder under its build folder (``TMPDIR``). Two copies built side by side by hand
   then both ended with the drawn cell.
