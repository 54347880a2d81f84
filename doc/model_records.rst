Model records
=============

The real-number model of the column takes its parameters from the model bench's own block
runs, which simulate the whole column with the extracted array at one corner. CI runs the
bench at tt, where the model's row holds it within 1 mV of the transistors. `make
model-records` runs it at every corner, then the model's transfer over 601 levels with each
corner's parameters, and the logic bench over 10^5 triggers. The records below are from one
`make model-records` on commit 823690a; failures are kept. The write selects were registered
after it (3311a01), a change that keeps every output on its cycle, and the whole run of
d5d5c5a gave the same model figures at tt.

Model bench at each corner
--------------------------

The calibration reads 13 levels from -300 to +300 mV, each held one clock, and fits
``vout = gain * v + cubic * v^3`` after each cell's pedestal from the pedestal read. The
write-path delay comes from reads on the rising edges of a positive and a negative shaper
pulse; the spread is the difference of the two. The comparison reads 16 samples of shaped
pulses at latencies 3 to 12, in 1-cell and 3-cell mode, on the transistor column and in the
model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Gain
     - 1.0038
     - 0.9983
     - 1.0050
     - 1.0019
     - 1.0017
   * - Cubic term at full scale (mV)
     - 0.220
     - 0.085
     - 0.232
     - 0.204
     - 0.064
   * - Largest residual of the fit (mV)
     - 0.219
     - 0.158
     - 0.263
     - 0.264
     - 0.218
   * - Write-path delay (ns)
     - 2.574
     - 2.777
     - 2.657
     - 2.394
     - 2.930
   * - Delay spread, positive to negative pulse (ns)
     - 0.068
     - 0.079
     - 0.063
     - 0.074
     - 0.084
   * - Drift of a +300 mV sample (mV/us)
     - 0.34
     - 0.006
     - 0.49
     - 0.056
     - 0.42
   * - Pedestal mean (mV)
     - 0.128
     - 0.129
     - 0.128
     - 0.127
     - 0.129
   * - Pedestal spread, no mismatch (uV rms)
     - 0.12
     - 0.09
     - 0.24
     - 0.11
     - 0.15
   * - Worst read against the transistors (mV)
     - 0.48
     - 0.83
     - 0.54
     - 0.71
     - 1.79

The model's row, model_agreement, holds at tt alone (limit 1 mV). At fs_hot the model reads
1.79 mV from the transistors on one sample, whose CLK rise comes 5.7 ns after the start of a
pulse, so that with the delay of 2.93 ns the cell holds the input 2.8 ns into the pulse; every
other read at fs_hot lies within 0.65 mV. A pure delay does not follow the write path's response to
the kink at a pulse's start, and its error there grows with the delay. This is not mended.

The pedestal here is the column's own, with no mismatch, so its spread is a few tenths of a
microvolt; the mismatch spread is the pedestal row's, 0.086 to 0.204 mV rms over the corners and
samples.

Transfer over 601 levels
------------------------

The model writes every level from -300 to +300 mV in 1 mV steps, each into the next cell, and
reads it one clock later; the INL is the largest distance from the best-fit line.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Offset (mV)
     - INL (mV)
   * - tt
     - 1.004192
     - 0.151
     - 0.088
   * - ss_cold
     - 0.998390
     - 0.139
     - 0.034
   * - ff_hot
     - 1.005389
     - 0.156
     - 0.093
   * - sf_cold
     - 1.002267
     - 0.134
     - 0.081
   * - fs_hot
     - 1.001808
     - 0.155
     - 0.026

On transistors the column bench reads an INL of 1.41 mV at tt and up to 2.48 mV at ss_cold
(whole run of d5d5c5a), and its reads scatter about the line by up to that much from one
level to the next (column_transfer.png). The column bench writes levels up to 600 mV apart
while it reads; the model's calibration writes each level from the one before, 50 mV away,
and has no read crosstalk from the write bus. The model's transfer is therefore smoother than
the column's in use, and its INL is not a substitute for the INL row, which stays on
transistors.

Logic over 10^5 triggers
------------------------

`bash benches/logic.sh --long` runs the logic bench of CI with a random stream of 10^5
triggers (seed 1), around kursa_pointer and the model with default parameters: 240,480
clocks, 42,347 triggers accepted and 57,653 refused, 72,351 reads, at most 13 cells held.
Triggers were accepted at all 62 latency and mode pairs that can be accepted and refused at
all 64. Every read returned the sample written at its clock from its own cell: 2,631,964
checks with no failure, and the reset test gave no unknown output after 256 releases.
