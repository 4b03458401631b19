Crossed corners
===============

The sign-off corners pair slow devices with cold and low supply, and fast
devices with hot and high supply, with the passives following the devices.
The specification's ranges also allow the crossings below, and each block's
shortest bench was run once at each of them, outside CI, by ``make
crossings``. The corners are defined in ``crossings/durtrim.toml``, which
adds them to the sign-off configuration.

============================  =======  ======  ========  ===============
Corner                        Devices  Supply  Temp      Resistors, caps
============================  =======  ======  ========  ===============
ss_cold_high_supply           ss       1.98 V  -40 C     high
ff_hot_low_supply             ff       1.62 V  125 C     low
ss_cold_passives_low          ss       1.62 V  -40 C     low
ff_hot_passives_high          ff       1.98 V  125 C     high
============================  =======  ======  ========  ===============

Results
-------

Every figure below comes from one run of ``make crossings`` on commit
61bd0fa, without mismatch, on the schematic netlists with the ladder core
extracted. Each bench ran once at each corner by ``signoff sim``, and
signoff judged the rows that hold at every corner. No bench stopped working
and no row was missed, so no crossing was added as a row of the project's own
configuration.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - dac
     - dnl_lsb
     - at most 1 (row at the sign-off corners)
     - 0.02541
     - 0.03975
     - 0.05639
     - 0.02225
   * - dac
     - inl_lsb
     - at most 1 (row at the sign-off corners)
     - 0.07055
     - 0.08982
     - 0.1084
     - 0.06238
   * - dac
     - fullscale_ua
     - reported
     - 465.2
     - 559
     - 619.8
     - 419.3
   * - vref
     - min_step_uv
     - at least 0 (row at the sign-off corners)
     - 370.9
     - 368.8
     - 368.5
     - 370.7
   * - vref
     - trim_low_mv
     - none
     - -50.01
     - -49.93
     - -49.92
     - -49.98
   * - vref
     - trim_high_mv
     - none
     - 53.33
     - 52.55
     - 52.87
     - 53.13
   * - stability
     - pm_stimulus_deg
     - at least 45
     - 87.78
     - 79.44
     - 70.25
     - 102
   * - stability
     - pm_trim_deg
     - at least 60
     - 86.78
     - 78.81
     - 77.4
     - 85.59
   * - stability
     - pm_amplifier_deg
     - at least 60
     - 68.82
     - 67.9
     - 66.24
     - 77.27
   * - stability
     - pm_filter_deg
     - at least 60
     - 84.19
     - 70.48
     - 74.72
     - 79.11
   * - stability
     - headroom_min_mv
     - none
     - 379.1
     - 363.9
     - 82.21
     - 665.9
   * - trim
     - trimmed_uv
     - at most 250
     - 21.99
     - 27.2
     - 14.39
     - 34.19
   * - trim
     - span_mv
     - at least 10
     - 12.36
     - 12.34
     - 12.32
     - 12.37
   * - trim
     - stim_code
     - none
     - 230
     - 209
     - 203
     - 242
   * - rewake
     - ready_edge
     - 190
     - 190
     - 190
     - 190
     - 190
   * - rewake
     - sequence_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - top
     - settle_pct
     - at most 1
     - 0.6437
     - 0.0623
     - 0.1943
     - 0.2838
   * - top
     - gain
     - 19.4 to 20.6
     - 19.96
     - 19.94
     - 19.95
     - 19.95
   * - response
     - drop_db
     - 2.5 to 3.5
     - 3.231
     - 3.172
     - 3.189
     - 3.157

Notes
-----

The untrimmed gain stayed within 19.94 to 19.96 at the crossings, within
0.3 % of 20. The settling error 1 ms after wake-up
was largest at ss_cold_high_supply, 0.64 % against 0.06 to 0.28 % at the other
crossings, so some node wakes more slowly there. The cause was not looked
for at that corner. At tt, most of the settling error probably comes from a
step of the output after READY, which the document Design failures describes
under Output step when the wake-up counter stops. The response bench of that run took its
balanced reading 0.5 ms after wake-up, and at that corner the reading was
still 1.4 mV from the one that the top bench then took at 2.4 ms, which put
about 0.04 dB into its drop_db of 3.23 dB. The response bench now takes its
balanced reading after READY.

The trim bench chose STIM 203 to 242 for the same target of 150 uV/K at the
bridge, since the excitation follows the resistors. At ss_cold_passives_low
the amplifier's op-amp kept 82 mV of tail room above saturation, the least of
every op-amp at the crossings.

The full table that ``make crossings`` gathers, with every figure that each
bench printed, is written to ``build/crossings/table.md`` and is not kept.
