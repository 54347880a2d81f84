Model records
=============

The real-number model of the column takes its parameters from the model bench's own block
runs, which simulate the whole column with the extracted array at one corner. CI runs the
bench at tt, where the model's row holds it within 1 mV of the transistors. `make
model-records` runs it at every corner, then the model's transfer over 601 levels with each
corner's parameters, and the logic bench over 10^5 triggers. The records below are from one
`make model-records` on commit c6cc53b, with the regulated amplifier; failures are kept. At ss_cold the comparison deck stopped with "timestep too
small" 911 ns into its record, and the bench gave no figures there. Its calibration and
pedestal decks had finished, and their gain, cubic term, residual and write-path delay below
come from benches/model.py's calibration step run on those two records alone. The stop is
recorded, not mended; CI runs the bench at tt.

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
     - 1.0039
     - 0.9978
     - 1.0043
     - 0.9991
     - 1.0006
   * - Cubic term at full scale (mV)
     - 0.221
     - 0.062
     - 0.230
     - 0.106
     - 0.084
   * - Largest residual of the fit (mV)
     - 0.211
     - 0.184
     - 0.237
     - 0.211
     - 0.224
   * - Write-path delay (ns)
     - 2.402
     - 2.450
     - 2.565
     - 2.145
     - 2.714
   * - Delay spread, positive to negative pulse (ns)
     - 0.036
     - 0.033
     - 0.044
     - 0.038
     - 0.062
   * - Drift of a +300 mV sample (mV/us)
     - 0.059
     - stopped
     - 0.27
     - 0.31
     - 0.12
   * - Pedestal mean (mV)
     - 0.153
     - stopped
     - 0.136
     - 0.150
     - 0.150
   * - Pedestal spread, no mismatch (uV rms)
     - 0.29
     - stopped
     - 0.66
     - 0.54
     - 0.59
   * - Worst read against the transistors (mV)
     - 0.40
     - stopped
     - 0.42
     - 0.76
     - 1.10

The model's row, model_agreement, holds at tt alone (limit 1 mV). At fs_hot the model reads
1.10 mV from the transistors on one sample (1.79 mV with the first cut's amplifier), the read
whose cell holds the input a few nanoseconds into a pulse: a pure delay does not follow the
write path's response to the kink at a pulse's start, and its error there grows with the
delay. This is not mended.

The pedestal here is the column's own, with no mismatch, so its spread is a few tenths of a
microvolt; the mismatch spread is the pedestal row's, 0.09 to 0.22 mV rms over the corners and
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
     - 1.004335
     - 0.158
     - 0.088
   * - ss_cold
     - no parameters
     -
     -
   * - ff_hot
     - 1.004701
     - 0.130
     - 0.092
   * - sf_cold
     - 0.999337
     - 0.144
     - 0.043
   * - fs_hot
     - 1.000760
     - 0.151
     - 0.034

On transistors the column bench reads an INL of 1.25 mV at tt and up to 1.51 mV at ss_cold
(single-bench runs of c6cc53b), and its reads scatter about the line by up to that much from one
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
