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

Time reversal in the logic
   The Icarus shim printed "Error: time reversal" 35 times in one column run, whenever
   ngspice backed up by a few ps after a rejected step, and signoff counts any such line as a
   failed run. The shim tolerates a back-up of one time unit, so the logic now runs with a
   100 ps unit (timescale 100ps/100ps on the d_cosim top, 1ns/100ps on the pointer), which
   still puts every select change well inside the drivers' blanking windows.

No operating point at the cold corners
   Every column bench failed its operating point at ss_cold and sf_cold, with gmin and source
   stepping both failing. The floating cell plates and the CMFB's control node have no DC
   path. A 1 TOhm shunt from every node (ngspice's rshunt, set for every simulation in the
   configuration) gives them one; it leaks 0.5 pA from a held plate.

CMFB started from nothing
   With the CMFB's control node left to the operating point, the outputs started at the
   supply and had not recovered 300 ns later, so the first long transfer of the settle bench
   read 20% short. The benches now start the control node at the replica level and the
   outputs at VOCM with .ic, except the column bench, which starts it 0.2 V low on purpose.

Long transfer without the drivers' phases
   The first settle bench stopped the clock before the transfer, so RD closed together with
   RST opening instead of after it. Each long transfer now starts at a falling clock edge
   and the clock stays low until it ends.

VOCM sagged under the CMFB refresh
   VOCM came from 5 uA into 105 kOhm, and the 160 fF refresh capacitors drew on it every
   50 ns. It crept for more than a microsecond after start-up. It now has its own flipped
   follower, like VRA, VCMS and VSR, and settles in 0.13 us.

Summing nodes below ground on the first read
   With the write bus at 0.68 V instead of 0.70 V, a transfer stepped the summing nodes by
   about 20 mV of common mode. VSR was raised from 0.05 to 0.07 V, which makes the step zero
   at tt (VSR = VRA - VA_CM + VCMS).

Reads judged against unity gain
   The first column run reported 9 wrong reads, all full-scale reads 15 to 20 mV short. The
   column's gain is the follower's, 0.94 at tt, times C/Cf, and a wrong read was meant to
   find a read from the wrong sample or cell. A read is now wrong when it lies more than
   15 mV from the column's transfer line fitted over all its reads, or when the fitted gain
   is outside 0.8 to 1.2. The follower's gain is still low and is listed for the next pass.

Bench selects at a fixed delay (open)
   The benches that play the logic with sources (pedestal, ripple, settle, droop, startup)
   switch their selects 2.5 ns after CLK. The drivers' read blanking window starts at about
   2.5 ns after the falling clock edge at ss_cold, so there RD closed twice in the settle
   bench and the row has no figure at ss_cold. The fix is to take the bench selects from the
   drivers' own CLKL, as the logic does; until then the cold-corner figures of those benches
   are not trusted.

Column bench over 30 minutes
   The first column bench ran 2.03 us of 40 MHz operation with a 0.2 ns maximum step and
   did not finish in signoff's 30 minutes at tt. Each PSP evaluation costs about 12 us here,
   so the column's 900 transistors dominate every bench. The pattern now starts reading
   at latency 2 and stops 8 periods after the last trigger (1.83 us), the maximum step is
   0.5 ns, and the bench may take 60 minutes.

Drivers, bias and buffer
------------------------

WR opened too soon after BP at ff_hot
   The delay line's timing spreads 2.7 times between corners, and with the PW tap at 1.2 ns
   at tt the gap was 0.57 ns at ff_hot. The tap now sits later, giving 0.81 ns at ff_hot.

Delay stages without an operating point
   Delay stages with L = 0.4 um failed the operating point at ss_cold. They are 0.3 um long.

Twelve delay stages
   Each clock edge set off twelve stage transitions, and each one cost ngspice a cluster of
   short steps. The line now has six heavier stages with the same taps, which cut the
   column's iterations by 12%.

Slow VRA tail after a kick
   A series RC at the follower's internal node left a pole-zero doublet, and VRA undershot
   2.6 mV with a 30 ns tail after a read. A resistor from that node to the output, with no
   capacitor, leaves 0.19 to 0.28 mV 25 ns after a 150 fC kick.

Write error from the bias diode
   Widening the follower's current sources coupled bus steps through their Cgd into the
   shared IB node, and the write error reached 0.09 mV at ss_cold. IB has 4 pF to VDD, which
   gives 0.054 mV.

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
