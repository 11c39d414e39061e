Crossings
=========

The sign-off corners pair slow devices with a low supply and cold, and fast devices with a high supply and hot. The crossings below take the specification's ranges apart. Each block's shortest bench runs once at each, outside CI, through ``make crossings`` (signoff/crossings/crossings.toml).

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 12 12

   * - Crossing
     - Devices
     - Supply (V)
     - Temp (C)
     - rppd
     - cap_cmim
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 105
     - bcs
     - bcs
   * - slow_passives_fast
     - ss
     - 1.08
     - -40
     - bcs
     - bcs
   * - fast_passives_slow
     - ff
     - 1.32
     - 105
     - wcs
     - wcs

Results
-------

One run of ``make crossings`` on revision 2cf9d83, with the slice of that revision drawn and extracted in the resolve, energy and power benches and the input buffer and ladder from the schematic. In that run the energy bench gave no figure at the two slow crossings, because its check asked q to change within half a period of its edge while q settles up to 1.4 ns after it there. The check now asks for a change before the next edge, and the two energy figures below come from ``signoff sim`` runs of the energy bench alone at those crossings with that change. resolve.delay_ns is the time from the slice clock edge to the first fall of the deciding comparator output through vdd/2, while both outputs still fall together. The resolve bench does not measure the decision itself.

.. list-table::
   :header-rows: 1
   :widths: 26 10 16 16 16 16

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
   * - buffer.end_tap_error_mv
     - 0.5 max
     - 0.109
     - 0.219
     - 0.355
     - 0.513 (missed)
   * - buffer.gain
     - 0.95 min
     - 0.975
     - 0.977
     - 0.975
     - 0.978
   * - buffer.headroom_v
     - 0.2 min
     - 0.250
     - 0.456
     - 0.250
     - 0.695
   * - buffer.vgs_v
     - 0.53 max
     - 0.487
     - 0.281
     - 0.487
     - 0.282
   * - resolve.delay_ns
     - 0.9 max
     - 0.396
     - 0.347
     - 0.390
     - 0.384
   * - resolve.q_latest_ns
     - 1.5 max
     - 1.377
     - 0.941
     - 1.355
     - 0.785
   * - resolve.gate_ns
     - 0.25 max
     - 0.201
     - 0.121
     - 0.195
     - 0.087
   * - energy.disabled_pct
     - 5 max
     - 1.51
     - 1.63
     - 1.54
     - 1.57
   * - energy.q_earliest_ns
     -
     - 0.693
     - 0.467
     - 0.674
     - 0.373
   * - power.analog_mw
     - 7.5 max
     - 3.88
     - 4.17
     - 3.86
     - 5.58

The run took 11 minutes of wall time and 3,000 s of CPU.

Open
----

The end-tap error of the buffer misses its limit at fast devices with slow passives (0.513 mV against 0.5 mV). The replica current sources are raised and lowered by a fixed six units of the bias mirror, sized for the nominal ladder current, while the ladder current follows rppd. At wcs rppd the ladder draws less than the six units, and the hot, fast followers have the lowest transconductance for the difference. The item stands on the pending list. A compensation current drawn through a replica of the ladder resistance would follow rppd.
