Design review
=============

The column plan was read by reviewers who had only the requirements and the plan, and who
worked concrete cases through it by hand. A second read of the plan and the specification
added five cases (R1 to R5). Every case below held for the plan as it was read. The fix is
in the circuits and logic, and the last column names the bench or test that covers it.
Results of F1 to F10 and R1 to R5 are from the schematic at the typical corner unless a row
says more, from the first cut's whole run.

The first whole-column cut was then read and run by a reviewer who had no part in its
design, and who worked the cases C1 to C8 through the netlists with short single-bench runs.
Their results, in the second table, come from the whole run named in the README (commit
a4ebb7d), on the schematic with estimated wire loads, at the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result at tt
   * - F1
     - Read settling to 0.2% in 20 ns missed at ss_cold: a 1.4 pF transfer load, beta lowered
       by 0.3 pF of bus, 3 kOhm of read switches and 60 deg of margin give 0.35 to 0.8%.
     - serious
     - Amplifier sized for the real load and beta, read switches for 1.5 kOhm, phase margin
       designed above 70 deg.
     - settle at every corner with kursa_bias; loop prints ugf_mhz with the full load.
     - settle 0.0004%; loop 75 MHz, 84 deg
   * - F2
     - VRA kick: every plate A drops onto VRA at a transfer, lifting a 1 pF VRA by up to 120 mV.
     - serious
     - Common-mode step made zero at tt (VSR = VRA - VA_CM + VCMS, 0.07 V with the bus at
       0.68 V), VRA held by a follower with 11 pF, MRA twice as wide as MRB.
     - settle prints vra_kick_mv.
     - vra_kick_mv 1.8
   * - F3
     - Write-bus window at ss_cold: a 0.13 um PMOS write switch writes full scale 5 to 22 mV
       short into a just-read cell, or the follower's source drops into triode.
     - serious
     - MW 10 um / 0.3 um with its n-well on the bus, follower current source kept saturated.
     - column with full-scale levels into cells last read and last written at the opposite
       level; buffer prints write_error_mv; ripple at ss_cold.
     - write_error_mv 0.030 (0.054 at ss_cold); column reads all right
   * - F4
     - Mid-rail switches off at ss: a short transmission gate at 0.55 V can't clear a 300 mV
       read in 25 ns.
     - serious
     - Long-channel transmission gates for the output short and the CMFB switches.
     - column prints reset_residual_mv at the end of every reset that follows a read.
     - reset_residual_mv 0.001
   * - F5
     - The next cell's WR closed on the sampling edge, pulling the bus while the cell samples.
     - serious
     - Next cell's BP and WR close only after the sampling cell's WR has opened, at least
       0.5 ns after its BP.
     - drivers at every corner (rows neighbour_close, write_overlap); column prints
       bp_to_next_ns.
     - bp_to_next_ns 4.1 (drivers and column)
   * - F6
     - Skipped cells shorten the ring, so latency 29 to 31 or a trigger right after reset reads a
       sample that was overwritten or never written.
     - serious
     - Each cell keeps its sample's clock stamp. A trigger is accepted only if all its samples
       are intact and unheld, else dropped with ``error``.
     - logic bench around the column model, 22 cases and a 15,000-clock random stream, every
       read checked against the sample written at its clock; 10^5 triggers in the model records.
     - logic.failures 0 of 173,875 checks; 0 of 2,631,964 over 10^5 triggers
   * - F7
     - Droop through floating plates: WR's injection lifts plate B, which leaks away in 1 us.
     - serious
     - Half-size dummy PMOS on plate A clocked against WR.
     - droop holds +300 mV and prints plate_b_drift_mv.
     - droop_mv 0.19 at 85 C
   * - F8
     - CI time: four mismatch samples and faults on long benches need 48 minutes on 8 cores.
     - serious
     - Three samples, per-bench budgets, faults on short benches.
     - doc/ci_budget.rst records the core-minutes of every bench.
     - see doc/ci_budget.rst; over 30 minutes
   * - F9
     - Noise budget: reset kT/C is at least sqrt(2kT/Cf); the total is about 0.34 mV.
     - moderate
     - Terms corrected, with at most 0.20 mV left for the amplifier.
     - noise at every corner with the read switches and the follower.
     - input_uv 359; 408 at ff_hot (open)
   * - F10
     - Pedestal budget: the summing-node step and read-switch charge give 0.24 mV at ss_cold.
     - moderate
     - Common-mode step made zero at tt. The stretch row is pursued, not claimed.
     - pedestal at every corner with three mismatch samples.
     - rms_mv 0.10 to 0.13 over three samples
   * - R1
     - The CMFB capacitors get no refresh while the column waits for a trigger, so the first
       read after a long wait starts from a drifted output common mode.
     - serious
     - XFER toggles every clock whether or not a read is queued, so RST refreshes the CMFB
       every two clocks.
     - column starts with the CMFB control node at an operating point with no DC path to it,
       refreshes for 12 clocks with no read, and prints first_read_error_mv; startup shows
       the common mode settling with no read at all.
     - first_read_error_mv 1.4 in the first cut; now 0.09 mV after the 12-clock refresh (sim, bee9e2c)
   * - R2
     - A held cell droops differentially when the write bus moves to the opposite full scale,
       through MW's drain junction on the floating plate A.
     - serious
     - The dummy's n-well sits on plate A, so only MW's drain couples the bus to the plate.
     - droop holds +300 mV while the bus writes -300 mV into other cells.
     - droop_mv 0.19 at 85 C
   * - R3
     - The next stage samples on the edge where RST shorts the outputs, with no order given.
     - serious
     - A read strobe SMP (VALID and CLK) that ends before RD opens and before RST closes.
     - drivers (rows strobe_before_read_open, strobe_before_reset); every column read is
       taken at SMP's falling edge.
     - smp_to_rd_ns 2.1, smp_to_rst_ns 4.0
   * - R4
     - No ripple phase puts a supply edge just before the output instant.
     - moderate
     - The ripple bench adds edges 2 ns before the strobe and 2 ns before BP opens, and reports
       the worst of all phases.
     - ripple prints one error for each phase and error_mv.
     - error_mv 0.86 to 0.98, worst at the sampling edge
   * - R5
     - The next cell may join the write bus before the sampling cell's WR has opened.
     - serious
     - Order BP low, WR open, then the next cell's BP and WR closed, without overlap.
     - drivers (row write_overlap) at every corner.
     - wr_to_next_ns 3.0

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result, worst corner
   * - C1
     - Output range at ss_cold: the boost stage holds the folding node at 0.308 V, so a
       +/-300 mV read puts the NMOS cascodes in triode and leaves the PMOS cascodes 36 mV.
     - serious
     - Wider cascodes and loads, the loads' Vds from a 0.5 um diode, VOCM from a follower
       that tracks an NMOS Vgs and a share of VDD. Not closed: a regulated folding node
       remains.
     - headroom at every corner (row cascode_headroom, at least 30 mV).
     - margin_mv -11.0 (ss_cold), 7.1 (sf_cold), 16.2 (fs_hot), 45.5 (tt); open, on signoff/pending (whole run)
   * - C2
     - The read is taken before 20 ns: RD closed on the delay line's last tap, 17.0 ns
       before the end of SMP at ss_cold, and the settle row measured at a fixed 20 ns.
     - serious
     - RD closes a poly RC delay after RST opens, CLKL falls on an early tap; settle also
       reports the error at the strobe.
     - drivers at every corner (row read_window, at least 20 ns); settle prints
       strobe_error_pct and rd_to_smp_ns.
     - rd_to_smp_ns 21.2 (ss_cold), 22.3 (tt); settle strobe_error_pct 0.19% (ss_cold) (whole run)
   * - C3
     - Bench start state: the benches started the CMFB at the tt replica level, so at
       ss_cold the first reads came inside the CMFB's cold start.
     - serious
     - Each whole-column bench holds the output common mode at VOCM in its operating point
       and refreshes the CMFB for 4 clocks before its first write; the column writes 12
       unread samples first. The measurement rejects any read more than 5 mV off VOCM, which
       also led to the CMFB and replica fixes: the CMFB now drives all of the folding
       current, and the replica is four times larger.
     - Every whole-column bench at every corner; tests/test_measure.py holds the
       rejection's tests.
     - every pedestal run at every corner within 5 mV of VOCM; ripple at ss_cold and sf_cold
       rejected, the transfer-phase pass 5.1 to 5.7 mV above VOCM and the strobe-phase pass
       5.3 to 8.7 mV below, open (whole run)
   * - C4
     - Bench selects 2.5 ns after CLK, at the edge of the slow corners' read blanking; RD
       closed twice in settle at ss_cold.
     - serious
     - The selects, XFER and VALID come from flops clocked by the drivers' CLKL; the
       measurement fails a run in which RD closes other than once before a strobe.
     - Every played bench at every corner; tests/test_measure.py.
     - no run failed the RD count in the whole run or the single-bench runs
   * - C5
     - Noise referred to the cell, not the input, and integrated from 1 MHz: 426.2 uV at
       ff_hot.
     - serious
     - Every term referred through the follower's gain (read from the circuit) and the
       closed-loop gain, the amplifier integrated from 10 kHz; the follower made 1 um long
       with degenerated sources (gain 0.99); the benches' summing bus made the array's own.
     - noise at every corner.
     - input_uv 388.1 (ff_hot), 343.0 (tt) (whole run); follower gain 0.987 to 0.990
   * - C6
     - CI time: 62 minutes on 8 cores.
     - serious
     - xtrtol=7, the ripple bench in one transient on its two full-scale cells, looser
       charge and relative tolerances in the pedestal bench and a looser relative tolerance
       in the column bench, a settled start with 4 refresh clocks, a 2 ns step limit, a
       0.5 us start-up record with its clock free of breakpoints, KLU and a gmin-stepping
       operating point, each shown within 2% of the limits at tt and ss_cold; the project's
       own tests beside the sign-off.
     - doc/ci_budget.rst from the whole run.
     - whole run 27.9 minutes, 213 core-minutes; 31.0 minutes for the same benches on a
       slower host; open, on signoff/pending
   * - C7
     - Droop bench without reads during the hold.
     - minor
     - The droop pattern reads another cell every other clock of the hold.
     - droop at every corner.
     - droop_mv 0.64 (ss_cold, 85 C) (whole run)
   * - C8
     - Ideal levels in loop and noise (VSR 0.05 V, VOCM 0.55 V).
     - minor
     - Both benches take every level from kursa_bias fed with 10 uA.
     - loop and noise at every corner.
     - dm_phase_margin_deg 85.2 (ff_hot), cm 59.3 (sf_cold) (whole run)

The corner runs were then read and run again by a reviewer, who worked the cases D1 to D7
through the netlists and the records, and the revised plan was read against the landed
netlists (E1 to E5). The rows below that the amplifier, the cell's levels and the overrange
bench answer carry results from single-bench runs of commit c6cc53b at every locked corner,
with the extracted array where the column is simulated and the schematic elsewhere. The
ripple and CI cases (D2, D3, D4, E3, E4) are still open and listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - D1
     - Settling at ss_cold 0.30% at 20 ns with one exponential of about 3.4 ns; the NMOS
       cascode 11 mV short of its margin.
     - serious
     - The settle bench's records showed MRA's on-resistance (3.4 kOhm at ss_cold) as the
       tail's cause. Cell levels chosen at ss_cold, VSR from a write-bus replica, MRA 7 um
       and MB 4 um, and an amplifier with regulated folding nodes that keeps its
       common-mode loop through a fast transfer.
     - settle at every corner (rows settling and settling_margin, 0.16%), which also prints
       transfer_cm_step_mv and cascode_margin_mv; cellcm (row cell_cm_mismatch).
     - settling 0.117% (ss_cold), 0.032% or better elsewhere; transfer_cm_step_mv 5.9 (ss_cold); while the transfer slews an NMOS cascode dips 25.6 mV into triode at ss_cold (cascode_margin_mv)
   * - D5
     - Noise 388 uV at ff_hot, 97% of the limit.
     - minor
     - Loop and noise benches on the extracted summing bus (106 fF); four boost designs
       tried. Not closed: the amplifier's own input pair, folding sources and loads give
       about 257 uV at ff_hot.
     - noise at every corner (rows noise, 400 uV, and noise_margin, 360 uV).
     - input_uv 376.0 (ff_hot) on nominal capacitances; see N1
   * - D6
     - Back-to-back reads at twice full scale left the amplifier slewing through the next
       in-range read at ss_cold.
     - minor
     - Boost stages that cannot pull their cascodes off, a stiff boost source (XBQ), and an
       own overrange bench: a 3-cell read of a pulse at twice full scale with both input
       sides at or above 0 V, then an in-range read.
     - overrange at every corner (row overrange, 1 mV).
     - next_read_error_mv 0.24 (ss_cold), 0.02 to 0.15 elsewhere
   * - D7
     - The write-path delay grew to 3.0 to 3.4 ns, so the column samples 2.7 to 3.1 ns
       before the CLK rise.
     - note
     - The model bench measures the write-path delay at its corner; the datasheet gives the
       sampling instant at each corner.
     - model at tt in CI; model records at every corner.
     - write_delay_ns 2.40 (tt), 2.14 to 2.71 over the corners (model records of c6cc53b)
   * - E1
     - At 1.08 V and 85 C the output stack needs 1.111 V with the folding node at
       Vdsat + 60 mV.
     - serious
     - Folding nodes at Vdsat + 30 mV from FREF, PMOS cascodes 32 fingers, NMOS cascodes
       9, the loads' Vds cut to about 36 mV over Vdsat. The Vdsat sum is 0.636 V at fs_hot
       and 0.643 V at ff, 1.08 V, 85 C, over the 0.63 V aimed at, with every margin met.
     - headroom at every corner (row cascode_headroom) and at the crossing ff, 1.08 V, 85 C.
     - margin_mv 32.0 (sf_cold), 32.5 (fs_hot), 30.5 (crossing)
   * - E2
     - R_MRA + R_MRB 3.79 kOhm and MB 1.52 kOhm at ss_cold.
     - serious
     - VRA 0.42 V and VCMS 0.36 V at ss_cold, VSR from the write-bus replica, MRA 7 um and
       MB 4 um; MB's pedestal term rebudgeted to 0.085 mV.
     - cellcm at every corner (rows read_switch_resistance, bottom_switch_resistance,
       cell_cm_mismatch); settle and pedestal.
     - 1.39 and 0.92 kOhm (ss_cold); mismatch 8.1 mV (ff_hot); pedestal 0.09 to 0.22 mV
   * - E5
     - VOCM falls with temperature while the output range's lower end rises; at ff_hot
       XNK keeps 4 mV.
     - minor
     - VOCM the average of followers on the replica's VCNR and on VCP, the two ends of the
       cascodes' range, filtered with 250 ns.
     - headroom at every corner; startup (row startup).
     - NMOS and PMOS cascode margins within 8 mV of each other at fs_hot; startup 1.06 us (ss_cold)
   * - N1
     - Noise 418 uV at ff_hot on the corner's capacitances with the charge frozen at reset.
     - minor
     - Whole-column noise bench; three recorded attempts broke other rows.
     - noise; crossing ff, 1.08 V, 85 C.
     - 423.3 uV (crossing); signoff/pending
   * - N2
     - The datasheet promised latency 18 usable while the queue has room; the droop row read
       as hold drift.
     - note
     - Latency row gives no bound; droop row names the write-bus step.
     - documents only
     - no run
