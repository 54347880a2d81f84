Crossings
=========

The locked corners pull process, supply, temperature and passives together. The
specification's ranges also allow crossings of them, and we run each block's shortest bench
once at four such crossings, outside CI. ``make crossings`` runs them two at a time through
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
     - settle

Results
-------

One ``make crossings`` on the sources of commit b2d39ae, schematics with estimated wire
loads. The target ended with status 1, because cascode_headroom was missed at three
crossings and buffer_source_vdsat, a row that holds at the slow cold corner alone, read
0.132 V at both fast crossings. The figures are those that the benches printed.

.. list-table::
   :header-rows: 1

   * - Row or figure
     - Limit
     - x_ss_cold_tm
     - x_ff_hot_lv
     - x_ss_cold_bcs
     - x_ff_hot_wcs
     - Status
   * - settle.error_pct
     - 0.2 %
     - 0.031
     - 0.069
     - 0.088
     - 0.070
     - met
   * - settle.strobe_error_pct
     - no row
     - 0.024
     - 0.029
     - 0.027
     - 0.027
     -
   * - headroom.margin_mv
     - 30 mV min
     - -14.9
     - 18.7
     - -19.5
     - 31.5
     - missed at three crossings
   * - loop.dm_phase_margin_deg
     - 60 deg
     - 90.8
     - 87.7
     - 88.1
     - 86.5
     - met
   * - loop.cm_phase_margin_deg
     - 45 deg
     - 59.4
     - 64.3
     - 58.2
     - 67.4
     - met
   * - drivers.bp_to_wr_ns
     - 0.7 ns
     - 1.69
     - 1.15
     - 1.57
     - 0.94
     - met
   * - drivers.bp_to_next_ns
     - 0.5 ns
     - 5.75
     - 4.54
     - 5.27
     - 3.73
     - met
   * - drivers.wr_to_next_ns
     - 0.5 ns
     - 4.06
     - 3.39
     - 3.71
     - 2.79
     - met
   * - drivers.smp_to_rd_ns
     - 0.5 ns
     - 1.50
     - 1.24
     - 1.38
     - 1.06
     - met
   * - drivers.smp_to_rst_ns
     - 0.5 ns
     - 1.71
     - 1.37
     - 1.59
     - 1.15
     - met
   * - drivers.rst_to_rd_ns
     - 0.5 ns
     - 1.88
     - 1.43
     - 1.67
     - 1.47
     - met
   * - drivers.edge_max_ns
     - 0.3 ns max
     - 0.253
     - 0.230
     - 0.244
     - 0.182
     - met
   * - drivers.rd_to_smp_ns
     - 20 ns
     - 21.41
     - 22.26
     - 21.72
     - 22.39
     - met
   * - buffer.write_error_mv
     - 0.1 mV max
     - 0.027
     - 0.022
     - 0.022
     - 0.013
     - met
   * - buffer.source_vdsat_v
     - 0.1 V max at ss_cold
     - 0.095
     - 0.132
     - 0.095
     - 0.132
     - met at the slow crossings; the row holds at the slow cold corner only
   * - buffer.source_margin_v
     - 0.03 V
     - 0.080
     - 0.176
     - 0.082
     - 0.413
     - met
   * - buffer.gain
     - 0.98
     - 0.9857
     - 0.9883
     - 0.9854
     - 0.9901
     - met
   * - buffer.bus_ripple_mv
     - 20 mV max
     - 6.40
     - 6.45
     - 6.71
     - 6.53
     - met
   * - bias.vra_v
     - no row
     - 0.434
     - 0.456
     - 0.401
     - 0.507
     -
   * - bias.vocm_v
     - no row
     - 0.577
     - 0.519
     - 0.572
     - 0.558
     -
   * - bias.vra_kick_up_mv
     - no row
     - 13.3
     - 13.3
     - 14.7
     - 12.1
     -

Open cases
----------

Cascode headroom
   The output range misses 30 mV of margin at x_ss_cold_tm (-14.9 mV), x_ss_cold_bcs
   (-19.5 mV) and x_ff_hot_lv (18.7 mV), as at the locked slow and low-supply corners
   (-11.0 mV at ss_cold). The case stays with the pending cascode_headroom row, whose fix is a
   regulated folding node (doc/design_notes.rst).

Buffer source Vdsat at the fast crossings
   The buffer's current sources read 0.132 V of Vdsat at both fast crossings, against a
   0.1 V limit that the row sets at the slow cold corner only, where the headroom is least.
   At the fast crossings the same sources keep 0.18 and 0.41 V over Vdsat (row
   buffer_source_margin), so they stay saturated.

Settling at the fast crossings
   With the drivers of commit fc5c7af and the first cut's amplifier, the full-scale transfer
   read 12.8% at x_ff_hot_lv and 3.35% at x_ff_hot_wcs 20 ns after RD closed, while the
   amplifier and its CMFB were still recovering from the RST edge. With RD closing a poly RC
   delay after RST opens and the amplifier of this commit, both read 0.07%.
