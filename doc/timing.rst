Timing of the phase generator
=============================

The clock's high half is phi1 and its low half is phi2. A conversion is 24
half-periods of 83.3 ns, h0 to h23, and h0 starts on a rising clock edge, so even
half-periods are phi1 and odd ones phi2. phi1 and phi2 do not overlap, with a gap
of 1 ns to 2 ns. The early phases phi1e and phi2e rise with them and fall 0.3 ns to
0.5 ns before them, so that the top-plate switches open before the bottom-plate
switches (bottom-plate sampling).

Tracking state
--------------

The conversion control drives ``track`` low on the clock rise that starts h14 and
high on the clock fall that starts h23. The phase generator samples ``track`` on
both clock edges, so its tracking state T is high for exactly h0 to h14 and each
change of ``track`` takes effect one half-period after the edge that launched it.
The logic's output delay therefore only has to be shorter than a half-period, and
the flow must constrain it so. T is latched once more inside each non-overlap gap,
so that every switch drive changes only at a phase edge and never at a change of T.

Decisions
---------

Both comparators share one latch clock. It rises at each early phase's fall and
falls at least 0.3 ns after the next phase's rise. The decisions (up from the high
comparator's q, down from the low comparator's qb) are captured by latches that
are transparent while the comparators evaluate and hold from the rise of the next
phase's gate output, four gates ahead of its drives (0.03 ns to 0.08 ns before ph1
or ph2 rises), so a decision is captured while the comparator still holds it. A
comparator that has not resolved by then reads 00 and gives D = 0.

Captures happen only in the gaps before h15 to h23 and before h0. D1 is decided on
the input before h15, D2 to D9 on the residues, and D10 on r9 before h0. The gaps
before h1 to h14 capture nothing, so pair B keeps D10 while it holds its residue
through the track. The captured bits are decoded to D = +1 (up and not down), D =
-1 (down and not up) or D = 0 (otherwise), and they drive the reference switches of
the amplifying pair directly. For D = 0 the zero switches put both Cs bottom plates
on vcm. The reference drives turn on only after a chain of gates from the phase rise
(0.21 ns at fast_cold, 0.31 ns at typical, up to 0.54 ns at the slow corners), so a
decision that the capture latch settles in its normal delay has passed the decode
before any reference switch closes. They open with the phase fall. A comparator that
resolves within about 40 ps of the latch's setup edge can leave the latch
metastable past that wait, and then the zero switch closes first and the up or down
switch replaces it with no margin. The conversion control reads ``dec_up`` and
``dec_dn`` on the clock edge that ends each amplify phase.

The comparator mux selects the input from phi1's rise in h0 to phi2's rise in h15
and the residue otherwise. It changes only at the phase rise that ends a capture,
so the comparator inputs hold from the latch clock's rise to the capture.

Switch drives
-------------

.. list-table::
   :header-rows: 1

   * - Drive
     - On during
     - Edges
   * - a_top
     - every phi1 half, and the phi2 halves h1 to h13
     - early
   * - a_in
     - h0 to h14
     - main
   * - a_cso
     - phi1 halves h16, h18, h20, h22
     - main
   * - a_fb
     - h15 to h23
     - main
   * - a_sum
     - phi2 halves h15 to h23
     - main
   * - a_up, a_dn, a_zero
     - phi2 halves h15 to h23, by the captured decision
     - delayed rise, main fall
   * - b_top
     - phi2 halves h15 to h23
     - early
   * - b_cso
     - phi2 halves h15 to h23
     - main
   * - b_sum
     - phi1 halves h16 to h22, and h0 to h14 through the gaps between them
     - main
   * - b_up, b_dn, b_zero
     - phi1 halves h16 to h22, and h0 to h14, by the captured decision
     - delayed rise, main fall
   * - s_rst
     - a pulse in every gap, from after both a_sum and b_sum have fallen (a_sum alone
       in the gaps inside the track) to at least 0.3 ns before the next phase rises
     - the later sum drive's fall, and a delay from the gap's start
   * - mux_vin, mux_res
     - the input from phi1's rise in h0 to phi2's rise in h15, the residue otherwise
     - phase rise

a_top, a_in and the reference drives of pair B may open in the gaps inside the track.
b_sum stays closed through them, so the reset there returns pair B's top plates to
vcmi along with the summing nodes. Break-before-make holds between any two switches
that share a node.

Pair A samples the input until the early fall at the end of h14, amplifies in the
phi2 halves of h15 to h23 and samples the residue in the phi1 halves between. Pair
B samples the residue in the phi2 halves, amplifies in the phi1 halves and, after
step 9, amplifies r9 with D10 in h0 and holds that residue through the next track,
so the op-amp is always in a closed loop except in the gaps. The NMOS pair on
s_rst returns both summing nodes to vcmi in every gap. In the gap the op-amp runs
open-loop with floating inputs, and their differential drift (about 11 mV at typical)
would otherwise travel with the next pair's charge and lower its residue gain. The
same reset clears a clipped hold from the summing nodes before step 1, though not the
op-amp's own internal state (see Design review).
