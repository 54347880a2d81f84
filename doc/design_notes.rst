Design notes
============

Each entry is a failure met while building the first cut of the column, with its cause
and the fix that is now in the sources.

Simulation and benches
----------------------

Supply node lost on long instance lines
   The drivers ran from a floating supply at about 0.25 V inside the whole column. The
   column's instance lines for the array and the drivers hold about 230 nodes, and on such
   a line ngspice's parameter substitution turns the node name ``vdd`` into a new node,
   because ``vdd`` is also the corner's supply parameter. The column's supply net is now
   AVDD, and the benches name their supply node ``avdd``.

The logic can run one analysis only
   A second ``tran`` after ``reset`` left the d_cosim logic dead (Icarus can't be restarted
   inside one ngspice process), and an ``op`` before ``tran`` hung. Benches that repeat an
   analysis with ``alterparam`` (ripple) play the logic with bench sources, and only the
   column bench runs the logic itself, in one ``tran``.

Logic reset released on the wrong clock phase
   With rst_n released while CLKL was high, XFER came out one clock off. The benches release
   rst_n while CLKL is low, so the first logic edge after reset is a rising one.

d_cosim and large time steps
   With a 1 ns maximum step ngspice rejected steps across a logic event and the Icarus shim
   printed "time reversal". The column bench keeps a 0.2 ns maximum step.

Amplifier
---------

No 60 dB from cascodes alone
   The kit's lv NMOS has gm/gds of only 15 to 25 at any length, so the first cut reached
   37 to 44 dB. The NMOS cascodes are regulated by a one-transistor boost stage and the PMOS
   cascodes are longer (gm/gds about 140 at 0.5 um), which gives 65 to 69 dB.

Folding sources in triode at ff_hot
   The boost stage sets the folding node at its own Vgs, 0.15 V at ff_hot, and the gain fell
   to 60 dB there. The folding sources were widened for a Vdsat of 0.17 V.

Boost stage noise
   The boost stage added noise above 100 MHz and raised the amplifier's term at tt from
   227 to 317 uV. Its current was doubled and each boost output got 200 fF, which gives 231 uV.

Overshoot on a full-scale transfer
   After the folding sources were widened, the load bias was not rescaled, so the cascode
   branches fell to 48 uA and a full-scale transfer overshot by 21% (0.53% error at 20 ns)
   despite 80 deg of small-signal margin. The load bias now scales with the folding width.

Wide PMOS fingers
   A single lv PMOS finger much wider than 15 um carries far less current per um in the
   model (48 um gave 17 uA where 240 uA was expected). Every device uses fingers of 10 um or
   less.

Replica devices of another width
   1 um NMOS replicas carry less current per um than the core's wider fingers, and VCMB came
   out 60 to 70 mV off. The replica uses the core's finger widths and copies both the half
   tail and the load.

Slow CMFB cold start
   With 40 fF of refresh against 80 fF of sense capacitance the switched-capacitor loop
   corrected only a third of the error per refresh and needed about 550 ns to reach 1%. The
   refresh capacitors are now 160 fF, which gives 250 ns at tt.
