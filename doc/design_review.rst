Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each finding below is stated in the project's terms, with its fix and the run of this project that covers it. A finding whose run is not built or not met yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ladder current leaves the vtop replica and enters the vbot replica while the signal followers carry none, so the ladder span shrinks and the end-tap thresholds move by up to 1.4 LSB.
     - high
     - Replicas four times the signal follower, their current sources raised and lowered by the nominal ladder current (six of 160 units), ladder 9.6 kOhm.
     - Buffer bench, rows buffer_end_tap (every corner) and convert_error.
   * - 2
     - At ss, -40 C and 1.08 V a follower in strong inversion leaves its current source too little voltage at full scale.
     - high
     - Followers in weak inversion with wells tied to sources, gate-source voltage at most 0.55 V and source headroom at least 0.2 V at full scale plus 25 mV.
     - Buffer bench, rows buffer_gain, buffer_headroom (every corner) and buffer_vgs (slow).
   * - 3
     - A NAND that drives the comparator's clocked devices has a clock pin heavy enough to break the 5% disabled-energy limit, and a disabled comparator held latched has no defined state.
     - high
     - True clock on the spine, a minimum NAND driving a sized inverter, a disabled comparator held in reset.
     - Energy bench at fast and hot (disabled_energy), resolve bench at slow for the two-stage delay.
   * - 4
     - The decoder's first register can sample q while the next decision is already changing it.
     - medium
     - The q window is measured (latest settling at slow, earliest change at fast) and goes to the flow's constraints as input delays.
     - Figures q_latest_ns of the resolve bench and q_earliest_ns of the energy bench. The flow and its slack rows are not built yet and stand on the pending list.
   * - 5
     - A trip search with all 60 slices firing sees about four times the kick of a conversion, which moves the end-tap trip points by several mV.
     - high
     - A staircase with all slices firing only ranks the copies. The leading candidates are bisected with one copy a tap enabled, from the clocked steady state.
     - Ramp bench, which prints the shift of each selected trip point between 60 and 15 slices firing (coarse_shift_max_mv, 10 to 16 mV in the runs that finish). The model comparison is not built yet.
   * - 6
     - A 12 mV budget for the selected offset does not hold at a 15 mV comparator sigma, and the yield falls below 90% at 18 mV.
     - high
     - Comparator input devices of about 0.36 um2 each for a 13 mV sigma, follower gain 0.95 or more.
     - Offset bench (comparator_offset, two seeds at tt). The model and its yield row are not built yet.
   * - 7
     - With a 30 ns slowest ladder mode, a kickback bench that measures a few cycles after the operating point misses the steady shift of the taps.
     - medium
     - The kickback bench holds each input for 48 cycles, more than three ladder time constants, and judges the last four cycles of each.
     - Kickback bench (kickback_peak, kickback_settled).
   * - 8
     - The ramp bench's search, selection and conversion cost more CPU time than the tool allows a run.
     - medium
     - Decoder in d_cosim, a 66-cycle staircase, at most 30 bisected candidates, 45 minutes a ramp run. The bench now runs about 290 cycles (15 settling cycles, at most 17 candidates of five steps).
     - Ramp bench, which prints its own CPU time (cpu_s): 2055 and 2115 s for the two tt runs of the CI run. The slow runs and one fast run do not finish yet, which is open and on the pending list.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Case
     - State
   * - 1
     - The ramp bench searches and selects at each corner, so a selection made at 27 C and 1.2 V is never held over supply and temperature.
     - Open. The search must run at 1.2 V and 27 C for each seed and process corner, and the conversion at the corner's supply and temperature with those enables. It stands on the pending list.
   * - 2
     - The yield model takes no follower gain, follower offset or replica offset, so a low gain or a follower mismatch lowers the real yield unseen.
     - Not built yet. The model must take the buffer's gain, signal-pair offset and replica offsets from a mismatch run of the whole buffer at each corner, and refer the comparator offset and noise to the ADC input. It stands on the pending list with the model.
