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
   The first cut's one-transistor boost stage added noise above 100 MHz and raised the
   amplifier's term at tt from 227 to 317 uV. Its current was doubled and each boost output
   got 200 fF, which gave 231 uV. The regulated boost stages of the present amplifier are
   described under "Folding nodes held at the folding sources' Vdsat".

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

Folding nodes held at the folding sources' Vdsat
   The boost device's Vgs set the folding nodes at 0.336 V at ss_cold and 0.205 V at ff_hot,
   while the folding sources' Vdsat runs the other way (0.12 V cold, 0.17 V hot). Each
   folding node is now regulated to FREF, the drain of a triode device (XFB) under a diode
   (XFT) on one gate at six times the folding density. In a sweep of the stack on its own
   FREF sat 25 to 37 mV over the folding sources' Vdsat at every corner with XFT m=6; in the
   amplifier the boost stages sit about 10 mV under FREF, so XFT is m=9. The folding nodes
   now sit at 0.16 to 0.21 V, 32 to 43 mV over the folding sources' Vdsat, and the headroom
   bench reads 32.0 mV at sf_cold, 32.5 mV at fs_hot and 30.5 mV at the crossing ff, 1.08 V,
   85 C. The Vdsat sum of load, PMOS cascode, NMOS cascode and folding source is 0.636 V at
   fs_hot and 0.643 V at ff, 1.08 V, 85 C, against the 0.63 V aimed at: PMOS cascodes of 32
   fingers and NMOS cascodes of 9 took off 11 and 4 mV, and more width gave less. The 30 mV
   margins hold there all the same, because the loads' Vds from XPVC came down from about
   60 to 36 mV over their Vdsat.

   Attempts of the regulated amplifier, with the noise bench at ff_hot and the settle bench
   (schematic amplifier, extracted array):

   - Boost stage a PMOS follower into an NMOS pair with a PMOS mirror: headroom met after
     FREF and VOCM were trimmed, noise 452 uV (the amplifier's term 361 uV, 258 uV of it from
     the boost stages), DC gain 59 to 62 dB. Rejected for noise.
   - Boost stage one common-source PMOS with an NMOS sink a side, on a source shared by both
     sides (two units of 5 uA a side): noise 399 uV with the 150 fF bus estimate.
   - Four units a side and 400 fF on each boost output: noise 381 uV (150 fF bus) and
     371 uV with the extracted bus's 106 fF. With the new read switches the settle bench read
     0.004% at ss_cold but 0.206% at fs_hot, where the slowed boost loops left a 4.5 ns tail
     after a 0.65% overshoot. Rejected for settling.
   - Eight units a side and 100 fF (kept): noise 376 uV at ff_hot and 365 uV at fs_hot,
     settling 0.018% at fs_hot. An input pair 0.18 um long instead of 0.13 um read 381 uV,
     its gate capacitance adding to the summing node.

   The noise figures above are from the noise bench of that time, on nominal capacitances
   (see "Noise estimate on nominal capacitances"). The amplifier's term stayed 257 to 264 uV
   at ff_hot, most of it from the input pair (121 uV a device, about equal parts thermal and
   flicker noise), the folding sources (88 uV) and the loads (67 uV), so the 360 uV asked for
   at every corner is not reached.

Boost source held by a follower
   A PMOS follower on FREF first held the boost stages' shared source. It carried the
   current that the three stages left over, so its density and the sinks' differed, and the
   folding nodes sat 30 to 50 mV under FREF. XBQ is now a stage of its own with its gate on
   FREF and its drain on the sinks' diode, and the folding nodes sit about 10 mV under FREF
   at every corner.

Folding nodes high after a supply ramp
   The startup bench found the column at ss_cold with FOLDR and the folding nodes near VDD
   0.5 us after the ramp. The boost PMOS is then off, its output at ground and XNKR off,
   and VCMB too low to start the loads, a stable state. A diode on each folding node could
   not sink the input pair's 180 uA. XNST, a long NMOS from VDD to VCMB with its gate on
   FOLDR, lifts VCMB until the replica's loop takes over, and sits 0.2 V under its threshold
   in operation. The column now wakes within 1.06 us of the ramp's end at ss_cold.

VOCM from the output stack
   VOCM is the average of two followers, on the replica's VCNR and on VCP, which copy the
   lower and upper ends of the cascodes' output range. The upper end moves with VDD, so a
   supply step moves the range's centre by half of it. A filter of 250 ns (two 100 kOhm
   rppd resistors and 5 pF) holds a 20 mV step to under 1 mV over a clock. It also slows the
   start: the output common mode follows VOCM to 1% only about 1 us after the ramp, so the
   startup record now ends 1.5 us after the ramp instead of 0.5 us. The tracking follower
   that made VOCM in kursa_bias is gone.

Common-mode loop through the shared boost source
   With the boost stages on one source node, a common-mode swing of the folding nodes moves
   that node and takes most of the boost away for the common mode. The common-mode loop kept
   51 deg at ss_cold (59 deg before), and in the settle bench the output common mode rang
   with a 12 ns period after a full-scale transfer and sat 6.1 mV off VOCM at the strobe.
   1 pF on BOOSTS gave 65 deg, but then an overdriven read left BOOSTS low long enough to
   move the next read's common mode 7 to 9 mV (see "An overdriven read moves the next
   read's common mode"). XBQ of eight units and 500 fF keep 55 to 62 deg at every corner.

Boost loops too slow for the read
   See the third attempt under "Folding nodes held at the folding sources' Vdsat": 400 fF on
   each boost output cut 12 uV of noise at ff_hot, but slowed the boost loops into the
   read (0.206% at fs_hot). The outputs now carry 100 fF.

An overdriven read moves the next read's common mode
   The overrange bench reads a pulse at twice full scale in a 3-cell read, then an in-range
   sample. The next read's differential value stays within 0.25 mV of the same read without
   the pulse at every corner, but its common mode first sat 6 to 9 mV from VOCM at tt,
   ss_cold and sf_cold, so the measurement rejected it. Both folding nodes dip to 0.07 to
   0.11 V while the outputs clip, every boost stage draws more from BOOSTS, and the folding
   nodes stay about 9 mV low into the reset that follows. Attempts, each with the next read's
   common mode at tt:

   - Sense capacitors of 40 fF instead of 80 fF: +6.2 mV, no change.
   - The replica's input devices on VSR instead of the summing nodes: +6.4 mV, no change.
   - 200 fF on BOOSTS: +3.0 mV, but the common-mode loop's 51 deg at ss_cold.
   - 500 fF on BOOSTS: +6.3 mV. With XBQ four units: -3.7 mV, but +8.6 mV at ss_cold.
   - XBQ eight units (kept): every corner accepted, the next read within 0.24 mV.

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
   gates integrate on Cf. The reset clears that charge every read. The noise run first gave
   each Cf 125 kOhm (a 50 ns time constant, the same variance as 25 ns of integration) and
   each summing node the resistance that repeats the capacitive divider. The bench now leaves
   the summing nodes floating in its AC runs, with their DC path through an inductor, and
   weights those currents by the reset's clearing instead (see "Noise estimate on nominal
   capacitances").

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

Cascode headroom at the slow and low-supply corners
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

   The fix that remained was a folding node regulated to a reference that tracks the folding
   sources' Vdsat. With it the headroom bench reads 32.0 mV at sf_cold and 32.5 mV at fs_hot
   (see "Folding nodes held at the folding sources' Vdsat").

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

Noise estimate on nominal capacitances
   The noise bench read 376 uV at ff_hot with a lumped read path. It took Cs and Cf at
   400 fF at every corner, where the kit's cap_cmim of that size is 360 fF at ff_hot. It
   built the summing node's capacitance from PSP's operating-point values, 194.5 fF, while
   the input device's cgg reads 28 fF against 94 fF from an AC run, and the column's summing
   node carries 278 fF besides Cf. Its reset term was kT/C alone, although the output short
   opens with RST and the output noise at that instant is frozen into the summing-node charge
   through Cf. The bench was also not among the crossings, whose fast, hot, low-supply case
   is its worst.

   The bench now runs the whole column with the extracted array and every gate line at a
   static level. It measures Cs, Cf and the summing node's capacitance at the corner by AC,
   takes the reset term as .noise of (C_sum V_sum - Cf V_out)/Cf with RST closed, and weights
   the currents into the summing nodes by 4 sin^2(pi f T) from RST opening to the strobe,
   because the reset clears them: the off switches there and the gate leakage and junction
   currents of the read switch and the input devices. The read switch's channel noise reaches
   the output through the cell's capacitor and is not weighted. The bench runs at the
   crossing ff, 1.08 V, 85 C with best-case passives as well. On the amplifier of commit
   c6cc53b it read 418.4 uV at ff_hot, 401.2 uV at fs_hot and 423.3 uV at that crossing.

   At the crossing the reset term was 255.5 uV, of which the reset switches' kT C_sum/Cf^2
   gave 223 uV and the output short with the amplifier's noise current through it the rest,
   and the transfer term 276.8 uV. The amplifier's thermal noise at the output goes as kT over
   its load and the feedback factor, whatever its current. Attempts, each as the noise bench
   at the crossing (single runs, extracted array):

   - Input pair of 6, 10 and 12 fingers instead of 8: 425.7, 423.8 and 425.6 uV. The pair's
     gate capacitance on the summing node and its flicker noise balance near 8 to 10.
   - PMOS cascodes 0.3 um long at the same Vdsat: 425.1 uV.
   - Bus capacitors of 1.6 pF instead of 1.35 pF: 422.7 uV.
   - 200 fF on each boost output instead of 100 fF: 420.8 uV.
   - Output short of two and four times the conductance: 414.6 and 408.7 uV.
   - 200 fF more on each output: 415.3 uV, settling at ss_cold 0.126%.
   - Summing buses on Metal5, above their Metal4 neighbours: 93.3 fF of wire against
     105.6 fF and 421.1 uV, but the third mismatch sample of ripple_error at tt rose from
     1.07 to 1.22 mV. Rejected.
   - Output short of four times the conductance (RST and RSTB drivers three to four times
     wider), 200 fF on each boost output and 400 fF on each output: 394.0 uV, 392.2 uV at
     ff_hot, settling at ss_cold 0.113%, ripple_error at tt 1.09 mV. Rejected: the in-range
     read after the overrange bench's pulse sat 5.6 mV (fs_hot) and 7.9 mV (ss_cold) from
     VOCM, so the measurement rejected it, and at ss_cold the column bench's operating point
     and two pedestal samples failed (transient operating point, then "timestep too small").
     Of the three alone, only the 400 fF to ground took the overrange read past 5 mV
     (+5.1 mV at ss_cold), where the landed amplifier's read sits about 4 mV from VOCM.
   - The same with two 100 fF capacitors between the outputs instead, the same differential
     load with the common mode unloaded: 394.0 uV, but the overrange read +8.3 mV at ss_cold,
     and the operating points of two pedestal samples failed there. With the short
     unchanged, the capacitors between the outputs alone failed one pedestal sample at
     ss_cold with "timestep too small" at a write, so those runs sit close to ngspice's
     time-step limit at ss_cold with the pedestal bench's loose tolerances.

   The noise row stays open at 418.4 uV (ff_hot) and 423.3 uV at the crossing. Closing it
   needs the output levers, so the overdriven read's common-mode recovery at ss_cold comes
   first.

Read settling at ss_cold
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

Read settling tail at ss_cold set by MRA (extracted array)
   The settle bench now also prints the summing nodes' common-mode step 20 ns after RD
   closes (transfer_cm_step_mv), its largest excursion within those 20 ns
   (transfer_cm_peak_mv) and the least Vds - Vdsat of XNC1, XNC2, XNK1 and XNK2 while RD is
   closed in the full-scale reads (cascode_margin_mv). The margins come from PSP's
   operating-point values, which ngspice 45 saves in a transient like node voltages. Single
   runs of the bench on the extracted array gave:

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss_cold
        - tt
      * - error_pct
        - 0.326
        - 0.024
      * - strobe_error_pct
        - 0.206
        - 0.005
      * - vra_kick_mv
        - 1.97
        - 1.49
      * - transfer_cm_step_mv
        - -5.0
        - +5.7
      * - transfer_cm_peak_mv
        - +23.6
        - +21.4
      * - cascode_margin_mv
        - -12.7
        - +48.3

   We saved the amplifier's internal nodes, the read cells' plates and the read switches'
   currents in a copy of the deck. At ss_cold the differential error falls with 3.1 ns from
   12 to 20 ns after RD closes and 3.6 ns from 20 to 35 ns (2.3 and 2.4 ns at tt). The
   summing nodes' differential voltage follows with 3.3 and 3.7 ns. The other candidates,
   fitted from 12 to 20 ns on the first full-scale read, with what is left at 20 ns:

   - summing-node common mode 3.9 ns (0.35 mV), output common mode 3.7 ns (0.75 mV), CMC
     4.4 ns (0.16 mV), VRA 3.8 ns (0.15 mV)
   - folding node FN 1.8 ns (0.08 mV), boost outputs VCN1 2.4 ns (0.31 mV) and VCN2 4.9 ns
     (0.92 mV)
   - XNK2, on the low output, leaves saturation 11.5 ns after RD closes and ends 12.3 mV
     below Vdsat

   The read switches differ most between the corners. From their currents and voltages in
   the records MRA has 3.37 kOhm at ss_cold against 0.57 kOhm at tt, and MRB 0.47 against
   0.37 kOhm. With VRA at 0.467 V and RD at 1.08 V, the MRA of the plate A written high
   starts in saturation at 14.8 uA, so that plate needs 8 ns to come within 17 mV of VRA.
   The switch resistance is in the feedback network, where it adds a pole-zero doublet below
   the loop's crossover that the phase margin there does not reveal. A linear half-circuit
   model (transconductance for the loop bench's 100 MHz crossover, 400 fF cell and Cf,
   240 fF on the summing node, 1.1 pF load) puts the slow closed-loop pole at 1.6 ns without
   the switches and at 2.6 ns with 3.84 kOhm in the cell branch.

   Three runs at ss_cold in copies of the deck, with the first full-scale read's tail:

   .. list-table::
      :header-rows: 1

      * - Change
        - Error at 20 ns
        - Tail, 12 to 20 ns
        - Remarks
      * - None
        - 0.326%
        - 3.1 ns
        - XNK2 at -12.3 mV
      * - VOCM 30 mV higher at the CMFB
        - 0.318%
        - 3.0 ns
        - XNK2 keeps 18 mV throughout
      * - MRA and MRB of both read cells at twice the width
        - 0.042%
        - 2.0 ns
        - 2.1% overshoot at 10 ns
      * - MRA of both read cells at twice the width
        - 0.042%
        - 2.1 ns
        - 2.0% overshoot, cascode margin -16.2 mV

   The tail at ss_cold is set by MRA's on-resistance. The NMOS cascode in triode is not the
   cause, because taking it out of triode left the error where it was. Nor is the
   common-mode charge with the CMFB: with MRA doubled the error fell eightfold while the
   common-mode step stayed at -5.1 mV and its peak and the VRA kick grew (26.7 and 2.7 mV).
   The boost loops follow the transfer rather than set it: with MRA doubled, VCN1 and VCN2
   swung further (-113 and +10 mV) and were within 0.11 mV of their final levels at 20 ns.
   MRB adds little. For the fix this means:

   - MRA needs about half its present resistance at ss_cold. 8 um at the present VRA gave
     1.68 kOhm and 0.042%, and a lower VRA gives the same width more gate drive.
   - A faster transfer makes the OTA slew. With MRA at 8 um, XNK1's current fell to 0.3 uA
     4 ns after RD closed and the output common mode sat 22 mV high at 8 ns, hence the
     overshoot. The design review (Review of the corner runs, D1) recorded 1.86% with MRA
     three times wider, which we did not repeat. The width must be chosen with the settle
     bench at every corner, with the overshoot in view.
   - A regulated folding node is still needed for the cascode_headroom row, but it will not
     shorten the read's tail.

Read switches sized at the cell's own levels
   VRA and VCMS are now chosen at ss_cold first (0.42 and 0.36 V there), and VSR comes from
   a replica of the write bus's follower, so the cell's write and read common modes
   (VA_CM - VCMS and VRA - VSR) stay within 8.1 mV of each other at every corner (27 mV at
   ss_cold and -42 mV at ff_hot before). MRA is 7 um and MB 4 um, which gives
   R_MRA + R_MRB 1.39 kOhm and R_MB 0.92 kOhm at ss_cold (cellcm bench). With the first
   cut's amplifier the faster read was worse, 1.34% at ss_cold, as the transfer slewed and
   the output common mode swung 38 mV; with 4 and 5.5 um MRA it read 0.09% and 0.59%. With
   the regulated amplifier the same switches settle to 0.12% at ss_cold and 0.03% or better
   elsewhere. MB's wider channel raises its share of the pedestal budget from 0.06 to about
   0.085 mV, while the smaller common-mode step takes the capacitor-mismatch term from 0.09 mV
   to about 4 uV. The pedestal bench reads 0.09 to 0.22 mV over the corners.

VSR recovering slowly from the reset's charge
   The first write-bus replica drove VSR through an NMOS follower into about 4 kOhm and
   5.4 pF. The reset's charge every 50 ns then took 20 ns to settle, with 20% overshoot. VSR
   is again the flipped follower of the level followers, with its gate driven by the
   replica's loop, and the loop senses a half-size copy of that output stage on the same
   gate, so the reset's charge stays out of it. Sensing VSR itself held it 0.4 mV off for
   30 ns after each kick.

Read common mode centred by the replica
   With the regulated amplifier the read common mode at tt sat 1.7 mV under VOCM with the
   replica's folding source 2.7% narrower than four thirteenths of the core's, and -3.5 mV
   with it 4.7% narrower. It is now 0.7% narrower, and the read common mode at tt is within
   0.1 mV of VOCM.

Drivers' gate lines with the wider switches
   MRA at 7 um and MB at 4 um slowed RD's fall to 0.300 ns at ss_cold, on the gate_edges
   limit. RD's NOR is now 1.5/6.5 um and BP's 1.2/5 um, which gives 0.249 ns at ss_cold.

Supply ramp and calibration inputs ending on an edge
   A B source's pwl function carries its last slope on past its last point. The startup
   pattern's clock ended on a falling edge, so its source headed for about -39 V over the
   last 7 ns of the record, and the model's calibration inputs ended in the middle of an edge
   and ran to -0.27 V and 0.67 V by the end of the two long holds. Every generated table now
   ends flat.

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
