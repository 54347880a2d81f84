CI budget
=========

CI runs ``make test``: the project's own tests beside ``signoff run signoff/kursa_array.toml``
and then one whole ``signoff run signoff/kursa.toml`` on the 8-core machine, eight ngspice runs
at a time, one thread each.
Every figure is the wall time of one run in that whole run. Pedestal and ripple have three
mismatch samples at each corner, and their entry is the sum of the three.

A bench's cost is its transistor count times its Newton iterations. One PSP evaluation
through OSDI costs about 12 us here and the column holds about 900 transistors, so every
iteration costs about 11 ms whether the devices move or not. The extracted array adds its 20
dummy-cell transistors and 2,828 capacitors, which cost about 20% more a run. A clock period with its edges
takes about 73 time points in the pedestal bench and 128 in the column bench at the
configuration's control, at about 4.5 iterations a point, so a microsecond of 40 MHz
operation costs three to six minutes of one core. The figures below come from the runs named
in them.

Sign-off run of commit 26a34ac
------------------------------

``signoff run signoff/kursa_array.toml`` and ``signoff run signoff/kursa.toml`` on the sources
of commit 26a34ac, whose noise bench simulates the whole column, took 42.3 minutes on this
8-core host with a user time of 251.4 core-minutes; the four planted faults took 244 s of it.
The circuit is that of commit c6cc53b, and every figure but the noise rows came out the same.
The same benches took about 1.5 times their minutes in the whole run of 9d570f9 (pedestal
48.5 against 36.6 minutes, ripple 41.7 against 34.6), so this host is slower than the one of
that run, and the noise bench adds about 4 minutes of its own. Minutes of each bench, summed
over corners and samples, from its command file to the last file that it wrote:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - pedestal
     - 15
     - 48.5
   * - ripple
     - 15
     - 41.7
   * - startup
     - 5
     - 33.0
   * - column
     - 5
     - 30.6
   * - droop
     - 5
     - 25.3
   * - flow, one core
     - 1
     - 15.5
   * - overrange
     - 5
     - 13.5
   * - settle
     - 5
     - 12.3
   * - model, three ngspice runs side by side
     - 1
     - 6.3
   * - noise, whole column
     - 5
     - 5.5
   * - loop, drivers, headroom, logic, buffer, cellcm
     - 26
     - 7.1

The noise bench runs three operating points of the column with Sparse (KLU does not run
.noise) and three noise sweeps of 141 points, about 66 s a corner here, against 16 s for the
lumped bench before it.

Whole run of commit 9d570f9
---------------------------

The whole ``.ci/run`` of commit 9d570f9, with the regulated amplifier, from a fresh clone with
an empty HOME on this 8-core host, took 31.3 minutes (1879 s) with a user time of 180.1
core-minutes, over the 30 minutes aimed at. The spec check took 1624 s and the four planted
faults 216 s. The settle bench at tt alone, the yardstick, took 1.73 minutes in that run.
Minutes of each bench summed over corners and samples, against the whole run of 38e302b with
the first cut's amplifier:

.. list-table::
   :header-rows: 1

   * - Bench
     - 38e302b
     - 9d570f9
     - Each run in 9d570f9
   * - pedestal, 15 runs
     - 25.9
     - 36.6
     - 1.9 to 2.7
   * - ripple, 15 runs
     - 22.1
     - 34.6
     - 1.9 to 2.6
   * - column
     - 15.7
     - 22.1
     - 4.1 to 4.7
   * - startup
     - 9.1
     - 21.4
     - 4.1 to 4.7
   * - droop
     - 15.5
     - 19.7
     - 3.7 to 4.2
   * - overrange (new)
     -
     - 9.6
     - 1.7 to 2.0
   * - flow, one core
     - 8.1
     - 9.6
     -
   * - settle
     - 6.5
     - 9.2
     - 1.7 to 2.0
   * - model, three ngspice runs side by side
     - 3.1
     - 3.8
     -
   * - loop, drivers, noise, headroom, logic, buffer, cellcm (new)
     - 3.4
     - 4.4
     -

- startup's record runs 1.5 us after the ramp instead of 0.5 us, because the output common
  mode follows VOCM through its 250 ns filter (design notes, "VOCM from the output stack").
- Every whole-column bench takes 30 to 40% longer than with the first cut's amplifier. The
  amplifier and bias hold only about five more device instances, so the extra cost lies in
  time points and iterations; where they are spent was not measured.
- overrange runs two records of 347.5 ns at each corner; cellcm is one operating point.

Together these put the whole run at 180 core-minutes on this host. The host of 94b9795 ran
the settle bench at tt in 127 s against 81 s here for 38e302b, and the developers' host was
1.65 to 1.73 times slower than that, so the run would take roughly 440 to 470 core-minutes
there. ci_time stays on signoff/pending with these figures. The tables below are from the
whole runs named in them.

Minutes per bench and corner
----------------------------

Wall minutes of each run in the whole run of commit 94b9795 from a fresh clone with an empty
HOME, eight runs at a time, so close to CPU minutes. It is the first whole run with the
extracted array in every whole-column bench. Each run's minutes are the time from its command
file to the last file that it wrote. Pedestal and ripple have three mismatch samples at each
corner, and their entry is the sum of the three. The whole ``.ci/run`` took 22.4 minutes
(1347 s) with a user time of 164.4 core-minutes. The array's own configuration took about
one minute before it (DRC 11 s, LVS and extraction 8 s, the array bench at five corners 29 s,
the layout fault 7 s), the column's spec check 1281 s, and the planted drivers fault 20 s; the
project's own tests ran beside them.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Total
   * - pedestal
     - 9.4
     - 9.9
     - 8.6
     - 8.0
     - 7.6
     - 43.6
   * - ripple
     - 6.6
     - 5.9
     - 5.5
     - 8.3
     - 8.1
     - 34.5
   * - column
     - 5.9
     - 6.2
     - 5.6
     - 5.5
     - 5.5
     - 28.7
   * - droop
     - 5.5
     - 5.1
     - 4.9
     - 5.1
     - 5.2
     - 25.8
   * - startup
     - 3.0
     - 2.8
     - 3.0
     - 2.8
     - 2.5
     - 14.1
   * - settle
     - 2.5
     - 2.5
     - 2.5
     - 2.4
     - 2.3
     - 12.1
   * - loop
     - 0.5
     - 0.4
     - 0.4
     - 0.3
     - 0.4
     - 2.0
   * - drivers
     - 0.3
     - 0.4
     - 0.3
     - 0.3
     - 0.3
     - 1.5
   * - noise
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.9
   * - headroom
     - 0.2
     - 0.2
     - 0.1
     - 0.2
     - 0.2
     - 0.8
   * - buffer
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.2

The runs add up to 164.2 core-minutes. The host of this run is faster than that of the runs
below: the settle bench at tt alone took 106 s here with the decks and schematic array of
commit 49540e9, against 3.2 minutes for the same run inside the whole run of a4ebb7d. On this
host the extracted array costs about 20% more a run than the schematic with estimated wire
loads (settle at tt alone, 127 s against 106 s). Scaled by 1.65 to 1.73, the ratio of the two
settle runs with and without the 5% that eight runs at a time cost, the same run would add up
to about 270 to 285 core-minutes on the host of a4ebb7d, over the 200 that a 2-core machine
needs.
signoff/pending keeps the CI time open.

Whole run with the model, the logic and the flow
------------------------------------------------

The whole ``.ci/run`` of commit d5d5c5a, from a fresh clone with an empty HOME, took 21.8
minutes with a user time of 109.4 core-minutes. It added the model bench at tt, the logic
bench, the flow, and planted faults on the model's gain and on the logic to the benches
above, and every row that the earlier runs also had gave the same figure. The host ran the
same benches about twice as fast as in the run of 94b9795 above (pedestal 22.6 minutes
against 43.6, settle 5.6 against 12.1), so minutes from the two runs don't compare.

Wall minutes of each run, measured as above (model: three ngspice runs side by side; flow:
one core):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Total
   * - pedestal
     - 4.6
     - 4.6
     - 4.3
     - 4.7
     - 4.5
     - 22.6
   * - ripple
     - 4.4
     - 4.7
     - 4.4
     - 4.3
     - 4.1
     - 21.9
   * - column
     - 2.8
     - 3.0
     - 2.7
     - 2.7
     - 2.8
     - 14.0
   * - droop
     - 2.8
     - 2.7
     - 2.6
     - 2.9
     - 3.0
     - 13.9
   * - startup
     - 1.8
     - 1.7
     - 1.8
     - 1.8
     - 1.7
     - 8.8
   * - flow
     - 8.0
     - 
     - 
     - 
     - 
     - 8.0
   * - settle
     - 1.1
     - 1.1
     - 1.1
     - 1.2
     - 1.1
     - 5.6
   * - model
     - 2.7
     - 
     - 
     - 
     - 
     - 2.7
   * - drivers
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 1.1
   * - loop
     - 0.2
     - 0.2
     - 0.2
     - 0.1
     - 0.2
     - 1.0
   * - headroom
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - 0.6
   * - noise
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - 0.5
   * - logic
     - 0.2
     - 
     - 
     - 
     - 
     - 0.2
   * - buffer
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.1

The settle bench at tt alone took 81 s on this host, against 127 s on the host of 94b9795
for the same extracted array. Scaled by 127/81 and by the 1.65 to 1.73 between that host and
the developers' host of a4ebb7d, the run would add up to about 280 to 300 core-minutes there,
over the 200 that a 2-core machine needs; signoff/pending keeps the CI time open.

The runs add up to 101.1 minutes, about 106 core-minutes with the model's three runs. The
planted faults took 3.3 minutes more: the model bench under the followers' body fault 2.5, the
drivers fault 0.5, the logic fault 0.2 and the buffer bench under the body fault 0.1. The
array's own configuration took about half a minute, and the project's tests ran beside.

The earlier run of commit a4ebb7d, on the schematic array, for comparison (minutes):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Total
   * - pedestal
     - 11.5
     - 11.7
     - 10.7
     - 9.6
     - 9.1
     - 52.6
   * - ripple
     - 9.3
     - 9.8
     - 9.3
     - 10.3
     - 9.6
     - 48.2
   * - column
     - 7.3
     - 7.8
     - 7.5
     - 7.6
     - 7.6
     - 37.8
   * - droop
     - 7.1
     - 6.6
     - 6.5
     - 6.3
     - 6.4
     - 32.8
   * - startup
     - 3.8
     - 3.8
     - 3.9
     - 3.6
     - 3.4
     - 18.5
   * - settle
     - 3.2
     - 3.2
     - 3.1
     - 3.3
     - 3.1
     - 15.8
   * - loop
     - 0.6
     - 0.4
     - 0.5
     - 0.4
     - 0.6
     - 2.5
   * - drivers
     - 0.4
     - 0.5
     - 0.4
     - 0.4
     - 0.4
     - 2.2
   * - headroom
     - 0.2
     - 0.3
     - 0.2
     - 0.3
     - 0.3
     - 1.2
   * - noise
     - 0.2
     - 0.3
     - 0.2
     - 0.2
     - 0.2
     - 1.1
   * - buffer
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.2

The runs add up to 213 core-minutes, so eight cores need at least 26.6 minutes; the spec
check's last runs, startup at sf_cold and fs_hot, began about 3.5 minutes before its end,
and the other cores stood idle through its last minute. The whole runs so far:

.. list-table::
   :header-rows: 1

   * - Commit
     - Whole .ci/run
     - What changed
   * - 3f8a5fc
     - 58.7 min
     - xtrtol=7, ripple in one transient, pedestal chgtol, 16 refresh clocks from the rail
   * - cd58463
     - 38.6 min
     - settled start, 4 refresh clocks, 2 ns step limit, 0.8 us start-up record
   * - b2d39ae
     - 33.3 min
     - pedestal at xtrtol 14 (taken out again, see below), 0.5 us start-up record
   * - 44cd815
     - 36.3 min
     - pedestal back on the configuration's xtrtol
   * - 6474a49
     - 37.4 min
     - documents only; the same figures as 44cd815
   * - e954b85
     - 28.4 min
     - KLU, gmin-stepping operating point, reltol 5e-3 in pedestal and column, start-up
       clock without breakpoints, own tests beside the sign-off, ripple in three phases
   * - a4ebb7d
     - 27.9 min
     - ripple back on four phases with each pass's edges from its start, shaper levels
       without breakpoints in the ripple bench
   * - 236261f
     - 31.0 min
     - the same benches, with their solver options moved into one include; the host ran
       slower (below)
   * - 94b9795
     - 22.4 min
     - the extracted array in every whole-column bench, and the array's own configuration;
       on a faster host (above), 164.4 core-minutes

The whole run of 236261f simulated the same decks as that of a4ebb7d and gave the same
figures, but took 1858 s instead of 1675: its runs added up to 234 core-minutes, the droop
runs took 21% longer and the startup runs 24% longer, and the planted fault's runs 36 s
instead of 26. A 455 ns pedestal record took 117 s alone after it, against 107 s beside three
other runs that morning. The machine's speed varies by that much, so the 30-minute aim needs
about 25 fewer core-minutes to hold on a slow host; signoff/pending keeps it open. Untried or
not yet compared: ``chgtol=1e-12`` in the pedestal bench (12% fewer iterations on a 455 ns
record at tt), 100 ns instead of 200 ns transfers in the settle bench (the output moves by
0.004% of full scale between them at ff_hot), and a longer step limit through the start-up
ramp, where the 1 ns limit sets the time points.

Changes that cut the run, compared at tt and ss_cold
----------------------------------------------------

Each change below was run at tt and ss_cold on the same sources with and without it, and
kept only if no binding figure moved by more than 2% of its limit. Pedestal and ripple ran
their first two mismatch samples. "Before" is the benches of commit e312cc2, "after" those
of commit cd58463 (with the column's 12 unread samples and the settle bench's step limit
kept, as below).

Settled start, four refresh clocks and a 2 ns step limit. Each whole-column bench but
startup now starts with the output common mode held at VOCM in the operating point
(benches/start.inc) and the played benches refresh the CMFB for 4 clocks before their first
write instead of 16 from the rail, which cuts 300 ns from each run. Pedestal, ripple, droop
and column also limit the time step to 2 ns instead of 1 ns (0.5 ns in the column bench):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner, sample
     - Before
     - After
     - Move, share of the limit
   * - pedestal.rms_mv
     - tt, 1 and 2
     - 0.14192, 0.13710
     - 0.14200, 0.13705
     - 0.02%, 0.01% of 0.5 mV
   * - pedestal.rms_mv
     - ss_cold, 1 and 2
     - 0.09531, 0.09646
     - 0.09546, 0.09643
     - 0.03%, 0.01% of 0.5 mV
   * - ripple.error_mv
     - tt, 1 and 2
     - 0.84483, 0.83128
     - 0.84819, 0.83073
     - 0.34%, 0.06% of 1 mV
   * - ripple.error_mv
     - ss_cold, 1 and 2
     - rejected (read common mode +5.7 mV)
     - rejected (+5.7 mV)
     - every read's output and common mode within 0.1 mV
   * - droop.droop_mv
     - tt, ss_cold
     - 0.21841, 0.63524
     - 0.22096, 0.64121
     - 0.26%, 0.60% of 1 mV
   * - settle.error_pct
     - tt, ss_cold
     - 0.023839, 0.30390
     - 0.024037, 0.30392
     - 0.10%, 0.01% of 0.2%
   * - column.inl_mv
     - tt, ss_cold
     - 0.23754, 1.1549
     - 0.21588, 1.1750
     - 0.72%, 0.67% of 3 mV
   * - column.power_mw
     - tt
     - 1.3727
     - 1.3715
     - 0.07% of 1.8 mW
   * - column.wrong_reads
     - tt, ss_cold
     - 0, 0
     - 0, 0
     - none

The settle bench keeps its 0.2 ns step limit, and the column bench its 12 unread samples;
see the rejected changes below.

Start-up record. The startup bench now ends 0.5 us after the ramp instead of 1.5 us. Every
level is within 1% of its final value 0.21 us after the ramp at ss_cold and sf_cold (the
worst corners), and the measurement fails a record whose last four read cycles still move.
startup.ready_us read 0.2051 us at ss_cold with the 1.5 us record, and 0.2051 us at ss_cold
and 0.0551 us at tt when the measurement was run on the first 0.5 us after the ramp of
0.8 us records.

Rejected changes:

.. list-table::
   :header-rows: 1

   * - Change
     - Figure, corner, sample
     - Without, with
     - Move, share of the limit
   * - settle step limit 1 ns instead of 0.2 ns
     - settle.error_pct, ss_cold
     - 0.30392, 0.29223
     - 5.8% of 0.2%
   * - column with 4 unread samples instead of 12
     - column.inl_mv, ss_cold
     - 1.1750, 1.0439
     - 4.4% of 3 mV
   * - chgtol=1e-13 for the whole configuration
     - settle.error_pct, ss_cold
     - 0.29223, 0.32603
     - 17% of 0.2%
   * - chgtol=1e-13 in the ripple bench
     - ripple.error_mv, tt, 2
     - 0.83073, 0.86616
     - 3.5% of 1 mV
   * - xtrtol=14 in the ripple bench
     - ripple.error_mv, tt, 1
     - 0.84819, 0.81406
     - 3.4% of 1 mV
   * - xtrtol=14 in the droop bench
     - droop.droop_mv, tt
     - 0.22096, 0.03921
     - 18% of 1 mV
   * - xtrtol=14 in the startup bench
     - startup.ready_us, ss_cold
     - 0.2051, 0.3051
     - 5% of 2 us

With 4 unread samples each level lands in another cell, and the INL that the pattern finds
moves with it, so the 12 stay. xtrtol=14 in the column bench moved its INL by 0.18% of the
limit at tt but cut its run by only 7%, so it was not kept.

Charge tolerance of the pedestal bench. The pedestal bench sets ``chgtol=1e-13``, which cuts
its time points by about a third. Every read there is the same zero-input operation.
Against the configuration's own control, on the sources of this section, and with
``xtrtol=14`` added in its control block:

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - pedestal.rms_mv, configuration's control
     - chgtol 1e-13 (kept)
     - chgtol 1e-13 and xtrtol 14
   * - tt, 1
     - 0.13878
     - 0.14200 (0.64% of 0.5 mV)
     - 0.13576
   * - tt, 2
     - 0.13701
     - 0.13705 (0.01%)
     - 0.13732
   * - ss_cold, 1
     - 0.09403
     - 0.09546 (0.29%)
     - 0.09375
   * - ss_cold, 2
     - 0.09362
     - 0.09643 (0.56%)
     - 0.09283

``xtrtol=14`` cut the pedestal runs from 106 core-minutes (whole run of cd58463) to 78
(whole run of b2d39ae) and moved the figure by at most 1.25% of the limit at tt and ss_cold,
but in that whole run it moved ff_hot sample 2 from 0.1986 to 0.2108 mV, 2.4% of the limit,
and past the stretch row's 0.2 mV. It was taken out again.

Solver, tolerances and the ripple pattern
-----------------------------------------

Commits e954b85 and a4ebb7d change the benches' numerical set-up and the ripple pattern.
"Before" is the whole run of commit 6474a49; "after" is ``signoff sim`` of each bench as it
now stands at tt and ss_cold (fs_hot too for ripple), pedestal and ripple on their first two
mismatch samples, with other runs sharing the machine.

- KLU. The pedestal run at ss_cold, sample 2, took 11.0 minutes in that whole run where its
  neighbours took 6. ngspice's rusage over its first 455 ns showed the same 5606 iterations
  as sample 1, but the sparse solver had chosen a pivot order with 29476 fill-ins instead of
  4242, and factoring took 59 s against 4.8 s. The settle run at tt had 10786 fill-ins and
  30 s of factoring. ``.options klu`` orders the matrix without regard to the values: 5478
  fill-ins in both pedestal samples, 4547 in settle, 3 to 6 s of factoring, the same
  iterations and time points, and every figure within the last printed digit where nothing
  else changed (droop, settle, ripple before its pattern change).
- Operating point. The plain Newton start failed in every whole-column run of the whole run
  of 6474a49 (with ``itl1=1000`` as well), and ngspice then fell back on dynamic gmin
  stepping. ``noopiter`` goes straight to gmin stepping: 871 iterations and 9 s instead of
  1020 and 21 s at ss_cold, sample 2, with the outputs and VOCM equal to 40 pV. The startup
  bench starts from a supply at 0 V and keeps the plain start.
- Relative tolerance. Pedestal and column run with ``reltol=5e-3`` instead of 1e-3. Every
  pedestal read is the same zero-input operation and every column read is held to 15 mV.
  Neither figure moved by more than 1.3% of its limit at tt and ss_cold. In the whole run
  the column's INL at ff_hot moved further, from 0.452 to 0.344 mV (3.6% of the limit); a
  column run at ff_hot with ``reltol=5e-4`` read 0.484 mV, so the INL there is not settled
  in the tolerance, while at its worst corner, ss_cold, it read 1.1751 mV before and 1.1747
  after. The pedestal
  at ff_hot, sample 2, moved from 0.1986 to 0.2017 mV (0.6% of the limit), past the
  stretch row's 0.2 mV.
- Start-up clock. The startup bench's clock and flop inputs come from B sources, whose pwl
  function sets no time breakpoints. Through the first half of the ramp each clock edge
  otherwise cut the time step while the column had not yet woken (176 time points per
  100 ns against 415 once it runs). All five corners ran, and the figure moved by 0.01% of
  the limit.
- Ripple pattern. The pattern began each pass's edges at their phase in the period in which
  the pass began, so the strobe pass's first edge fell 2.5 ns before the last strobe of the
  transfer pass and the bp pass's first edge 15 ns before the last strobe of the strobe
  pass. Each pass's edges now start with the pass. The row's figure at tt, ff_hot and
  fs_hot comes from the sampling pass, which did not change; the transfer pass's own figure
  fell from 0.05 to 0.31 mV to 0.01 to 0.21 mV at tt and fs_hot. At ss_cold and sf_cold the
  rejected reads moved from the transfer pass to the strobe pass at sf_cold; at ss_cold two
  samples are still rejected in the transfer pass and one in the strobe pass
  (doc/design_notes.rst).
  The shaper's levels set no breakpoints in this bench; their edges fall 5 ns after a
  sampling edge, and the sampling pass moved by 0.2% of the limit or less without them.
- Own tests. ``make test`` runs the project's tests beside ``signoff run`` (40 s of one
  core) instead of before it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner, sample
     - Before
     - After
     - Move, share of the limit
   * - pedestal.rms_mv
     - tt, 1 and 2
     - 0.14200, 0.13705
     - 0.13568, 0.13465
     - 1.26%, 0.48% of 0.5 mV
   * - pedestal.rms_mv
     - ss_cold, 1 and 2
     - 0.09546, 0.09643
     - 0.09554, 0.09485
     - 0.02%, 0.32% of 0.5 mV
   * - ripple.error_mv
     - tt, 1 and 2
     - 0.84819, 0.83073
     - 0.84930, 0.83060
     - 0.11%, 0.01% of 1 mV
   * - ripple.error_mv
     - fs_hot, 1 and 2
     - 0.98110, 1.01191
     - 0.98214, 1.01362
     - 0.10%, 0.17% of 1 mV
   * - ripple.error_mv
     - ss_cold, 1 and 2
     - rejected (read common mode +5.7, +7.3 mV)
     - rejected (+5.7, +5.1 mV)
     - none
   * - droop.droop_mv
     - tt, ss_cold
     - 0.22096, 0.64121
     - 0.22096, 0.64121
     - none
   * - settle.error_pct
     - tt, ss_cold
     - 0.024037, 0.30392
     - 0.024037, 0.30392
     - none
   * - column.inl_mv
     - tt, ss_cold
     - 0.21588, 1.1751
     - 0.21977, 1.1747
     - 0.13%, 0.01% of 3 mV
   * - column.power_mw
     - tt
     - 1.3715
     - 1.3733
     - 0.10% of 1.8 mW
   * - column.wrong_reads
     - tt, ss_cold
     - 0, 0
     - 0, 0
     - none
   * - startup.ready_us
     - tt, ss_cold
     - 0.05510, 0.20510
     - 0.05487, 0.20494
     - 0.01%, 0.01% of 2 us

In every pedestal variant tried (B sources, reltol 2e-3, 3e-3, 5e-3 and 1e-2) tt sample 1
read 0.1356 to 0.1361 mV, against 0.1420 with the configuration's control, while the other
samples moved by 0.5% of the limit or less.

Tried and not kept:

.. list-table::
   :header-rows: 1

   * - Change
     - Figure, corner, sample
     - Without, with
     - Move, share of the limit
   * - B sources for every source of every pattern
     - ripple.error_mv, tt, 1
     - 0.84819, 1.79953
     - 95% of 1 mV
   * - same
     - column.inl_mv, ss_cold
     - 1.1751, 2.0623
     - 30% of 3 mV
   * - same
     - settle.error_pct, tt and ss_cold
     - 0.024037, 0.043475; 0.30392, 0.28482
     - 9.7%, 9.6% of 0.2%
   * - same
     - droop.droop_mv, ss_cold
     - 0.64121, 0.55390
     - 8.7% of 1 mV
   * - same
     - pedestal.rms_mv, tt, 2
     - 0.13705, no figure
     - run stopped: time step too small
   * - reltol 2e-3 in the ripple bench
     - ripple.error_mv, tt, 1
     - 0.84819, 0.81463
     - 3.4% of 1 mV
   * - reltol 1.5e-3 in the ripple bench
     - ripple.error_mv, tt, 2
     - 0.83073, 0.87507
     - 4.4% of 1 mV
   * - reltol 2e-3 in the droop bench
     - droop.droop_mv, tt
     - 0.22096, 0.03808
     - 18% of 1 mV
   * - reltol 2e-3 in the settle bench
     - settle.error_pct, ss_cold
     - 0.30392, 0.29648
     - 3.7% of 0.2%
   * - reltol 2e-3 in the startup bench
     - startup.ready_us, ss_cold
     - 0.2051, 0.2551
     - 2.5% of 2 us
   * - xtrtol=14 with reltol 3e-3 in the column bench
     - column.inl_mv, ss_cold
     - 1.1751, 1.2387
     - 2.1% of 3 mV
   * - B sources for the shaper's levels in the column bench
     - column.inl_mv, tt and ss_cold
     - 0.2198, 0.3177; 1.1747, 1.9183
     - 3.3%, 25% of 3 mV
   * - ripple without its strobe phase (15% shorter)
     - ripple reads at ss_cold and sf_cold
     - the strobe pass's reads 5.3 to 8.7 mV below VOCM
     - a rejection that the shorter run would hide
   * - reltol 1e-2 in the pedestal bench
     - pedestal.rms_mv, tt, 1 and 2
     - 0.14200, 0.13705; 0.13557, 0.13699
     - 1.29%, 0.01%, and no faster than 5e-3

With breakpoints, ngspice restarts each clock and shaper edge on a short first-order step;
without them the step crosses those edges on trapezoidal integration under the truncation
error alone, and the written and held values, which the INL and the ripple error compare,
moved by up to 30% (INL) and 95% (ripple) of their limits. The droop bench with
``reltol=5e-4`` read 0.21598 mV at tt, 0.5% of the limit from the default's 0.22096, so the
droop figure is settled at the default and the 2e-3 figure is not.

On a 455 ns pedestal record at tt with B sources (6252 iterations) these left the
iterations within 3%: ``abstol`` 1e-11 and 1e-10, ``vntol=1e-5``, ``itl4`` 20 and 40 (the
rejected time points come from the truncation error, not from Newton failures) and
``bypass=1`` (OSDI devices do not bypass); Gear integration raised them to 11799. With the
configuration's sources (7317 iterations) ``xmu=0.45`` gave 7126 and ``xmu=0.3`` 8233. At
ss_cold with KLU and reltol 2e-3, a 5 ns step limit gave 5623 iterations against 5625.

Time-step control
-----------------

ngspice lowers trtol from 7 to 1 wherever XSPICE devices are present, and every whole-column
bench now has them (the logic through d_cosim in the column bench, the flops that play the
logic in the others). ``xtrtol=7`` in the configuration's options restores the usual control.
We compared it with the lowered control on the same sources (commit 0c213cd), with the
measurement's common-mode rejection lifted because those sources' read common mode was still
off VOCM:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - trtol 1
     - xtrtol=7
     - Move, share of the limit
   * - column.inl_mv
     - tt
     - 0.100
     - 0.155
     - 1.8% of 3 mV
   * - column.inl_mv
     - ss_cold
     - 0.744
     - 0.738
     - 0.2% of 3 mV
   * - column.power_mw
     - tt
     - 1.2340
     - 1.2366
     - 0.1% of 1.8 mW
   * - column.wrong_reads
     - tt, ss_cold
     - 0, 0
     - 0, 0
     - none
   * - settle.error_pct
     - tt
     - 0.0196
     - 0.0200
     - 0.2% of 0.2%
   * - settle.error_pct
     - ss_cold
     - 0.2730
     - 0.2693
     - 1.8% of 0.2%

The column bench ran in 24.6 minutes of CPU with trtol 1 at tt and 12.9 with xtrtol=7, with
other runs sharing the machine.

Patterns
--------

- The ripple bench runs one transient of five passes (clean, then one for each ripple
  phase) instead of five transients, and each pass is four clocks. It writes and reads the
  two full-scale cells only. With four cells at +300, -100, +100 and -300 mV, the two
  +/-100 mV cells erred by at most 0.38 mV where the full-scale cells of the same pass erred
  by up to 1.39 mV, in every pass of two samples at tt and at ss_cold.
- Running eight at a time costs little: eight copies of the settle bench took 117 to 124 s
  each, against 114 s alone, so ``signoff run`` keeps its default of one run a core.
- Device evaluation is 87% of a pedestal run: ngspice's rusage at tt gave 120 s of load in a
  137 s transient of 620 ns and 9874 iterations, about 12 ms an iteration. In one period of
  that record, 35 of its 87 time points lie within 1 ns after a breakpoint of the clock or
  the flops, most of the others follow the drivers' and the amplifier's edges, and about ten
  are set by the step limit.
