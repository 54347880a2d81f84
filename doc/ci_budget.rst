CI budget
=========

CI runs ``make test``: the project's own tests, then one whole ``signoff run
signoff/kursa.toml`` on the 8-core machine, eight ngspice runs at a time, one thread each.
Every figure is the wall time of one run in that whole run. Pedestal and ripple have three
mismatch samples at each corner, and their entry is the sum of the three.

A bench's cost is its transistor count times its Newton iterations. One PSP evaluation
through OSDI costs about 12 us here and the column holds about 900 transistors, so every
iteration costs about 11 ms whether the devices move or not. A clock period with its edges
takes about 110 time points and four iterations a point, so a microsecond of 40 MHz
operation costs four to six minutes of one core. The figures below come from the run named
in the README's results.

Minutes per bench and corner
----------------------------

Wall minutes of each run, which with eight runs at a time is close to its CPU time, in the
whole run from a fresh clone of commit 5b9f0e6. The whole ``.ci/run`` took 52.5 minutes
(3149 s), of which the spec check took 3087 s; only the two longest benches are listed.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Total
   * - pedestal (3 samples)
     - 24.6
     - 25.5
     - 21.5
     - 41.6
     - 21.7
     - 134.8
   * - ripple (3 samples)
     - 19.0
     - 24.8
     - 15.6
     - 16.7
     - 15.1
     - 91.2

These two benches alone took 226 core-minutes, against the 190 that the plan allowed for the
whole run, and the run misses the 30-minute aim; that item is on signoff/pending.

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

The pedestal bench alone also sets ``chgtol=1e-13``, which cuts its time points by about a
third. Its 32 reads are the same zero-input operation, so the spread is insensitive to the
charge tolerance. It was compared with the configuration's own control only together with
``xtrtol=14``, set for the whole configuration in a trial on commit 15587b6 (with the
common-mode rejection lifted), which halved the time points (7390 to 3942 at tt):

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - pedestal.rms_mv, xtrtol=7
     - xtrtol=14, chgtol=1e-13
     - Move, share of 0.5 mV
   * - tt, 1
     - 0.1392
     - 0.1336
     - 1.1%
   * - tt, 2
     - 0.1390
     - 0.1375
     - 0.3%
   * - ss_cold, 1
     - 0.0948
     - 0.0932
     - 0.3%
   * - ss_cold, 2
     - 0.0939
     - 0.0902
     - 0.7%

The same pair moved the ripple bench's figure from 0.87 to 9.6 mV in one ss_cold sample, so
neither is set for the configuration. The deck's own ``xtrtol=14`` never took effect over the
configuration's value, so the bench keeps the charge tolerance alone. A comparison of the
charge tolerance alone on the final sources was started and stopped unfinished, so it is
not recorded; until it is, the pedestal's figures carry that untested setting.

Patterns
--------

- The ripple bench runs one transient of five passes (clean, then one for each ripple
  phase) instead of five transients, and each pass is four clocks. It writes and reads the
  two full-scale cells only. With four cells at +300, -100, +100 and -300 mV, the two
  +/-100 mV cells erred by at most 0.38 mV where the full-scale cells of the same pass erred
  by up to 1.39 mV, in every pass of two samples at tt and at ss_cold.
- The startup bench was cut to 0.6 us after the ramp, and at ss_cold the whole run found the
  output common mode still moving at its end: it sat near 0.15 V for 0.3 us after the ramp
  and then overshot to 0.82 V. The record is now 1.5 us after the ramp.
- Each bench that plays the logic refreshes the CMFB for 16 clocks (400 ns) before its first
  write, which costs about a fifth of a pedestal run. A DC search of the start level was
  tried instead and dropped (doc/design_notes.rst).
- Running eight at a time costs little: eight copies of the settle bench took 117 to 124 s
  each, against 114 s alone, so ``signoff run`` keeps its default of one run a core.
