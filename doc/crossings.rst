Crossings
=========

The specification's ranges allow corners that CI does not run: slow and cold on a high
supply, fast and hot on a low supply, and the passives against the transistors. Each
block's shortest bench and the channel's linearity bench ran once at each of them with
``make crossings`` (crossings/crossings.toml) on the design of commit 870e803, the drawn
core simulated from its extraction. The figures below are copied from that run's
build/signoff/crossings/spec/values.csv; a miss is marked with its limit.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, res and cap
   * - ss_cold_high_supply
     - ss, 3.45 V, -20 C, high
   * - ff_hot_low_supply
     - ff, 3.15 V, 85 C, low
   * - tt_passives_low
     - tt, 3.3 V, 27 C, low
   * - tt_passives_high
     - tt, 3.3 V, 27 C, high
   * - ss_cold_passives_low
     - ss, 3.15 V, -20 C, low
   * - ff_hot_passives_high
     - ff, 3.45 V, 85 C, high

Blocks
------

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota_n gain (dB, at least 60)
     - ota_p gain (dB, at least 60)
     - inj on vint, 0.8 V and 2.0 V (fF, at most 8)
     - cint ratio error (%, at most 1.5)
     - follower's highest hold (V, above vrst 2.05)
     - sample step INL, 10 us and 64 us (% FS), and between windows (%)
   * - ss_cold_high_supply
     - 81.7
     - 80.3
     - 18.2 and 10.9, missed
     - 0.53
     - 2.41
     - 0.018, 0.031, 0.096
   * - ff_hot_low_supply
     - 80.2
     - 84.7
     - 26.1 and 12.1, missed
     - 0.73
     - 2.31
     - 0.017, 0.020, 0.160
   * - tt_passives_low
     - 86.9
     - 86.0
     - 22.9 and 10.0, missed
     - 0.73
     - 2.33
     - 0.011, 0.032, 0.189
   * - tt_passives_high
     - 82.0
     - 80.1
     - 18.7 and 11.3, missed
     - 0.53
     - 2.39
     - 0.024, 0.036, 0.086
   * - ss_cold_passives_low
     - 87.0
     - 86.1
     - 20.6 and 9.5, missed
     - 0.73
     - 2.06
     - 0.089, 0.124, 0.205 (over the 0.1 and 0.2 budgets)
   * - ff_hot_passives_high
     - 82.0
     - 79.9
     - 19.1 and 12.0, missed
     - 0.53
     - 2.68
     - 0.031, 0.039, 0.078

Channel
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - phase margin, active and blind (deg, at least 60)
     - efficiency (at least 0.99)
     - start-up, 1 us ramp (us, at most 50)
     - noise (pA/rtHz, at most 0.5)
     - full scale, 10 us (V, 0.8 to 1.2)
     - INL, 10 us and 64 us (% FS, at most 0.5)
     - full-scale mismatch (%, at most 2)
   * - ss_cold_high_supply
     - 79.4, 75.9
     - 1.0022
     - 4.0
     - 0.366
     - 0.888
     - 0.27, 0.10
     - 0.14
   * - ff_hot_low_supply
     - 69.8, 63.8
     - 1.0023
     - 2.0
     - 0.378
     - 1.147
     - 0.82 (missed), 0.18
     - 3.93 (missed)
   * - tt_passives_low
     - 71.6, 65.0
     - 0.9986
     - 1.9
     - 0.351
     - 1.165
     - 0.51 (missed), 0.10
     - 3.16 (missed)
   * - tt_passives_high
     - 78.4, 75.3
     - 0.9999
     - 3.8
     - 0.392
     - 0.877
     - 0.31, 0.09
     - 0.50
   * - ss_cold_passives_low
     - 73.3, 66.2
     - 0.9980
     - 2.0
     - 0.327
     - 1.172
     - 0.66 (missed), 0.45
     - 2.76 (missed)
   * - ff_hot_passives_high
     - 77.3, 74.6
     - 1.0019
     - 3.6
     - 0.424
     - 0.863
     - 0.34, 0.03
     - 1.62

Every cap-low crossing misses the 10 us window's INL and the full-scale mismatch, as
ff_hot does: the range then reaches 0.85 V, and the non-MIM capacitance does not follow
the MIM corner. These misses, the injection cell's row, and the sample step at ss, -20 C,
3.15 V with low resistors stand in signoff/pending. The follower keeps 13 mV above vrst at
that crossing, the narrowest case, and no other row or block misses at a crossing.
