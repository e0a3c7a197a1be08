Layout of the MDAC core
=======================

The MDAC core (``spice/mdac_core.sp``) is drawn by ``layout/mdac_core.py``, a gdstk
script that places device cells written from the kit's SG13_dev PCells by
``layout/devices.py`` and draws every gate contact, strap and wire itself. ``make
layout`` builds both into ``build/layout/``, and no GDS is committed. The cell
``mdac_core`` holds both capacitor pairs and, below them, the op-amp. It is judged in
``signoff/mdac_core.toml`` against its schematic with the children ``opamp`` and
``capacitor_array``, and ``signoff/oshcyc.toml`` simulates it as extracted. The
netlist simulated is Magic's, written by ``make extracted`` with each set of identical
parallel fingers folded into one instance with ``m`` (see Integration in the
verification record).

.. image:: mdac_core.png
   :width: 180

The picture is made by ``make picture`` (``layout/picture.py``). The core is
127.7 um wide and 386.6 um high. Pair A is at the top, pair B below it and the
op-amp at the bottom, with its axis under the centre of the capacitor units.

Capacitor pairs
---------------

Every capacitor is a set of ``cap_cmim`` units, 14.12 um square (0.3 pF), with
``UNITS_PER_CAP`` units each (two now). Each pair is an array of four core rows in a
ring of dummy units whose plates are both on vss, so that LVS drops them. The
positive side takes the outer two core rows and the negative side the inner two,
and Cs and Cf alternate along each row, so each capacitor's units are symmetric
about the centre of the pair. Pair B is placed below pair A, with their vss planes
abutting. The unit count must be even.

The top plate (the PCell's TopMetal1, the first terminal in the schematic) always
faces the summing node. The bottom plates are tied from below, by Via4 to a
Metal4 track for each net under each row, and the tracks of one net meet in Metal3
west of the array. Pair B's Cf bottom plates are ``outp`` and ``outn``, and their
Metal3 bars run on down to the op-amp.

Every piece of Metal5 that is not an active bottom plate is vss, with 0.6 um of
clearance to the plates. The plane also covers the bottom-plate connectors west of
the array. A vss TopMetal1 strip, tied to that plane, runs between the rows of the
two sides. The negative summing node runs in TopMetal1 between its own two rows, and
the positive one in TopMetal2 over its own rows, joined over the plane west of the
array. No summing-node wire therefore runs beside a bottom plate of the other side,
nor over a bottom-plate track. Each positive unit joins the TopMetal2 strip by a row of
three TopVia2 under 6 um of the strip (``TV2_ROW``), which holds the vias at least
0.5 um inside it at each end, the kit's enclosure of TopVia2 by TopMetal2; the lower
row's strip ends where its last unit's via row does.

The positive side's TopMetal2 sees more of the vss plane than the negative side's
TopMetal1 strip. The negative summing node of each pair therefore carries a
TopMetal1 ballast over the east band (``BALLAST``, 33.5 um long), sized from the
extraction so that both sides have the same capacitance to vss.

Op-amp
------

The op-amp is drawn in its own frame, mirrored about its axis, with every p device
west and its n partner east. Devices of one row share a gate bar of poly, contacted to
Metal1 and strapped in Metal2 along the bar. Sources and drains are strapped by Via1
to Metal2 tracks over the active, and Metal3 trunks join the rows. From the top:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Arrangement
   * - Input pair
     - xm1p, xm1n
     - One row of 72 fingers in units of two around a shared drain, ABBA nine
       times, a dummy finger at each end with its gate, source and drain on tail.
       Own NWell on tail, tied at both ends and along both sides.
   * - Tail
     - xm0
     - One row of 54 fingers on the vdd well
   * - Sources
     - xm5p, xmd, xm5n
     - One pg bar, the CMFB diode between the two sources
   * - Cascodes and outputs
     - xm7p, xm6p, xm6n, xm7n
     - xm7's gate bar lies on xm6's drain track, and a vdd tie sits on the axis
   * - NMOS cascodes
     - xm4p, xmcc, xm4n
     - One ncas bar
   * - Sinks
     - xm3p, xm3n
     - Two rows of 22 and 21 fingers on one shared nbias bar
   * - Output sinks
     - xm8p, xmc, xm8n
     - Two rows of 16 fingers on one shared nbias bar, the CMFB control device
       between them with its vctrl bar below
   * - CMFB
     - 32 switches, sense, divider and refresh capacitors
     - Transmission gates in two groups of eight columns at the ends, eight Metal2
       buses across the band, the capacitors below
   * - Compensation
     - xrzp, xrzn, xccp, xccn
     - Nulling resistors under the CMFB, Miller capacitors side by side at the bottom

A vdd NWell holds every PMOS row but the input pair and has ntap1 ties at both ends
and on the axis. A ring of ptap1 ties surrounds the NMOS rows, and the switch wells
of the CMFB have their own ntap1 ties.

The op-amp's summing nodes (``sp`` and ``sn``) are the two gate bars of the input
pair. They leave east in Metal2 with vss Metal2 lines between and beside them and a
vss Metal3 plate over them. Tail ties lie along both bars, so the two leads see the
same surroundings. The outputs leave the op-amp far from them: ``amp_outp`` and
``amp_outn`` run down Metal3 trunks to the bottom plates of the Miller capacitors,
and ``outp`` and ``outn`` run from pair B's bars down the west edge and along the
bottom, ``outn`` up the east edge to the CMFB's negative half.

The input pair's width is on the 5 nm grid only after rounding: its fingers are
3.055 um, so xm1 is 109.98 um in 36 fingers, not 110 um. The output devices' fingers
are 3.335 um, and xm7 is 66.7 um in 20 of them. ``spice/opamp.sp`` gives the drawn
values.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - a_tp_p, b_tp_p
     - TopMetal2
     - east edge of each pair
   * - a_tp_n, b_tp_n
     - TopMetal1
     - east edge of each pair
   * - a_cs_p, a_cs_n, a_cf_p, a_cf_n, b_cs_p, b_cs_n
     - Metal4
     - west of each pair
   * - sp, sn
     - Metal2
     - east edge, at the top of the op-amp
   * - outp, amp_outp
     - Metal4
     - bottom edge, side by side under the west Miller capacitor
   * - outn, amp_outn
     - Metal4
     - bottom edge, side by side under the east Miller capacitor
   * - vctrl
     - Metal3
     - on the axis, between the NMOS rows and the CMFB
   * - vcm
     - Metal2
     - east edge of the CMFB
   * - ph1, ph2, ph1b, ph2b
     - Metal4
     - east edge, above and below the CMFB switches
   * - pbias, pcas, ncas
     - Metal2
     - east edge, at their gate bars
   * - nbias, vdd
     - Metal3
     - east edge
   * - vss
     - Metal5
     - west, between the pairs

``amp_outp`` and ``outp`` (and ``amp_outn`` and ``outn``) are separate nets in the
cell. ``spice/mdac.sp`` joins them one level up, so their pins are placed side by side.

Results
-------

The figures come from the CI run of ``.ci/run`` in a fresh clone of commit 99d4da1
(2026-12-26): ``signoff run signoff/mdac_core.toml``, which ended ``SIGNOFF PASS``,
and ``signoff run signoff/oshcyc.toml``, which simulates the extracted core with the
other blocks as schematics. The summing-node and top-plate capacitances were read
from that run's extraction (``build/folded/mdac_core.spice``).

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
     - Run
   * - DRC (the kit's KLayout decks)
     - no violation
     - mdac_core.toml, drc
   * - LVS
     - 77 merged devices and 28 ports match
     - mdac_core.toml, lvs
   * - Extraction
     - 1,395 fF of wiring capacitance
     - mdac_core.toml, pex
   * - Area
     - 49,368 um²
     - mdac_core.toml, lvs
   * - sp, sn, any top plate to amp_outp, amp_outn, outp or outn
     - none extracted
     - coupling
   * - b_tp_p to outp beyond the same coupling to b_cs_p
     - -0.038 fF, so the row reads 0 fF (it allows 0.1 fF)
     - coupling
   * - Summing node sp, sn (op-amp side, all wiring)
     - 27.7 fF, 28.7 fF
     - pex
   * - Top plates to vss, positive and negative side (each pair)
     - 30.05 fF, 30.08 fF
     - pex
   * - Phase margin, typical, slow_hot, fast_cold
     - 90.2, 89.9, 89.4 deg
     - loop, mdac_core.toml
   * - Unity-gain frequency and GBW, typical
     - 33.6 MHz, 74.7 MHz
     - loop, mdac_core.toml
   * - CM phase margin, typical, slow_hot, fast_cold
     - 60.8, 64.4, 56.6 deg
     - loop, mdac_core.toml
   * - DC gain, typical, slow_hot, fast_cold
     - 81.0, 77.8, 83.3 dB
     - loop, mdac_core.toml

The rows of the converter that run on the extracted core, with their figures, are in
the README and in the verification record.

The summing-node figures are the extracted capacitance of each net to every other
net, the gates' own capacitance aside. sp and sn include 13.7 fF to tail, of which
about 4.6 fF comes from the tie along each bar. The top plates' figures exclude the
2.3 fF to 2.7 fF from each capacitor's top plate to its own Metal5 rim beyond the MIM.
It is the same on Cs and Cf of the negative side (2.66 fF) and 0.038 fF apart on the
positive side (Cs 2.37 fF, Cf 2.33 fF), so it adds to each capacitor, and to the
positive side's ratio only 0.006 %. The coupling row
therefore takes the excess of ``b_tp_p`` to ``outp`` over ``b_tp_p`` to ``b_cs_p``
(and the same for the negative side), and ``python/oshcyc/coupling.py`` refuses a
netlist where the two do not have the same units.

The noise bench lists the extracted core's devices as one group
(``out_core_extracted_uv``), because the extraction renumbers them.

The planted fault ``tests/faults/layout_cs_to_cf.patch`` lands the bottom plate of one
Cs unit of pair A on the Cf track. LVS then fails with Cs at 199.37 um² and Cf at
598.12 um² of MIM against 398.75 um² each in the schematic, and
the fault check of ``signoff/mdac_core.toml`` passes.
