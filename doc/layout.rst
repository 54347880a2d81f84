Cell array layout
=================

kursa_array is drawn by ``layout/kursa_array.py``, run by ``make layout`` into
``build/layout/kursa_array.gds``. The script places the kit's ``nmos``, ``pmos`` and ``cmim``
PCells one at a time and draws every wire, via, well, tap and label itself. Every device size,
the cell pitch and each track height sit in tables at its top, so a resized switch is a rerun.
The GDS and the extraction are build outputs and are never committed.

.. image:: kursa_array_layout.png
   :width: 480

The picture shows the lower end of the column (the dummy cell and the first two cells), made
by ``layout/snapshot.py`` from the GDS of commit d03a523.

Floorplan
---------

The column is 68.0 um wide and 986.0 um tall (67,048 um^2): 32 cells on a 29.0 um pitch with
a dummy cell at each end. The gate lines BP, WR, WRN and RD of each cell run across the column
on Metal3 and carry their labels at the left edge, where the drivers sit. The buses run the
length of the column on Metal4, mirrored on the two sides:

.. list-table::
   :header-rows: 1

   * - From the axis outward
     - Device
     - Bus over its source
   * - 1
     - MRA, 7 / 0.13 um
     - VRA
   * - 2
     - MD, 5 / 0.3 um, n-well on plate A
     - none
   * - 3
     - MW, 10 / 0.3 um, n-well on the write bus
     - WBP, WBN
   * - 4
     - MB, 4 / 0.13 um
     - VCMS
   * - 5
     - MRB, 2 / 0.13 um
     - SUMP, SUMN
   * - 6
     - substrate ties
     - VSS, then VDD

Each cell holds four 200 fF units (11.49 um square) in a cross-quad between the two switch
columns: P upper left and lower right, N upper right and lower left. Plate B is the MIM top
plate. It leaves each unit on a TopMetal1 strap into the band between the two rows, drops
through TopVia1 and Via4 to Metal4 and lands on a Metal3 track. Plate A leaves through Via4
under the bottom plate's border. In the band each side's near unit lands on the upper pair of
tracks, which run on to its switches, and its far unit on the lower pair, which runs to the
axis. The two pairs swap halves at the axis, so the band is its own mirror except for the
crossovers, where P's and N's legs take Metal2 and Metal4 in turn. A Metal4 strip on N's
plate B leg balances the Metal4 leg of P (see the design notes).

The summing buses are the outermost buses, so no plate wiring of the 31 idle cells crosses
them, and MW is the outermost plate A switch, so the plate A track does not cross the write
bus. Nothing is drawn under the bottom plates but the gate lines: a Metal4 shield there held
plate A against the write-bus steps, but the settle bench read worse with it (see the design
notes).

The dummy cells are drawn like a cell, with plate A and the MW drain on VSS, plate B on VCMS,
the NMOS gates on VSS and the PMOS gates on VDD. Their Metal3 lines join the two sides' VSS,
VDD, VCMS and VRA buses.

Checks
------

``signoff run signoff/kursa_array.toml`` at commit d03a523 passed the kit's KLayout DRC
deck with no error (density and antenna rules are not run there), an LVS match of 476 devices
(340 MOS and 136 MIM units with the dummies, parallel units merged), Magic's capacitance
extraction (2,828 capacitors, no wire resistance), the array row and the planted layout fault,
in which the Via4 under the upper units' bottom plates is left out and LVS finds 68 of the
MIM bottom plates on nets of their own. The first draft failed DRC only on the minimum area
of isolated Metal2 and Metal3 via pads (0.144 um^2) and on a 0.11 um notch where a via pad
stood out of a narrower track; pads and tracks are now 0.4 um wide.

The array row, ``array.pn_cap_diff_pct``, is the worst P-to-N difference of a cell's
effective sampling capacitance over cells 0, 1, 15, 16, 30 and 31, from a write at 0.55 V and
at 0.85 V on both sides and the charge of each read. It reads 0.0007 to 0.0008% at the five
corners (limit 0.02%) in that run and in the whole run of commit 94b9795, with 368 to 448 fF
per side as the MIM corners move, and 0.00074 to 0.00086% with MRA at 7 um and MB at 4 um
(``signoff run signoff/kursa_array.toml`` on the sources of commit c6cc53b). The drafts before the crossover was balanced read 0.048 to
0.055%.

Wiring capacitance
------------------

Total capacitance of each net class in the extracted netlist of commit d03a523, summed over
every capacitor on the net (to ground and to other nets), without the devices' own junction
and gate capacitance:

.. list-table::
   :header-rows: 1

   * - Net
     - Per net
     - Schematic estimate before the layout
   * - Plate A, each side of a cell
     - 23.1 fF (P), 23.2 fF (N)
     - 8 fF
   * - Plate B, each side of a cell
     - 17.1 fF (P), 17.3 fF (N), of which 7.25 and 7.31 fF to its own plate A
     - 2 fF
   * - SUMP, SUMN
     - 105.7 fF
     - 150 fF
   * - WBP, WBN
     - 131.3 fF
     - 150 fF plus 4 fF per cell of n-well
   * - VCMS, VRA
     - 261.9 fF, 231.9 fF
     - none
   * - BP, WR, WRN, RD lines
     - 13.0, 18.3, 14.2, 19.6 fF
     - 15 fF each

Plate B's own 7.3 fF to plate A adds to the sampling capacitance, which is why the extracted
cell reads 408.1 fF at tt against 399.9 fF on the schematic. With MRA at 7 um and MB at 4 um
(commit c6cc53b) the summing buses carry 105.6 fF, and the loop and noise benches now load
each summing node with 106 fF of wire.

Write-bus steps and the summing bus
-----------------------------------

While a cell is read, the write bus keeps following the input, and every step moves the
floating plates of the other 31 cells through MW's drain junction and wiring. Their plate B
wiring then couples the step into the summing bus. The array bench prints this as
``bus_coupling_ff``, the differential charge into the summing nodes per volt of differential
bus step with every cell idle: -0.74 fF at tt and -0.70 to -1.08 fF over the corners in the
whole run of commit 94b9795 (largest at ff_hot), and -0.65 to -1.10 fF with the wider switches
of commit c6cc53b. A full-scale swing of 600 mV during a transfer
then moves the read by 1.1 to 1.6 mV. Most of it is MRB's own drain and source wiring, 0.25 fF a cell.
The droop bench meets this swing during its short-hold read, and the design notes give the
three layouts that were tried against it. With the cell levels and switches of commit c6cc53b
and the regulated amplifier, droop reads 0.66 to 0.92 mV at 85 C over the corners.
