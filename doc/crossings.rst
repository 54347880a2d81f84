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
     - loop (headroom joins once the project has it)
   * - kursa_array, whole read path
     - settle

Results
-------

One ``make crossings`` on the sources of commit fc5c7af, schematics with estimated wire
loads. The target ended with status 1 because the settling row was missed. Those sources
had the new drivers but the first cut's amplifier, CMFB and buffer; the crossings have not
been rerun on the later circuits, so the table below does not describe them.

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
     - 0.022
     - 12.8
     - 0.012
     - 3.35
     - missed at both fast crossings
   * - loop.dm_phase_margin_deg
     - 60 deg
     - 88.8
     - 82.9
     - 87.9
     - 81.8
     - met
   * - loop.cm_phase_margin_deg
     - 45 deg
     - 64.4
     - 68.7
     - 63.6
     - 71.6
     - met
   * - drivers.bp_to_wr_ns
     - 0.7 ns
     - 1.69
     - 1.15
     - 1.56
     - 0.94
     - met
   * - drivers.bp_to_next_ns
     - 0.5 ns
     - 5.76
     - 4.53
     - 5.27
     - 3.72
     - met
   * - drivers.wr_to_next_ns
     - 0.5 ns
     - 4.06
     - 3.39
     - 3.71
     - 2.78
     - met
   * - drivers.smp_to_rd_ns
     - 0.5 ns
     - 1.48
     - 1.21
     - 1.45
     - 1.03
     - met
   * - drivers.smp_to_rst_ns
     - 0.5 ns
     - 1.68
     - 1.33
     - 1.65
     - 1.11
     - met
   * - drivers.rst_to_rd_ns
     - 0.5 ns
     - 1.87
     - 1.41
     - 1.66
     - 1.46
     - met
   * - drivers.edge_max_ns
     - 0.3 ns max
     - 0.237
     - 0.196
     - 0.226
     - 0.153
     - met
   * - drivers.rd_to_smp_ns
     - 20 ns
     - 21.43
     - 22.30
     - 21.73
     - 22.41
     - met
   * - buffer.write_error_mv
     - no row
     - 0.056
     - 0.011
     - 0.057
     - 0.008
     -
   * - buffer.source_vds_min_v against source_vdsat_v
     - no row
     - 0.172 / 0.098
     - 0.361 / 0.137
     - 0.172 / 0.098
     - 0.598 / 0.137
     - current sources saturated
   * - bias.vra_v
     - no row
     - 0.434
     - 0.456
     - 0.401
     - 0.507
     -
   * - bias.vra_kick_mv
     - no row
     - 13.3
     - 13.3
     - 14.7
     - 12.1
     -
   * - bias.vra_recover_mv
     - no row
     - 0.28
     - 0.27
     - 0.35
     - 1.22
     -
   * - bias.ready_us
     - no row
     - 0.087
     - 0.110
     - 0.081
     - 0.133
     -

Open cases
----------

Settling at the fast crossings
   The full-scale transfer overshoots and is still 3 to 13% off its final value 20 ns after
   RD closes. RD now closes 1.4 to 1.5 ns after RST opens at these crossings, and the
   settling depends strongly on that time, because the amplifier and its switched-capacitor
   CMFB are still recovering from the RST edge. With the earlier drivers, which closed RD
   about 2.1 ns after RST in this bench, x_ff_hot_wcs read 0.16%. That timing let the
   next stage sample only 17 to 19.7 ns after RD closed, so it is not the fix. The amplifier
   needs a faster recovery from the reset edge. The same effect shows at the locked fast
   corners, so the case stays with the pending settling row.

Headroom
   No headroom bench exists yet, so the amplifier's output range was not run at the
   crossings.
