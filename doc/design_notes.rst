Design notes
============

Each entry is a failure met while building the column, with its cause and the fix that is
now in the sources. Entries under "Corners and mismatch" come from closing the rows at every
corner on the schematic.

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

Bench selects at a fixed delay
   The benches that play the logic with sources (pedestal, ripple, settle, droop, startup)
   switched their selects 2.5 ns after CLK. The drivers' read blanking window starts at about
   2.5 ns after the falling clock edge at ss_cold, so there RD closed twice in the settle
   bench. The selects, XFER and VALID now come from flops clocked by the drivers' own CLKL,
   with the logic's bridges and 200 Ohm, and the measurement fails a run in which RD closes
   other than once before a read's strobe.

Column bench over 30 minutes
   The first column bench ran 2.03 us of 40 MHz operation with a 0.2 ns maximum step and
   did not finish in signoff's 30 minutes at tt. Each PSP evaluation costs about 12 us here,
   so the column's 900 transistors dominate every bench. The pattern now starts reading
   at latency 2 and stops 8 periods after the last trigger (1.83 us), the maximum step is
   0.5 ns, and the bench may take 60 minutes.

Sparse pivot order that cost a factor of ten
   The pedestal run at ss_cold, sample 2, took 11 minutes in the whole run of 6474a49 where
   the other samples took 6, and again in a rerun. It made the same Newton iterations and
   time points as sample 1, but the sparse solver had ordered its matrix with 29476 fill-ins
   instead of 4242, and factoring took 59 s of its first 455 ns instead of 4.8 s. The
   whole-column benches now use KLU, which orders the matrix without regard to its values:
   5478 fill-ins in both samples, and the same iterations and figures.

Ripple edges before their pass
   The ripple pattern began each pass's edges at their phase in the period in which the pass
   began, so a phase early in the period put the pass's first edge before the pass started.
   The strobe pass's first edge fell 2.5 ns before the last strobe of the transfer pass, and
   the bp pass's first edge 15 ns before the last strobe of the strobe pass. In the whole
   run of commit 6474a49, five of the six rejected reads at ss_cold and sf_cold were that
   last transfer read. Each pass's edges now start with the pass. The transfer pass then
   reads within 5 mV of VOCM at sf_cold and at ss_cold sample 3 (5.1 mV off at sample 2),
   and the strobe pass itself pulls the read common mode 5.3 to 8.7 mV below VOCM at
   sf_cold and ss_cold (open, with the ripple row).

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

Corners and mismatch
--------------------

Benches started at the typical corner's levels
   settled_start.inc started the CMFB's control node at the tt replica level (0.365 V) with
   the outputs at 0.55 V at every corner. At ss_cold the replica sits at 0.430 V, so the
   output common mode climbed to 0.77 V and the first reads were taken inside the CMFB's cold
   start. The benches then started with the control node where their operating point left
   it, with the outputs near the rail, and refreshed the CMFB for 16 clocks before the first
   write. Now a bench source (benches/start.inc) holds the output common mode at VOCM through
   the control node in the operating point alone, and four clocks of refresh follow; the
   column bench keeps its 12 unread samples. The measurement rejects a read whose common mode
   lies more than 5 mV from VOCM.

Start resistor to the replica rails the outputs
   A first settled start tied the control node to VCMB through 1 GOhm. The leakage of the off
   CMFB switches dropped 16 mV across it, and at the OTA's common-mode gain the outputs
   started at 1.13 V, 0.58 V above VOCM, and took 350 ns to come back.

A searched start fails to converge at the cold corners
   A second settled start searched, by DC sweeps, the level of a 1 GOhm start source that put
   the output common mode at VOCM. At ss_cold and sf_cold the sweeps fell back to gmin and
   source stepping at every point, one pedestal run spent over 25 minutes in them, and even a
   good DC start left the first reads 7 to 38 mV off VOCM, because the switched CMFB's steady
   state is not its DC one. The search was dropped for the refresh before the first write.

Ripple in five transients
   The ripple bench ran a clean transient and four rippled ones for every mismatch sample,
   each with its own operating point and a rerun of the same writes. The bench now runs one
   transient of five passes over the same two full-scale cells, with the supply's ripple switched
   on and moved to the next phase just after the last strobe of each pass, and each pass is
   four clocks long, just what two reads at 20 MHz need.

Outputs outside the cascodes' range at the slow corners
   At full-scale output the low side put the NMOS cascodes in triode at ss_cold. The high side
   left the PMOS cascodes 80 mV short at fs_hot, because VOCM sat 80 mV below the centre of the
   usable range. The cascodes and loads were widened, and the loads' Vds is now set by a
   0.5 um diode, so it tracks their Vdsat. VOCM now comes from a follower whose level follows
   an NMOS Vgs and a share of VDD.

Noise of currents integrating on Cf
   Integrated from 10 kHz, the noise bench's DC paths gave the amplifier a noise gain near 100
   below 20 kHz. They also let leakage noise from the off reset switch and the read-switch
   gates integrate on Cf. The reset clears that charge every read, so in the noise run each Cf
   gets 125 kOhm (a 50 ns time constant, the same variance as 25 ns of integration). Each
   summing node gets the resistance that repeats the capacitive divider, so the amplifier's
   own voltage noise keeps a noise gain of 1/beta down to 10 kHz.

Loop and noise benches on ideal levels
   Both benches used ideal VSR, VOCM and VRA sources and bench currents, which differ from
   kursa_bias at the cold corners. Both now instantiate kursa_bias fed with a 10 uA
   reference, and every noise term is referred to the input through the follower's gain, read
   from the circuit, and the closed-loop gain.

Follower gain of 0.94
   The 0.13 um followers had a gds of 5% of their gm, and the 0.3 um current sources added
   another 1.4%. The followers are now 1 um long, and the sources are 0.5 um long with a
   170 Ohm rppd in each source. That gives a gain of 0.986 to 0.990 at every corner, with the
   bus range and the sources' Vdsat unchanged.

Follower noise over its budget
   The current sources ran in weak inversion with a gm of 2.6 mS, above the followers'
   1.4 mS, so they were the larger noise term over the write path's bandwidth. Degeneration
   and a current of 130 uA at the same densities lowered the term. A 1.35 pF capacitor on
   each bus now limits the followers' noise bandwidth. The term is now 72 to 92 uV, still over
   its 50 uV budget.

Wide followers lowered the bus
   Followers of 2u x 640 um gave 72 uV, but they lowered the bus to 0.50 V. MW then settled
   too slowly at the low level, and the write error reached 0.3 to 0.65 mV. The followers are
   sized to keep the old Vsg of about 0.48 V.

Bus capacitors slow the upward write
   Only the source current pulls the bus up. With 2.4 pF per side, a full-scale step left 0.47
   to 1.8 mV of write error, and 1.8 pF left 0.093 mV at fs_hot. The capacitors are 1.35 pF,
   which leaves at most 0.032 mV.

Read common mode set by the order of the CMFB switches
   The drivers' RSTB rises about 30 ps before RST falls. The high plates of the refresh
   capacitors met the outputs while the low plates still sat on VCMB, so they took up the
   reset-period output level, and the read common mode settled 6 to 10 mV above VOCM. The
   high-plate switches now run from RST and RSTB through a 12.5 kOhm and 38 fF delay, so the
   low plates always open first.

Charge of the CMFB low-plate switches
   With 1u/0.5u transmission gates on the low plates, the switches' channel charge moved the
   read common mode by up to 6 mV at ff_hot. At VCMB the PMOS barely conducts, so the low
   plates now have 0.5u/0.3u NMOS switches alone. Switches 0.13 um long cut the charge further
   but left a 10 ns common-mode tail in the transfer at ss_cold.

Replica away from the core's operating point
   The replica's load saw about 0.8 V of Vds where the core's loads see 0.2 V, and its folding
   source sat at VCMB instead of the folding node, so the CMC level that the core needed was
   2.5 to 4.7 mV from VCMB. The replica is now one thirteenth of a half amplifier (tail, input
   device on the summing nodes, load, PMOS and NMOS cascodes, and a copy of the boost that
   holds its folding node). Its folding source is 0.8% narrower than a thirteenth, which
   lowers the read common mode by about 1.5 mV and offsets the switches' remaining charge.

Read taken before 20 ns
   RD closed on the delay line's last tap, 8.2 ns after the falling edge at ss_cold, so the
   next stage sampled 17.0 ns after RD closed. RD is now held open while XFER is low and
   closes a poly RC delay after RST opens. CLKL falls on a short early tap, so XFER and the
   read selects move within about 1 ns of the falling edge. RD to the end of SMP is now
   21.2 ns at ss_cold and at least 21.4 ns at the crossings.

Gate delay from RST to RD too short at the fast corners
   A gate stage gave 0.7 ns from RST to RD at ff_hot and 1.55 ns at ss_cold. At 0.7 ns the
   settle bench read 2.1% at ff_hot, because the amplifier and its CMFB were still recovering
   from the RST edge. A 20 kOhm rppd into 54 fF spreads less between corners, 1.1 ns at ff_hot
   and 2.1 ns at ss_cold.

BP to WR shrank when the read gate left ND12
   With the read gate's input gone, ND12 was lighter and BP to WR at ff_hot fell from 0.809
   to 0.773 ns. XS1 grew from 10.8 to 11.1 um, which gives 0.807 ns.

Cascode headroom at the slow and low-supply corners (open)
   The row cascode_headroom asks every cascode stack to keep 30 mV over Vdsat at full-scale
   output. The folding node sits at the Vgs of the boost device XNA (0.205 V at ff_hot, 0.336 V
   at ss_cold), while the folding sources' Vdsat moves the other way (0.17 V hot, 0.12 V cold),
   and at 1.08 V the stack of four devices has about 8 mV to spare over 4 x 30 mV at fs_hot.
   Six attempts are recorded, each with the smallest margin of the headroom bench:

   - XNK m=4, XPK m=16, XPVC 1u/0.5u: -29.8 mV (ss_cold), -30.0 mV (fs_hot).
   - Then XNK m=6, XPK m=24, XNA 8u, XPL m=12, XPVC 2u with VOCM fixed: -54.0 mV (ss_cold).
   - Then VOCM from a follower that tracks an NMOS Vgs and a share of VDD: -10.6 mV (ss_cold),
     7.6 mV (sf_cold), 16.8 mV (fs_hot). This is the design that is kept, with XPK m=16 and a
     360 uA tail: -10.9, 7.2, 16.5 mV.
   - XNA 2 um long: -23.2 mV (ss_cold), the folding node rose with the longer device.
   - XNA m=2: 17.9 mV (ss_cold) but -11.3 mV at ff_hot, with the folding sources in triode.
   - XNA 12 um: 0.05 mV (ss_cold), 11.7 mV (ff_hot).

   The fix that remains is a folding node regulated to a reference near 0.21 V, with a
   common-gate boost and a replica reference, and lower load Vdsat at fs_hot.

Ripple read error from the output common mode at ss_cold
   At ss_cold the transfer and strobe phases of the ripple bench read up to 7.8 mV off, while
   the sampled charge moved by under 0.2 mV. The error was a gain loss (-5.2 mV at +300 mV,
   +7.4 mV at -300 mV), with the output common mode 10 to 16 mV above VOCM at the strobe. The
   switched-capacitor CMFB keeps the correction of its last refresh, so a supply step between
   refresh and strobe moves the output common mode, and at ss_cold a full-scale output has no
   margin left for it. Bypass capacitors from VCP (1 pF), VBL and IB (0.5 pF each) to VDD
   brought that sample to 2.8 mV on the amplifier before its replica was rebuilt. Moving
   MW's n-well to plate A gave 3.8 mV, and a wider MW with a wider dummy 3.0 mV, but it raised
   droop at ss_cold and 85 C from 0.66 to 1.13 mV, so neither was kept.

   With the amplifier whose CMFB drives all of the folding current, the two ss_cold samples
   err by at most 0.85 mV, but the measurement rejects them: in the passes whose ripple edge
   falls between the refresh and the strobe, the read common mode rises by about 4 mV and
   VOCM falls by about 4 mV (5.6 to 10.4 mV apart at ss_cold and sf_cold in the whole run of
   44cd815, against 5 mV; see also the entry on ripple edges before their pass). At tt they
   sit 3.9 mV apart at most. A 1 pF capacitor from the bias block's PB to VDD changed
   neither, because PB already follows VDD through its diode. The remaining fix is a VOCM
   that holds through the CMFB's refresh kicks and an output common mode that keeps its
   level across a supply step between refreshes.

   On the extracted array (whole run of 94b9795) every ss_cold and sf_cold sample is still
   rejected, with the read common mode 5.0 to 9.5 mV from VOCM.

Plate A lags a supply kick on the write bus
   A supply edge on the sampling instant moves the write bus common mode by about 6 mV, mostly
   through the buffer's current sources. Plate A follows the bus through MW, whose on
   resistance at ss_cold is about twice as high on the low side as on the high side, so when
   BP opens the two plates lag the bus by 2.9 and 1.5 mV and the sample is off by up to
   0.8 mV (ss_cold) and 0.9 mV (fs_hot). Once every sample gave a figure, the whole run of
   commit cd58463 read 0.93 to 1.01 mV at fs_hot in this pass, over the 1 mV limit in
   sample 2. On the extracted array (whole run of 94b9795) the pass reads 0.94 to 0.96 mV at
   fs_hot, under the limit with little margin.

Noise bench on a 300 fF summing bus
   The noise and loop benches loaded each summing node with 300 fF, the plan's round figure,
   while the column simulates the array's own estimate, 150 fF of wire and the drains of the
   other 31 read switches. The benches now carry the same load, and the summing node's
   capacitance for the reset kT/C term is read from the devices (240 fF in all). The
   estimate at ff_hot fell from 401.7 to 386.8 uV.

Read settling at ss_cold (open)
   A full-scale read at ss_cold settles slowest, because the low output leaves the NMOS
   cascodes without headroom (see the cascode headroom entry). Recorded attempts, each as the
   settle bench's error 20 ns after RD closes (limit 0.2%):

   - First cut, RD on the delay line's last tap: 0.287%, and 0.80% at the strobe.
   - RD a gate stage after RST opens: 0.207%, with the read window 20.45 ns.
   - RD a poly RC after RST opens (kept): 0.210%, read window 21.2 ns.
   - With the amplifier's wider cascodes, new replica and CMFB, and the bias bypass: 0.292%
     at 20 ns and 0.185% at the strobe, 21.5 ns after RD closes.
   - On the extracted array (whole run of 94b9795): 0.326% at 20 ns and 0.206% at the strobe.
     Its plates carry more wiring than the schematic's estimate (plate A 23 fF against 8 fF,
     plate B 17 fF against 2 fF). Single settle runs at ss_cold read 0.400% with VSS shields
     that added 16 fF to each plate A, and 0.192% on the schematic array without any wire
     load.

Read common mode under mismatch
   Without mismatch the read common mode sat within 3.2 mV of VOCM at every corner. With the
   kit's mismatch, two of the three fixed-seed samples of the pedestal and ripple benches put
   it 7 to 10 mV above VOCM at every corner (+9.3, +8.0 and +1.7 mV at tt), so the
   measurement rejected their reads. The switched-capacitor CMFB settles where the core
   needs the CMC level that the replica sets on VCMB. Half of the folding current ran from
   VCMB, so an error of VCMB moved the CMC level that the other half needed the other way,
   and the output common mode moved by twice the error. The replica was one thirteenth of a
   half amplifier, with a 3 um by 0.5 um folding source pair (sigma of Vt 2.3 mV). At tt,
   sample 1, a run with the kit's mismatch switched off (mm_ok=0) in the OTA and its replica
   alone read +0.3 mV; with it off in the CMFB, the bias or the feedback network alone, the
   reads stayed at +8 to +9 mV. Switching a block off also redraws the blocks after it in the
   netlist, so the runs for the buffer, array and drivers told nothing. The CMFB now drives
   all of the folding current (XNC m=26), and the replica is four thirteenths of a half
   amplifier (56 uA more, 0.07 mW). Its folding source is 2.7% narrower than four
   thirteenths, which centres the read common mode. The first three reads
   of the pedestal bench, three samples at each corner, now sit between -2.2 and +2.7 mV of
   VOCM (2.7 mV at ss_cold, sample 1). The loop bench gives a common-mode phase margin of
   59.3 degrees at sf_cold, against 65.5 before.

Slow common-mode start at ss_cold
   In an earlier whole run the startup bench at ss_cold found the output common mode near 0.15 V
   for 0.3 us after the supply ramp, then 0.82 V, and still moving at the end of a 0.6 us
   record. With the record at 1.5 us it read 0.71 us. Since the CMFB drives all of the
   folding current, the bench reads 0.21 us at ss_cold and at sf_cold, and the record ends
   0.5 us after the ramp.

Array layout
------------

Entries here come from drawing kursa_array and simulating its extraction in the column.
Figures marked extracted are from the Magic netlist of the drawn array; the other blocks
stay schematics with estimated wire loads.

Gate line coupled to one side's plate B
   The first draft ran P's plate tracks across the band near the upper row and N's near the
   lower row, so BP coupled 0.63 fF into P's plate B and 0.16 fF into N's. As BP falls at the
   sampling edge that is about 0.4 fC of differential charge, an offset of about 1 mV. Each
   side's near unit now lands on the upper pair of tracks and its far unit on the lower pair,
   the pairs swap halves at the axis, and the gate lines moved 2 um further from the band.
   BP couples 0.19 fF into both plates B.

P-to-N capacitance difference from the crossovers
   With the band mirrored, the array row still read 0.048 to 0.055% (limit 0.02%): whichever
   side's plate B takes Metal4 at the axis gets 0.2 fF more capacitance to the plates A, on
   every layer choice that was tried (P on Metal4 for both plates, for plate A only, or for
   plate B only). A Metal4 strip on N's Metal2 leg gives N the same; at 1.0 and 1.89 um it
   left 0.071 and -0.041 fF, and at 1.5 um the row reads under 0.001% at every corner.

Write-bus steps reach the summing bus through the idle cells
   On the extracted array the droop bench read 1.80 mV at ss_cold and 85 C (limit 1 mV),
   against 0.64 mV on the schematic with estimated wire loads. The long hold was not the
   cause. The short-hold read was 1.8 mV high, and it is the one read whose transfer sees the
   write bus swing from +300 to -300 mV. Every step of the bus moves the floating plates of
   the idle cells through MW's drain junction and wiring, and plate B couples into its side's
   summing bus. Removing capacitors from a copy of the first draft's extracted netlist located
   it: without the capacitors between plate B and the summing buses the droop read 1.04 mV,
   without the couplings between cells 1.98 mV, without those of the gate lines 1.84 mV, and
   with only the capacitors to VSS 0.57 mV. The array bench now prints this coupling as bus_coupling_ff,
   the differential charge into the summing nodes per volt of differential bus step with
   every cell idle. Attempts, each with the droop bench at ss_cold and 85 C:

   - First draft, the summing bus second from the caps with the plate tracks crossing it:
     1.80 mV; plate B to its summing bus 0.41 fF and plate A 0.22 fF a cell.
   - Summing bus outermost and MW the outermost plate A switch, so no plate track crosses the
     summing bus or plate A's track the write bus, and the summing bus moved off MRB's drain
     (kept): 1.41 mV; plate A to the summing bus 0 fF, plate B 0.25 fF, all of it MRB's own
     drain and source wiring.
   - A Metal4 shield on VSS under every bottom plate, which raised plate A from 23 to 39 fF
     to ground: 1.31 mV, but the settle bench at ss_cold went from 0.33% to 0.40% at 20 ns.
     The shields were taken out.

   In copies of the shielded array's extracted netlist the coupling at ss_cold moved from
   -0.65 fF to -0.17 fF without MRB's plate B to summing bus capacitors, and to -0.49 fF
   without MW's drain junction on plate A. The droop row stays open with these attempts. In
   the whole run of 94b9795 the kept layout reads 0.95 mV at tt and 1.02 to 1.41 mV at the
   other corners. The column bench's INL at ss_cold rose from 1.17 mV on the schematic to
   2.48 mV in that run; the column writes levels up to 600 mV apart while it reads, so the
   same path is the likely cause, but it was not isolated.

Logic and flow
--------------

Entries here come from taking kursa_pointer through the kit's OpenROAD flow (flow/run.sh) and
timing it with OpenSTA at the slow and fast Liberty corners with a 5% derate.

Write selects later than the drivers' blanking window
   Decoded from the write pointer, the routed write selects settled 2.5 ns after the logic's
   rising edge at the typical Liberty corner and 4.0 ns at the slow one. The drivers close the
   next cell's BP 1.84 ns after that edge at tt (1.39 ns at ff_hot, 2.10 to 2.72 ns at the
   corners at 1.08 V, drivers bench of the whole run of aaeb22a). A select that moves later
   re-closes the sampled cell's switches and opens them on its own edge, which breaks the
   ordering of the design review's F5. The whole-column benches did not show it, because the
   logic runs there through d_cosim with 10 ps delays. Each select now comes from its own flop,
   and the SDC holds the write selects to the drivers' window less 0.3 ns: 1.8 ns at the slow
   corner and 1.1 ns at the fast one. The routed selects settle in 1.30 and 0.56 ns.

Routing congestion at 45% utilisation
   With 45% core utilisation the detailed router still had 1,749 violations after 20 minutes
   on two cores, most on Metal2 among the stamp comparators. At 30% utilisation and a
   placement density of 0.40, with Metal2 and Metal3 given less of the global router's
   capacity, the block routes with no violation, and the whole flow took 4.4 minutes on two
   cores (flow/run.sh alone).

Flow stages started before their inputs under CI
   The first whole run with the flow stopped in its floorplan stage with no rule for
   2_1_floorplan.sdc. CI's make runs with two jobs, and the flow's own make inherited the job
   flags, so it started stages whose inputs were not made yet. flow/run.sh now clears the
   inherited make flags, and the flow gives the same figures under a parallel make.

Model
-----

Entries here come from building the real-number model and its command bench. Figures are from
`signoff sim signoff/kursa.toml model --corner tt` runs on the extracted array.

Calibration levels not settled on the bus
   The first calibration pattern brought each level in 16 ns before its sampling edge and
   returned the input to zero after it. The fitted gain came out 1.0023, and the model then
   read the pulses of the comparison about 0.25% low against the transistors. The write path
   settles over a few of its 2.5 ns delays, so 16 ns leaves a part of the step behind. Each
   level now holds from the previous slot's sampling edge, 43 ns, and the gain reads 1.0038.

Sampling instant from a ramp
   A 10 mV/ns ramp through the sampling edge gave a write-path delay of 2.51 ns (2.54 and
   2.48 ns for a rising and a falling ramp). With it the model read up to 0.96 mV from the
   transistors (limit 1 mV), worst on samples taken in the first 20 ns of a pulse, and the
   errors of those reads fell with a longer delay. A pure delay and a first-order lag were
   both fitted to the comparison's reads in a copy: the delay fitted best at 2.60 ns and
   0.37 mV, the lag at 1.5 mV. The calibration now samples the rising edge of a positive and
   a negative shaper pulse 15 ns after their start, which gives 2.57 ns and 0.48 mV. We keep
   the pure delay, and the model's delay is the one measured on the waveform that the column
   takes in use.

Input stepped coarser than the delay's resolution
   The model's bench first updated the shaper output every 50 ps, so the delayed input moved
   in steps of up to 0.5 mV on a pulse's edge, and delays 30 ps apart gave the same read. The
   bench steps every 5 ps, 0.07 mV on the steepest edge.

Hold drift that is not a droop
   The two cells held about 0.85 us in the calibration read 0.29 mV (+300 mV) and 0.71 mV
   (-300 mV) above the same levels held one clock, at 27 C. With an earlier calibration
   pattern, whose levels fell back to zero between cells, the same holds read 0.58 and
   0.71 mV. The model takes the drift as its droop, in proportion to the hold, as the
   specification asks; on the comparison's holds of 3 to 12 clocks it moves a read by at most
   0.2 mV, and the comparison holds the result to its limit. The drift at 27 C is larger than
   leakage alone gives, and moves with the pattern written during the hold, so the write
   bus's steps are the likely cause (see "Write-bus steps reach the summing bus through the
   idle cells"); it is not isolated.
