Crossings of the ranges
=======================

The sign-off corners pair the slow process with cold, low supply and high
passives, and the fast process with heat, high supply and low passives. A block
can also fail where the ranges cross, so each block's shortest bench was run once
at five crossing corners, with nominal devices (no mismatch sample) and with the
extracted detector pair and gain1. The corners are in ``crossings/coswake.toml``,
which includes the sign-off configuration, and ``make crossings`` runs them and
prints the table.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - res and cap
   * - slow_cold_typical
     - ss
     - 1.62 V
     - -20 C
     - typical
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - slow_low_passives
     - ss
     - 1.8 V
     - 27 C
     - low
   * - fast_high_passives
     - ff
     - 1.8 V
     - 27 C
     - high
   * - slow_hot_high_supply
     - ss
     - 1.98 V
     - 85 C
     - typical

The sign-off corner slow_cold already holds ss, -20 C and 1.62 V with the
passives high, so its crossing takes them typical. The last corner is where the
chain's noise peaks.

Results
-------

Each column is one ``signoff sim crossings/coswake.toml BENCH --corner CORNER
--samples 0`` run (``make crossings``), run on the design as it was committed with
this table at commit 49cc1bf, with cw_detpair and cw_gain1 extracted and the other
cells from their schematics. It was not run again after the other four cells were
drawn. The bench stands for the blocks named in the first
column.

.. list-table::
   :header-rows: 1

   * - bench (blocks)
     - figure
     - slow_cold_typical
     - fast_hot_low_supply
     - slow_low_passives
     - fast_high_passives
     - slow_hot_high_supply
   * - cmrr (detector pair, gain1)
     - cmrr_dc_db
     - 147.0
     - 147.4
     - 144.5
     - 136.2
     - 145.9
   * -
     - cmrr_1mhz_db
     - 90.4
     - 88.8
     - 89.7
     - 89.6
     - 88.5
   * - offset (trim DAC, comparator)
     - trim code
     - 38
     - 39
     - 39
     - 37
     - 38
   * -
     - trimmed_mv
     - -0.054
     - +0.015
     - -0.076
     - -0.096
     - -0.054
   * -
     - held_mv
     - -0.108
     - +0.089
     - -0.130
     - -0.128
     - -0.108
   * -
     - lsb_mv
     - 0.339
     - 0.304
     - 0.289
     - 0.406
     - 0.339
   * - noise (gain2, whole chain)
     - detector_out_uv
     - 36.9
     - 52.8
     - 43.9
     - 44.5
     - 53.5
   * - power (bias)
     - supply_uw
     - 11.5
     - 11.7
     - 12.8
     - 13.0
     - 14.1
   * - supply (detector pair, whole chain)
     - supply_edges
     - 0
     - 0
     - 0
     - 0
     - 0
   * -
     - excursion_mv
     - 0.470
     - 0.483
     - 0.483
     - 0.461
     - 0.474

Every block works at every crossing and every figure is inside its row's limit.
No block had to be mended. The CMRR figures with nominal devices only show that
the extracted layout's own asymmetry (about 89 dB at 1 MHz) is far from the
limit; the mismatch samples of the sign-off run set the worst case. The largest
trim step is at the fast process with high passives, where Rg is high, and the
highest noise is 53.5 uV rms at ss, 85 C and 1.98 V, against 60 uV allowed.
