CI budget
=========

Every figure below is the wall time of one ngspice run in one whole ``signoff run
signoff/kursa.toml`` of the first cut, on this project's 8-core machine with eight runs at a
time, so it is close to the run's CPU time. Pedestal and ripple have three mismatch samples
at each corner, and their entry is the sum of the three.

Core-minutes per bench and corner
---------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Plan, per run
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Total
   * - column
     - 6
     - 21.3
     - 21.1
     - 31.2
     - 21.3
     - 19.9
     - 114.8
   * - pedestal (3 samples)
     - 5
     - 26.1
     - 26.8
     - 24.9
     - 23.7
     - 22.3
     - 123.7
   * - ripple (3 samples)
     - 2
     - 22.2
     - 22.3
     - 22.3
     - 22.7
     - 20.4
     - 109.9
   * - startup
     - 2
     - 6.8
     - 7.0
     - 7.9
     - 7.4
     - 6.9
     - 36.0
   * - droop
     - 1
     - 5.7
     - 5.7
     - 5.6
     - 4.7
     - 5.2
     - 26.8
   * - settle
     - 1
     - 1.8
     - 1.8
     - 1.7
     - 1.7
     - 1.7
     - 8.8
   * - drivers
     - 
     - 0.7
     - 0.7
     - 0.7
     - 0.8
     - 0.7
     - 3.6
   * - loop
     - 1
     - 0.3
     - 0.0
     - 0.1
     - 0.1
     - 0.1
     - 0.6
   * - noise
     - 1
     - 0.1
     - 0.0
     - 0.1
     - 0.1
     - 0.0
     - 0.3

The whole run took 62 minutes of wall time, about 425 core-minutes. The own
tests (pytest of the measurement code and the logic's Icarus benches) add about one minute.

Over budget
-----------

CI misses its aim of 30 minutes on 8 cores by about a factor of two, and every long bench
misses its budget per run by 3 to 10 times. The cause is the cost of the device model: a PSP
evaluation through OSDI takes about 12 us here, the column holds about 900 transistors, and
40 MHz operation with 0.2 ns edges needs about 4,400 Newton iterations per 100 ns, about
55 s of CPU. Longer maximum steps (0.5 to 1 ns), six delay stages instead of twelve and
shorter patterns already took the column from over 30 minutes to 21. The planted faults
are not built yet and will add to the total.

On a machine of 2 cores the same run would take more than three hours, over CI's limit of
two hours. This stays open until the benches are cut further, for example by running the
array's idle cells and lines through fewer evaluations, or until the locked corners and
samples are revisited.
