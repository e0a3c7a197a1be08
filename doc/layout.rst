Layout of the MDAC core
=======================

The MDAC core is drawn by ``layout/mdac_core.py``, a gdstk script that places device
cells written from the kit's PCells by ``layout/devices.py``. ``make layout`` builds
both into ``build/layout/``, and no GDS is committed. The capacitor pairs are drawn.
The op-amp is not, so the pairs are judged alone as the cell ``capacitor_array``
in ``signoff/mdac_core.toml``, and ``signoff/oshcyc.toml`` simulates them as extracted.

.. image:: capacitor_array.png
   :width: 280

The picture is made by ``make picture`` (``layout/picture.py``).

Capacitor pairs
---------------

Every capacitor is a set of ``cap_cmim`` units, 12.86 um square (0.25 pF), with
``UNITS_PER_CAP`` units each (two now). Each pair is an array of four core rows in a
ring of dummy units whose plates are both on vss, so that LVS drops them. The
positive side takes the outer two core rows and the negative side the inner two,
and Cs and Cf alternate along each row, so each capacitor's units are symmetric
about the centre of the pair. Pair B is placed below pair A, with their vss planes
abutting. The unit count must be even.

The top plate (the PCell's TopMetal1, the first terminal in the schematic) always
faces the summing node. The bottom plates are tied from below, by Via4 to a
Metal4 track for each net under each row, and the tracks of one net meet in Metal3
west of the array. Pair B's Cf bottom plates are ``outp`` and ``outn``.

Shielding of the summing nodes
------------------------------

Every piece of Metal5 that is not an active bottom plate is vss, with 0.6 um of
clearance to the plates. The plane also covers the bottom-plate connectors west of
the array. A vss TopMetal1 strip, tied to that plane, runs between the rows of the
two sides. The negative summing node runs in TopMetal1 between its own two rows, and
the positive one in TopMetal2 over its own rows, joined over the plane west of the
array. No summing-node wire therefore runs beside a bottom plate of the other side,
nor over a bottom-plate track.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - a_tp_p, b_tp_p
     - TopMetal2
     - east
   * - a_tp_n, b_tp_n
     - TopMetal1
     - east
   * - a_cs_p, a_cs_n, a_cf_p, a_cf_n, b_cs_p, b_cs_n, outp, outn
     - Metal4
     - west
   * - vss
     - Metal5
     - west, between the pairs
   * - vdd
     - Metal4
     - north-west corner, not connected

Results
-------

The figures come from ``signoff run signoff/mdac_core.toml --only drc,lvs,pex``,
``signoff extract signoff/mdac_core.toml`` and ``signoff sim signoff/mdac_core.toml
coupling --corner typical`` on the extracted netlist of the drawn cell. The whole
configuration was not run.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC (the kit's KLayout deck)
     - no error
   * - LVS
     - match
   * - Area
     - 21,987 um²
   * - Summing node to the output of the other side
     - none extracted
   * - Summing node of pair A to either output
     - none extracted
   * - b_tp_p to outp beyond the same coupling to b_cs_p
     - 0.029 fF (the row allows 0.1 fF)
   * - Summing node to vss and substrate, positive side
     - 28.0 fF
   * - Summing node to vss and substrate, negative side
     - 19.8 fF

Magic extracts 1.1 fF to 1.2 fF from every unit's top plate to its own Metal5 rim
beyond the MIM. That coupling is the same on Cs and Cf units, so it adds to each
capacitor and not to the ratio. The coupling row therefore takes the excess of
``b_tp_p`` to ``outp`` over ``b_tp_p`` to ``b_cs_p`` (and the same for the negative
side), and ``python/oshcyc/coupling.py`` refuses a netlist where the two do not have
the same units.

With the extracted pairs and every other block as schematic, ``signoff sim
signoff/oshcyc.toml residue --corner typical`` gave residue gain errors of -0.0018 %
(pair A) and -0.0259 % (pair B), and the loop bench at typical gave 72.8 degrees of
phase margin and 45.9 MHz of unity-gain frequency (73.5 degrees and 47.0 MHz with
the pairs as schematic and no wire loads). No other corner or bench was run on the
extracted pairs.

The planted fault ``tests/faults/layout_cs_to_cf.patch`` lands the bottom plate of one
Cs unit of pair A on the Cf track. LVS then fails with Cs at 165.38 um² and Cf at
496.14 um² of MIM against 330.76 um² each in the schematic.
