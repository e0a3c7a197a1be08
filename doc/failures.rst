Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and
the fix that the design carries now.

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

Slow reset of the outputs
   q stayed high 0.83 ns after the clock fell at slow_cold because reset went
   through the same delay chain. Fix: a NAND in the chain and output pull-downs
   (0.25 ns).

Long-channel delay stages too slow
   Delay stages of l = 1 um and 0.5 um gave 1.59 ns and 1.53 ns for 5 mV at
   slow_cold. Fix: minimum-length stages (1.30 ns).
