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
     - Replicas at the signal follower's current density, their current sources raised and lowered by the nominal ladder current (six of 160 units), ladder 9.6 kOhm. The replicas were first four times the signal follower; the signal followers now have the replicas' size (finding A).
     - Buffer bench, rows buffer_end_tap (every corner) and convert_error.
   * - 2
     - At ss, -40 C and 1.08 V a follower in strong inversion leaves its current source too little voltage at full scale.
     - high
     - Followers in weak inversion with wells tied to sources, gate-source voltage at most 0.53 V (finding 14) and source headroom at least 0.2 V at full scale plus 25 mV.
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
     - Rows q_input_delay_latest (resolve, slow) and q_input_delay_earliest (energy, fast), which time q from the clk pin through the spine loaded as in flash_core against the constraints' input delays, and decoder_setup and decoder_hold.
   * - 5
     - A trip search with all 60 slices firing sees about four times the kick of a conversion, which moves the end-tap trip points by several mV.
     - high
     - A staircase with all slices firing only ranks the copies. The leading candidates are bisected with one copy a tap enabled, from the clocked steady state.
     - Ramp bench, which prints the shift of each selected trip point between 60 and 15 slices firing (coarse_shift_max_mv, 10 to 16 mV in the runs that finish). The model comparison is not built yet.
   * - 6
     - A 12 mV budget for the selected offset does not hold at a 15 mV comparator sigma, and the yield falls below 90% at 18 mV.
     - high
     - Comparator input devices of about 0.36 um2 each for a 13 mV sigma, follower gain 0.95 or more. The latch and the clocked switches added 7 mV in quadrature, so the input devices are now 0.48 um2 and the latch and switches larger (Design failures, section Comparator offset above the limit at one seed).
     - Offset bench (comparator_offset, two seeds at tt). The model and its yield row are not built yet.
   * - 7
     - With a 30 ns slowest ladder mode, a kickback bench that measures a few cycles after the operating point misses the steady shift of the taps.
     - medium
     - The kickback bench measures the ladder's slowest time constant at its own corner (about 51 ns at tt, 60 ns at slow and 43 ns at fast with the 3 pF taps) and holds each of its two tap conditions for three of them before the last four cycles, which it judges. A tap block is 82 cycles long at tt, 96 at slow and 70 at fast. The signal lines settle within a cycle, so the 15-firing block that judges them runs 12 cycles before its four measured ones, 16 in all.
     - Kickback bench (kickback_peak, kickback_settled).
   * - 8
     - The ramp bench's search, selection and conversion cost more CPU time than the tool allows a run.
     - medium
     - Decoder in d_cosim, a 66-cycle staircase, at most 30 bisected candidates, 45 minutes a ramp run. With the selection held over supply and temperature the bench runs 352 to 396 cycles, at most 17 candidates of five steps, and is allowed 120 minutes.
     - Ramp bench, which prints its cycles by phase and its CPU time (cpu_s): 3,710 to 4,170 s a run at the three corners and both seeds (schematic). Every run finishes.

Review of the changes after the first cut
-----------------------------------------

Findings A to E concern the first cut as simulated, and 9 to 14 the plan as changed after it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - The comparators kick voutp and voutn in common mode (7 mV with 15 slices firing at tt in the first cut), while the taps on their capacitors barely move, so the signal and reference pairs regenerate at different common modes and trip points away from the centre tap move with the kick.
     - high
     - Signal followers four times wider at four times the current, which halves the kick. Changes inside the comparator that slowed the pair drains cut the kick further but raised the offset past its limit (Design failures, section Common-mode kick on the signal lines). Not met.
     - Kickback bench, row line_kick (line_cm_15_mv at every corner, at most 2 mV), open on the pending list with its attempts. The 60-firing kick on the lines is printed again (kickback.line_cm_60_mv, no row), since the tap blocks run at trapezoidal 1e-4 at every corner (Design failures, section Kickback and conversion at trapezoidal 1e-4).
   * - B
     - The convert bench took the ideal code at the clock pin, while the conversion samples later (0.4 ns at slow in the first cut), so a correct conversion showed a 2-code error.
     - medium
     - The bench fits one aperture delay to the record and takes the ideal codes there (finding 12).
     - Convert bench (aperture_ns, convert_error) at every corner; tests of the fit in tests/test_convert.py.
   * - C
     - The selection was redone at every corner, which hides the drift of a die calibrated at start-up.
     - high
     - The ramp bench searches at 1.2 V and 27 C on the corner's process and converts at the corner's supply and temperature with those enables, in one session.
     - Ramp bench at every corner and both seeds; it prints the temperature and supply of both phases, read from a device's operating point, and the drift row's figure drift_max_mv. The drift misses its 4 mV at slow and fast on the schematic and on the extracted slice and is open (Design failures, section Drift above 4 mV).
   * - D
     - The slice's stage budgets were not requirements: the output latch took up to 0.83 ns against 0.15 ns while q settled 0.8 ns before the decoder captures it.
     - low
     - Budgets of 0.25 ns for the clock gate and 1.5 ns for q settled at slow.
     - Resolve bench rows gate_budget and q_settled (slow, -40 and 105 C).
   * - E
     - The selection ranked the copies on 60-firing trip points that a systematic shift had moved, and at tap 15 of one die picked a copy 24 mV from its threshold while another sat within about 1 mV.
     - high
     - Copies ranked, and their brackets centred, on coarse values corrected for the shift fitted on the die itself, and the kick cut where it could be (finding A).
     - Ramp bench figures selected_error_max_mv (calibration) and corner_error_max_mv (corner), with their taps.
   * - 9
     - The ramp bench cannot fit its search, selection and 100-cycle ramp into 1,500 s of CPU.
     - high
     - Planned by count of cycles, about 350, with its time limit set from that count.
     - Ramp bench, which prints its cycles by phase and cpu_s; the CPU of every bench is kept with each CI run.
   * - 10
     - Drift measured on a 40-slice offset bench misses the buffer and the kick, which grows with temperature and supply.
     - high
     - Drift of the selected copies measured on the whole circuit by a short bisection at the corner.
     - Ramp bench, row ramp_drift (drift_max_mv, at most 4 mV, every corner and both seeds), open on the pending list.
   * - 11
     - A model that predicts each copy's drift from another netlist's draws cannot reach 97% code agreement.
     - high
     - The ramp bench writes the trip points measured at the corner for the model's code-for-code comparison.
     - The model is not built yet; its rows stand on the pending list.
   * - 12
     - A fitted aperture delay can absorb a swapped edge or a latency slip.
     - medium
     - Latency fixed from the RTL, the delay bounded to 0 to 0.6 ns after the clock pin, the bench failing outside it.
     - tests/test_convert.py: records delayed by 1 ns and by one clock cycle fail.
   * - 13
     - Four single input devices cannot be both mirror-symmetric and common-centroid.
     - medium
     - Each input device drawn as two half-width instances in the row S+ S- R+ R- R+ R- S+ S- with end dummies.
     - Slice layout, LVS and the decision row in signoff/slice.toml; every bench of the core's configuration on the extracted slice (trip point at tap 8 -0.02 mV in the resolve bench at slow, clean-clone run of revision 25bfa09).
   * - 14
     - The headroom sentence did not add up: 0.35 V plus 0.55 V leaves 0.18 V of a 1.08 V supply, and the vtop replica never reaches the worst point.
     - low
     - Gate-source voltage at most 0.53 V, headroom taken at the signal follower at full scale plus 25 mV.
     - Buffer bench rows buffer_vgs (slow, at most 0.53 V) and buffer_headroom.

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
     - Closed by finding C: the search runs at 1.2 V and 27 C and the conversion at the corner with those enables.
   * - 2
     - The yield model takes no follower gain, follower offset or replica offset, so a low gain or a follower mismatch lowers the real yield unseen.
     - Not built yet. The model must take the buffer's gain, signal-pair offset and replica offsets from a mismatch run of the whole buffer at each corner, and refer the comparator offset and noise to the ADC input. It stands on the pending list with the model.

Review of the comparator's memory and of the CI budget
------------------------------------------------------

Findings F to J concern the extracted slice and the sign-off runs as they stood, and 15 to 19 the fixes planned for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F
     - The latch's source nodes are reset by nothing. At the end of reset they sit at 0.64 V at slow, 0.88 V at tt and 1.08 V at fast and differ by 4.2, 2.0 and 1.2 mV with the sign of the last decision, so the decisions alternate with a constant overdrive and the slow ramp reverses.
     - high
     - An equaliser across the two source nodes in reset, strong at slow, and a memory row (trip point after a 1 less that after a 0, at most 0.5 mV in magnitude at every corner). As built, a pull-up of each node to vdd in reset, because no equaliser cleared the memory at slow.
     - The memory bench and its row comparator_memory in the slice's configuration, with the planted fault tests/faults/no_source_pullup.patch: memory 0.015, 0.103 and 0.029 mV at tt, slow and fast (`signoff run signoff/slice.toml` of revision ff24d0b), 15.32 mV at slow with the fault. ramp_monotone and model_agreement at slow: 0 and 0 reversals and 100 and 99% agreement (ramp runs of revision ff24d0b), against 31 and 24 and 67 and 70% before. Design failures, Comparator memory of its last decision, gives the equalisers tried.
   * - G
     - CI took 96 minutes on 8 cores and about 35,700 s of CPU, against the 120 minutes past which a run does not land. The six ramp runs of 3,200 to 4,000 s set its length.
     - high
     - CI at most 45 minutes on 8 cores and 20,000 s of CPU, planned as a table of runs by cycles and measured cost a cycle, with the trip search on a short deck.
     - The table of runs in the README (Verification) and the wall time of the clean-clone CI run named there. Each bench's time-out follows from its row. Open: that run (revision 5ee0809) took 1 h 41 min and 38,906 s of CPU on a machine on which a flash_core cycle costs 1.6 to 2 times what it did in the CI run of revision 1d92a1c, and its sixth ramp run waits for the first kickback run.
   * - H
     - A search step's input might not be settled at slow, where the selected trip points moved by up to 27 mV from calibration.
     - high
     - Find what settles slowly at -40 C and hold each step until it is settled well under 0.5 mV.
     - Design failures (Search step against the comparator's memory): the lines, taps and slice inputs are within 0.022 mV at the sampling instant after every step at slow, so a step needs one cycle. The move at slow is the comparator's memory (finding F), and ramp_drift and the selected error at slow stay open for the comparator work.
   * - I
     - With Debian's python3 first on PATH and an empty HOME, `make check` stopped at pip on 'externally-managed-environment'.
     - low
     - The Python packages go into a virtual environment under build/, and .ci/run installs python3-venv.
     - The clean-clone CI run (empty HOME) and tests/test_make.py.
   * - J
     - `make convert` on a fresh clone stopped because the target did not draw the slice that the configuration names.
     - medium
     - Every target that simulates builds the slice's GDS, the decoder image and the environment first.
     - tests/test_make.py (dry run of make on a copy of the tree without build/), and a `make convert` on a fresh clone with an empty HOME (ENOB 3.947 bit at tt, extracted slice).
   * - 15
     - A pull-up of the latch's source nodes to vdd moves more charge at every corner and raises the kick, at fast the tap peak from 2.0 to about 2.4 mV.
     - high
     - An equaliser, not a pull-up. A pull-up only if the kick rows hold at fast and slow.
     - Kickback in the CI run of revision 1d92a1c, with the pull-ups that replaced the equaliser: tap peak 2.11 mV at fast and 0.80 mV at slow (2.03 and 0.75 mV before), residual 0.143 and 0.071 mV, signal-line kick 8.04 and 2.32 mV (7.58 and 2.38 mV before). kickback_peak and kickback_settled hold. line_kick stays open in signoff/pending, with the pull-ups recorded as an attempt.
   * - 16
     - At a copy drift of 2 mV sigma the 15 selected copies all stay within 4 mV only about half the time, so ramp_drift cannot hold.
     - high
     - No separate sigma row. ramp_drift and model_yield hold the drift; the latch and clocked NMOS are widened only for what remains after the memory and search fixes.
     - Open. With the memory gone, the model bench of the CI run of revision 1d92a1c prints each copy's move at slow with a sigma of 4.51 and 4.18 mV about its fit on the offset (slopes 0.21 and 0.14) and 1.37 and 1.42 mV at fast. ramp_drift (12.58 and 12.34 mV at slow) and model_yield (83.4 and 87.3% at slow) stay in signoff/pending. The latch and clocked NMOS at twice the width with the driver doubled brought the memory back (7.69 mV at slow, scratch netlist) and was not kept.
   * - 17
     - The CPU limits of the benches did not add up: a ramp run with its search on the whole circuit needs at least about 233 cycles, and the kickback bench about 45 cycles for each of three conditions.
     - high
     - A table of runs by cycles and measured cost a cycle, summing under 20,000 s, the longest run under about 2,000 s, time-outs from the table.
     - The table of runs in the README (Verification), measured in the clean-clone CI run named there, and the cost bench (signoff/cost/cost.toml, `make cost`). Open: on the machine of that run the ramp runs (3,149 to 3,485 s) and two kickback runs are above 2,000 s, and CI takes 101 minutes.
   * - 18
     - The convert bench fails an aperture outside 0 to 0.6 ns, and slow measures 0.58 ns, so a wider latch (0.68 ns) breaks the bound.
     - medium
     - The bound stays, because it catches a swapped edge. The aperture budget is 0.55 ns at slow, and a device added on the comparator clock is paid for by the clock driver.
     - Convert at slow (aperture_ns) in the CI run of revision 1d92a1c: 0.457 ns with the pull-ups, within the 0.55 ns budget (0.581 ns before, when the decisions lagged the input through the memory). The pull-ups load clkc by their gates and 0.45 fF of wiring, and no driver change was needed.
   * - 19
     - A reduced-rate mode at a quarter of ibias would leave about 18 uA of ladder current uncorrected by the replicas and move the end taps by about 6.5 mV.
     - medium
     - The correction from a replica of the ladder resistance, and the mode with its own selection, ramp, drift, model and power rows.
     - Not built. The mode is not part of this revision, and the end-tap crossing that the same correction answers is open in signoff/pending (crossing_end_tap).
