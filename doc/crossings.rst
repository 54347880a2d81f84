Crossings
=========

The locked corners pull process, supply, temperature and passives together. The
specification's ranges also allow crossings of them, and we run each block's shortest bench
once at five such crossings, outside CI. ``make crossings`` runs them two at a time through
crossings/kursa_crossings.toml, which takes every bench, row and locked corner from
signoff/kursa.toml and adds the crossings below. It stays out of signoff/ because CI runs
every configuration there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - x_ss_cold_tm
     - ss
     - 1.08 V
     - -20 C
     - typical
   * - x_ff_hot_lv
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - x_ff_hot_lv_bcs
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - x_ss_cold_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - x_ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

.. list-table:: Benches per block
   :header-rows: 1

   * - Block
     - Bench
   * - kursa_drivers
     - drivers
   * - kursa_buffer
     - buffer
   * - kursa_bias
     - bias
   * - kursa_amp, kursa_cmfb
     - loop, headroom
   * - kursa_array, whole read path
     - settle, noise

Results
-------

One run of the crossings' benches on the sources of commit 26a34ac (the command of ``make
crossings`` with eight runs at a time), the array as extracted in the settle and noise
benches and the other blocks as schematics with estimated wire loads. It ended with status
1 for two rows. buffer_source_vdsat, a row that holds at the slow cold corner alone, read
0.132 V at the three fast crossings, and noise read 423.3 uV at x_ff_hot_lv_bcs. Every other
row was met, cascode_headroom among them (30.5 mV at x_ff_hot_lv, the crossing at which the
amplifier's output stack is designed). The figures are those that the benches printed; at
the four crossings of the earlier run on commit c6cc53b every figure came out the same.

.. list-table::
   :header-rows: 1

   * - Row or figure
     - Limit
     - x_ss_cold_tm
     - x_ff_hot_lv
     - x_ff_hot_lv_bcs
     - x_ss_cold_bcs
     - x_ff_hot_wcs
     - Status
   * - settle.error_pct
     - 0.2 %
     - 0.07859
     - 0.02047
     - 0.0135
     - 0.05101
     - 0.01389
     - met
   * - settle.strobe_error_pct
     - no row
     - 0.04856
     - 0.006231
     - 0.02265
     - 0.02329
     - 0.00348
     -
   * - settle.transfer_cm_step_mv
     - no row
     - -1.106
     - -0.8929
     - -2.924
     - -21.08
     - 2.881
     -
   * - settle.cascode_margin_mv
     - no row
     - -26.23
     - -0.8296
     - -1.924
     - -30.48
     - -1.837
     -
   * - noise.input_uv
     - 400 uV
     - 345.4
     - 396.8
     - 423.3
     - 365.4
     - 371.3
     - missed at x_ff_hot_lv_bcs, open on signoff/pending
   * - noise.sampling_uv
     - no row
     - 154.4
     - 183.5
     - 193.1
     - 162.9
     - 175
     -
   * - noise.reset_uv
     - no row
     - 217.6
     - 239.3
     - 255.5
     - 231.9
     - 217.1
     -
   * - noise.transfer_uv
     - no row
     - 219.4
     - 258
     - 276.8
     - 230.7
     - 245.1
     -
   * - headroom.margin_mv
     - 30 mV min
     - 37.37
     - 30.51
     - 30.58
     - 37.39
     - 36.98
     - met
   * - loop.dm_phase_margin_deg
     - 60 deg
     - 88.66
     - 88.38
     - 87.3
     - 87.33
     - 88.19
     - met
   * - loop.cm_phase_margin_deg
     - 45 deg
     - 54.19
     - 58.47
     - 58.08
     - 52.99
     - 62.59
     - met
   * - drivers.bp_to_wr_ns
     - 0.7 ns
     - 1.677
     - 1.138
     - 1.05
     - 1.545
     - 0.9334
     - met
   * - drivers.bp_to_next_ns
     - 0.5 ns
     - 5.751
     - 4.531
     - 4.155
     - 5.263
     - 3.72
     - met
   * - drivers.wr_to_next_ns
     - 0.5 ns
     - 4.074
     - 3.393
     - 3.105
     - 3.717
     - 2.787
     - met
   * - drivers.smp_to_rd_ns
     - 0.5 ns
     - 1.498
     - 1.245
     - 1.145
     - 1.38
     - 1.06
     - met
   * - drivers.smp_to_rst_ns
     - 0.5 ns
     - 1.712
     - 1.377
     - 1.27
     - 1.593
     - 1.149
     - met
   * - drivers.rst_to_rd_ns
     - 0.5 ns
     - 1.898
     - 1.434
     - 1.259
     - 1.686
     - 1.478
     - met
   * - drivers.edge_max_ns
     - 0.3 ns max
     - 0.2402
     - 0.2273
     - 0.2237
     - 0.2325
     - 0.1837
     - met
   * - drivers.rd_to_smp_ns
     - 20 ns
     - 21.41
     - 22.26
     - 22.44
     - 21.72
     - 22.39
     - met
   * - buffer.write_error_mv
     - 0.1 mV max
     - 0.0237
     - 0.0245
     - 0.0197
     - 0.0194
     - 0.0189
     - met
   * - buffer.source_vdsat_v
     - 0.1 V max at ss_cold
     - 0.09547
     - 0.1323
     - 0.1323
     - 0.09545
     - 0.1323
     - met at the slow crossings; the row holds at the slow cold corner only
   * - buffer.source_margin_v
     - 0.03 V
     - 0.07993
     - 0.1763
     - 0.1783
     - 0.08191
     - 0.4126
     - met
   * - buffer.gain
     - 0.98
     - 0.9857
     - 0.9883
     - 0.9881
     - 0.9854
     - 0.9901
     - met
   * - buffer.bus_ripple_cm_mv
     - 20 mV max
     - 6.366
     - 6.422
     - 6.738
     - 6.681
     - 6.51
     - met
   * - bias.vra_v
     - no row
     - 0.3911
     - 0.4094
     - 0.3755
     - 0.3616
     - 0.4535
     -
   * - bias.vcms_v
     - no row
     - 0.3362
     - 0.3416
     - 0.3155
     - 0.315
     - 0.3756
     -
   * - bias.vsr_v
     - no row
     - 0.006159
     - 0.1512
     - 0.09727
     - 0.008432
     - 0.2163
     -
   * - bias.vra_kick_up_mv
     - no row
     - 13.28
     - 13.3
     - 14.75
     - 14.74
     - 12.1
     -

Open cases
----------

Buffer source Vdsat at the fast crossings
   The buffer's current sources read 0.132 V of Vdsat at the fast crossings, against a
   0.1 V limit that the row sets at the slow cold corner only, where the headroom is least.
   At the fast crossings the same sources keep 0.17 V or more over Vdsat (row
   buffer_source_margin), so they stay saturated.

Noise at the fast, hot, low-supply crossing with best-case passives
   The noise estimate is 423.3 uV at x_ff_hot_lv_bcs, over the specification's 400 uV, with
   the sampling term at 193.1, the reset term at 255.5 and the transfer term at 276.8 uV.
   The cell's and the feedback capacitors are 360 fF there. The row is open on
   signoff/pending, and doc/design_notes.rst records the attempts.

VSR and the cell's common mode at the slow crossings
   VRA and VCMS are the drops of bias currents across rppd resistors, while the write bus
   follows a PMOS Vsg. With the resistors at typical or best case and the MOS slow and cold,
   VSR comes out at 6 and 8 mV (x_ss_cold_tm, x_ss_cold_bcs), under the 30 mV aimed at, and
   the transfer's summing-node common-mode step reaches -21 mV at x_ss_cold_bcs. Settling
   still reads 0.079% and 0.051% there, but the full-scale transfer takes an NMOS cascode
   26 to 30 mV into triode for a while (cascode_margin_mv). The case is listed in
   signoff/pending.

Earlier results
   The run of commit b2d39ae, with the first cut's amplifier, missed cascode_headroom at three
   crossings (-14.9, 18.7 and -19.5 mV). With the drivers of commit fc5c7af that amplifier
   read 12.8% and 3.35% of settling error at the fast crossings, before RD closed a poly RC
   delay after RST opened.
