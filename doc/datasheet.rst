KURSA datasheet
===============

KURSA is one fully differential analog pipeline column for a silicon-strip readout chip, on
IHP SG13G2 (sg13_lv MOS, cap_cmim, 1.2 V). It samples one shaper output at 40 MS/s into 32
differential cells of 400 fF with bottom-plate sampling, and on a trigger it reads one cell
or three consecutive cells at 20 MHz through a folded-cascode charge amplifier, which drives
the next stage's 1 pF per side directly. The pointer logic, kursa_pointer, keeps every cell
that awaits readout from being overwritten and drops a trigger whose samples are gone.

Figures below name their source: "extracted array" is a whole-column simulation with
kursa_array as extracted from its layout (Magic, capacitance only) and the other blocks as
schematics with estimated wire loads; "schematic" is a bench of blocks that stay schematics;
"model" is the real-number model of the column. Each names the run that made it.

Ports
-----

The analog top is kursa_column (spice/kursa_column.sp); the pointer logic drives its selects.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - in
     - Shaper output, 0.2 V common mode, ±300 mV differential full scale, about 1 kOhm source
   * - OUTP, OUTN
     - out
     - Read value, OUTP - OUTN, valid at the falling edge of SMP; 1 pF load per side
   * - SMP
     - out
     - The next stage's strobe; it samples OUTP - OUTN at SMP's falling edge
   * - CLK
     - in
     - 40 MHz clock; a cell is sampled on its rising edge
   * - CLKL
     - out
     - The logic's clock from the drivers, about 2.8 ns after a CLK rise and 0.7 ns after a fall at tt
   * - IREF
     - in
     - 10 uA reference current
   * - WSEL0-31, WSELN0-31, RSELN0-31, XFER, VALID
     - in
     - Selects and phases from kursa_pointer
   * - AVDD, VSS
     - supply
     - 1.08 to 1.32 V

.. list-table::
   :header-rows: 1

   * - kursa_pointer port
     - Direction
     - Description
   * - clk
     - in
     - CLKL
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - trigger, latency[4:0], three_cell
     - in
     - A trigger asks for the sample taken latency clocks before it, or three consecutive
       samples from that one in 3-cell mode; all three are sampled on CLKL's rising edge
   * - wsel[31:0], wsel_n[31:0], rsel_n[31:0], xfer, valid
     - out
     - Selects and phases to the drivers; the write selects come from flops and settle
       inside the drivers' blanking window (see "Logic implementation")
   * - error
     - out
     - High for one clock when a trigger is dropped
   * - read_address[4:0]
     - out
     - The cell in transfer, held with valid through the transfer period

Operation and timing
--------------------

A cell is written in one 25 ns period and sampled at the next CLK rise, when its bottom-plate
switch (BP) opens, 0.45 ns after the rise at tt. The write path (follower, write bus and write
switch) lags the input, so a cell holds the input of a little before the CLK rise. The model
bench measures that delay on the rising edge of a shaper pulse at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input taken before the CLK rise
   * - tt
     - 2.40 ns
   * - ss_cold
     - 2.45 ns
   * - ff_hot
     - 2.56 ns
   * - sf_cold
     - 2.14 ns
   * - fs_hot
     - 2.71 ns

Source: model bench at each corner (`make model-records`) on commit c6cc53b, extracted
array. At ss_cold the bench's comparison deck stopped, and the delay there comes from its
calibration records alone (doc/model_records.rst).

A read takes two periods: a reset period, in which the amplifier's summing nodes are tied to
VSR and its outputs shorted, and a transfer period, in which the cell's charge moves onto the
feedback capacitors. The next stage samples at the falling edge of SMP, which ends the
transfer period, at least 21.2 ns after the read switches close (ss_cold; 22.3 ns at tt).
Times at tt from the drivers bench's single run on commit c6cc53b (schematic):

.. list-table::
   :header-rows: 1

   * - Edge
     - Time at tt
   * - BP of the sampling cell low, the sampling instant
     - CLK rise + 0.45 ns
   * - CLKL rise, write selects move
     - CLK rise + 2.8 ns
   * - SMP low, the next stage samples
     - CLK fall + 0.14 ns
   * - CLKL fall, XFER, read selects and read_address move
     - CLK fall + 0.7 ns
   * - RST open, then RD closed, in a transfer period
     - CLK fall + 1.4 ns, + 2.9 ns

XFER toggles every clock, and a transfer starts at a falling CLKL edge where XFER rises. With
the queue empty, the first read of an accepted trigger reaches the next stage 1.5 or 2.5
clocks after the trigger's edge, by the phase of XFER, and a 3-cell read takes six clocks.

Triggers, latency and reserved cells
------------------------------------

A trigger at the logic's clock edge e asks for sample e - latency (and the two after it in
3-cell mode). Sample k is the input held at the CLK rise that precedes the logic's edge k by
about 2.8 ns. The trigger is accepted only if every sample asked for is still in its cell and
no other trigger holds that cell, and the queue of four triggers has room; otherwise it is
dropped and error is high for one clock. Accepted reads come out in trigger order, one
every two clocks, with read_address and valid.

The write pointer skips every reserved cell, so reserved cells shorten the ring of 32. A
sample stays readable while fewer than 32 - S clocks have passed, S being the reserved cells
skipped since it was written:

.. list-table::
   :header-rows: 1

   * - Reserved cells skipped, S
     - Usable latency, 1-cell
     - Usable latency, 3-cell
   * - 0
     - 0 to 31
     - 2 to 31
   * - S
     - 0 to 31 - S
     - 2 to 31 - S
   * - Four 3-cell triggers queued, 13 cells held at once
     - no bound: S counts every reserved cell skipped since the sample was written, cells
       reserved and released while it waited among them, so a dense trigger stream can drop a
       trigger at latency 17 or 18 although the queue has room
     - no bound, as for 1-cell reads

Latencies 0 and 1 can't be read in 3-cell mode, because the later samples are not taken yet.
The logic bench covers latencies 0, 1 and 29 to 31, reserved cells ahead of the write pointer,
overlapping 3-cell windows and a full queue, and a random stream that was accepted at every
latency and mode.

Integration
-----------

- rst_n goes to flops on both edges of CLKL without a synchroniser, so its release must be
  timed to CLKL by the chip's reset logic.
- A trigger is taken at every rising CLKL edge while it is high, so a trigger must last one clock.
- The read outputs carry no mark of the trigger that a read belongs to; the reader follows the
  accepted triggers (those without an error pulse) and their modes to group 3-cell reads.

Logic implementation
--------------------

flow/run.sh takes kursa_pointer through the kit's stock OpenROAD flow on ihp-sg13g2 and times
the routed block with OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners with a 5% derate. Figures from the flow bench of the whole run of d5d5c5a:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Flip-flops
     - 508
   * - Die, core utilisation
     - 519.8 by 519.8 um, 32% (74,978 um^2 of cells)
   * - Worst setup slack
     - 0.498 ns, the write selects against the drivers' window at the slow corner
   * - Worst hold slack
     - 0.161 ns, fast corner
   * - Routing DRC and antenna violations
     - 0
   * - Write selects settled after the logic's rising edge
     - 1.30 ns slow, 0.56 ns fast (window less 0.3 ns: 1.8 and 1.1 ns)
   * - Power at the typical corner
     - 4.87 mW, inputs toggling once in ten clocks

The logic's power is not in the power row, which the specification states for the column on
transistors, and it is about three times the column's 1.59 mW. The stamp comparators
evaluate every clock and the clock tree drives 508 flops; a pointer built for power is not
made yet, and signoff/pending keeps it open.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Input
     - 0.2 V common mode, ±300 mV differential, each side 0.05 to 0.35 V
   * - Clock
     - 40 MHz, reads at 20 MHz
   * - Reference current
     - 10 uA
   * - Load
     - 1 pF per side, the next stage's sampling capacitor

Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, passives worst), ff_hot (1.32 V, 85 C,
passives best), sf_cold (1.08 V, -20 C) and fs_hot (1.08 V, 85 C).

Figures
-------

Minimum, typical (tt) and maximum over the five corners, with every mismatch sample where a row
takes samples. Droop is taken at 85 C at every corner; its figure is dominated by the coupling
of a full-scale write-bus step into the short-hold read rather than by the hold, so a read
whose transfer meets such a step moves by up to about that much. A row over its limit is open
and stands in signoff/pending with its reason.

.. include:: datasheet_figures.rst

Rows over their limits: ripple_error reads 0.87 to 0.98 mV at ff_hot and 0.99 to 1.34 mV at
the other corners over its three samples. The noise estimate reads 418.4 uV at ff_hot and
401.2 uV at fs_hot, over the specification's 400 uV, and 423.3 uV at ff, 1.08 V, 85 C with
best-case passives (doc/crossings.rst), so noise and noise_margin, the amplifier's own
360 uV, are over as well. All three stand in signoff/pending with their attempts in
design_notes.rst. power and power_margin are rows at tt alone, and so are the model's
agreement and the column gain; doc/model_records.rst gives the model at the other corners.
The logic's and the flow's rows have no analog corner.

Figures not in the table: the array's P-to-N difference of a cell's effective sampling
capacitance is 0.0007 to 0.0009% (limit 0.02%, extracted array, array configuration run on
the sources of 26a34ac), and the power of the logic is given under "Logic implementation".

.. image:: column_transfer.png

.. image:: pedestal_cells.png

.. image:: settle_ss_cold.png

.. image:: kursa_array_layout.png

Overrange
---------

The overrange bench writes a shaper pulse at twice full scale (600 mV differential at its
peak, the low input side held at 0 V and the high side at 0.6 V) into three cells, reads them
in one 3-cell read, then reads a +270 mV sample from the next cell. The same record without
the pulse gives the reference for that last read. Single-bench runs of commit c6cc53b
(extracted array):

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples written (mV)
     - Read (mV)
     - Next read against the reference
   * - tt
     - 494, 600, 546
     - 499.7, 601.0, 544.2
     - 0.02 mV
   * - ss_cold
     - 494, 600, 546
     - 489.3, 544.5, 517.5
     - 0.24 mV
   * - ff_hot
     - 494, 600, 546
     - 500.6, 603.1, 546.0
     - 0.15 mV
   * - sf_cold
     - 494, 600, 546
     - 498.7, 583.6, 538.5
     - 0.02 mV
   * - fs_hot
     - 494, 600, 546
     - 492.1, 572.3, 533.6
     - 0.04 mV

The next read is unaffected, within 1 mV (row overrange), for inputs up to twice full scale
with each input side at or above 0 V, as a shaper on the same supply keeps them. A read
beyond full scale is compressed where the output range ends: up to 600 mV at tt and ff_hot
it follows the input within about 1%, while at ss_cold 600 mV reads 545 mV. Its output
common mode is not held within 5 mV of VOCM. An input side below 0 V is outside this range:
the design review (section "Review of the corner runs", D6) found the first cut still
slewing through the next read with one side at -0.1 V, and that case was not run here.

Model
-----

The real-number model, model/kursa_column.sv, has the pointer's ports, so kursa_pointer
drives it unchanged. It reads like its equations: each cell holds the differential input
delayed by the write-path delay at its CLK rise, drifts at the held rate, and a read gives

   vout = gain * v + cubic * v^3 + pedestal[cell]

at the falling CLK edge that ends the transfer, after which the cell is empty. Its parameters
come from the model bench's own block runs at the corner: a pedestal read of every cell, a
calibration read of 13 levels, two pulse edges and two long holds. The bench then reads the
same shaped pulses at random latencies and modes on the transistor column and in the model.

Its parameters and its agreement with the transistors at every corner are in
doc/model_records.rst. The model's transfer is smoother than the column's in use, whose reads
scatter by up to about 1.2 mV at tt about the best-fit line (column_transfer.png), so the INL
row stays on transistors.

doc/model_records.rst gives the model's transfer over 601 levels at each corner and the logic
bench over 10^5 triggers.
