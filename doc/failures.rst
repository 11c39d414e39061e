Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic, in the run named.

Input buffer and ladder
-----------------------

Follower gain below 0.95
   With followers of 0.13 um length the small-signal gain at mid-scale was 0.953 at tt (buffer bench), too close to the 0.95 bound. The body effect is gone (wells tied to sources), so the loss was the follower's output conductance against the current source. Fix: follower length 0.2 um, gain 0.978 at tt.

Slow output settling
   Long current-source mirrors (1 um) added about 0.25 ns to the buffer's settling after a full-scale step. Fix: 0.5 um mirror devices, settling 1.22 ns at tt.

Buffer bench read the wrong measure
   The bench's control block printed extra ``name = value`` lines of its own, which the sign-off command reads as figures. Fix: values are taken from the measure vectors by index, and only the figures are printed.

Step source started from the wrong level
   The full-scale step of the buffer bench had a DC value unlike its first PWL point, so the operating point and the first transient point disagreed. Fix: the DC value equals the PWL start.

Comparator slice
----------------

Comparator stalled at slow and cold
   At ss, -40 C and 1.08 V the thresholds of the latch devices add up to about the supply, so a latch of 0.5 um PMOS and 1 um NMOS at 0.13 um held both outputs near 0.5 V. Full regeneration took over 1 ns and q never set. Fix: latch NMOS at 0.2 um length (about 60 mV lower threshold at ss), latch PMOS 2 um, clocked NMOS 2 um, input devices 1.8/0.2 um. A 2 mV decision now regenerates fully in about 0.77 ns at slow.

First output latch too slow
   A skewed NAND into a NOR latch with stacked PMOS took 0.5 ns at tt and 0.93 ns at slow and 105 C to set, and a NAND3 set-reset form about 0.45 ns. Fix: matched sense NANDs that pulse a weak cross-coupled pair through 1 um NMOS, 0.42 to 0.83 ns from the deciding comparator output to q. The 0.15 ns that the timing budget first gave the latch alone was not a requirement, because the decoder captures q a whole period after the conversion edge. The budget is now q settled within 1.5 ns of the slice clock at slow, met at 1.09 ns (resolve bench, slow, -40 C, schematic, with the sizes of the offset fix below).

Clock gate over its budget at slow
   The NAND and driver take 0.18 to 0.19 ns from the clock pin to the comparator clock at slow, against 0.15 ns in the first timing budget. That budget left no room for the driver's load and was raised to 0.25 ns, which the gate meets (gate_ns, resolve bench, slow).

Comparator offset above the limit at one seed
   The offset bench gave 13.73 mV at seed 1 and 15.77 mV at seed 2 (40 copies each, tt), against 15 mV. Runs with the mismatch of some devices switched off (the kit's mm_ok instance flag, offset bench at tt, both seeds, schematic) split it: the input pairs alone 11.9 and 14.0 mV, everything else 7.0 and 7.3 mV, of which the clocked switches 3.4 and 4.1 mV, the latch NMOS 3.2 and 3.5 mV, the latch PMOS 2.1 and 2.2 mV and the reset devices 0.5 mV. Larger input devices alone did not help, because wider pairs hold their drains lower and leave the latch's share less amplified: 2.2/0.2 um gave 14.2 and 15.5 mV, 3.6/0.2 um 23.4 and 24.2 mV, 1.8/0.4 um 14.5 and 15.0 mV. Larger latch devices alone gave 13.1 and 15.5 mV (NMOS 3 um), larger switches 13.0 and 15.2 mV (3 um). Fix: switches 3/0.17 um, latch NMOS 3/0.27 um, latch PMOS 3/0.17 um and input devices of 0.48 um2 (2.2/0.22 um, drawn as two halves), which gave 10.3 and 12.4 mV.

Common-mode kick on the signal lines
   At tt with 15 slices firing, voutp and voutn rose together by 7.7 mV (30.6 mV with 60) about 0.35 ns after the clock pin, 12.2 mV at fast and 4.1 mV at slow (12-cycle runs of flash_core at +0.125 LSB, schematic). Probes of one slice showed the cause: when the clocked switches close, the latch's inner nodes, precharged to about 0.83 V, and the output current lift both pair drains from 0 to 0.28 V within 50 ps, and the signal devices, in triode with no drain voltage during reset, give up 0.44 fC of gate charge each to the line. The charge returns as the drains fall, so the kick is a pulse whose height follows its rate of rise. Attempts, each measured at tt and fast with 15 firing and on the offset bench:

   1. Clocked switches of 0.5 um in place of 2 um: 4.4 mV at tt and 7.7 mV at fast, but an offset sigma of 30 mV, because the narrow switches' mismatch sets the early current split.
   2. A MOS capacitor of 2/1 um from each pair drain to vdd: 4.5 mV at tt and 6.2 mV at fast, but an offset sigma of 34 to 40 mV, because the drains stay low and the capacitors' own mismatch splits the dumped charge.
   3. Switches moved above the latch NMOS, so that no precharged inner node dumps into the drains: 5.1 mV at tt and 8.3 mV at fast, offset sigma 24 mV. A weaker clock driver (0.6 um PMOS) gave 4.6 and 8.9 mV and an offset sigma of 17 to 20 mV. A neutralising NMOS on each line whose channel forms when the NAND output falls overcompensated into a step of -11 mV that the follower restores only in about 1 ns.
   4. Lower line impedance: signal followers four times wider at four times the current (the replicas' size) halved the kick to 3.7 mV at tt and 5.9 mV at fast for 0.68 mA more in each follower. Eight times gave 2.3 and 3.6 mV. A 1 pF capacitor on each line on top of the fourfold followers gave 2.5 and 4.0 mV and costs input bandwidth.

   The fourfold followers are kept. With the larger comparator devices of the offset fix the kick is 5.0 mV at tt, 7.6 mV at fast and 2.7 mV at slow (same 12-cycle runs), above the 2 mV of the signal-line kick row, which stays open. The kick is a property of a dynamic comparator whose pair drains rest at vss, and every change inside the comparator that slowed the drains raised the offset past its limit.

Tap kick with the larger comparator devices
   The larger input and latch devices raised the kick on tap 8 with 60 slices firing at fast from 2.85 to 3.95 mV (12-cycle runs, peak against the level before each edge), above the 3 mV limit of kickback_peak. Fix: tap capacitors of 3 pF (44.7 um square cap_cmim) in place of 2 pF, 2.68 mV in the same run. The ladder's slowest mode grows to about 44 ns, so the kickback bench holds each input for 66 cycles.

Comparator memory of its last decision
   The memory bench (trip point after a decision of 1 less that after a decision of 0, slice alone) gave 2.72 mV at tt, 15.03 mV at slow and 1.38 mV at fast on the extracted slice of revision 590767f, against 0.5 mV, with a strong (30 mV) and a marginal (0.5 mV past the trip point) decision before alike. The latch's source nodes are reset by nothing. At slow they are lifted in the 0.7 ns reset phase only by the latch NMOS as followers, and the extracted wiring couples each output to the opposite source node by 0.53 fF. The repair was sized on scratch copies of that extracted netlist with the device added (memory bench at tt, slow and fast):

   =================================================================  ======  =======  ======
   Variant, extracted netlist with the device added, not drawn          tt      slow     fast
   =================================================================  ======  =======  ======
   none                                                                2.72    15.03    1.38
   equaliser PMOS across the nodes, gate clkc, 1/0.13 um               0       6.14     0.015
   equaliser 2 um (two fingers)                                        0.015   4.67     0.015
   equaliser 4 um (two fingers)                                        0       5.96     0.03
   equaliser 1 um, clock driver NMOS 2 um in place of 0.8 um           0       3.16
   pull-up PMOS from each node to vdd, gate clkc, 0.3/0.13 um                  0.22     0.015
   pull-ups 0.5/0.13 um                                                0       0.18     0.03
   pull-ups 1/0.13 um                                                          0.15     0.015
   =================================================================  ======  =======  ======

   An equaliser does not clear the memory at slow. With the 1 um equaliser the nodes end the reset at 0.60 and 0.61 V, 7 mV apart (probe run at slow), where a PMOS whose gate is at vss has hardly any drive. The two-finger equalisers also moved the trip point by -6 and -11 mV, because their two terminals carry unequal junctions. The 1 um equaliser was drawn on the axis (DRC and LVS clean), and the resolve bench at slow gave q 1.371 and 1.490 ns after the edge at -40 and 105 C, against 1.5 ns. Fix: pull-ups of 0.5/0.13 um, the reset device's size. On the same scratch netlist they raised the tap kick at fast from 2.033 to 2.089 mV (residual 0.133 to 0.140 mV) and at slow from 0.746 to 0.799 mV (0.071 to 0.075 mV), the signal-line kick with 15 slices firing from 7.58 to 7.95 mV at fast and 2.38 to 2.45 mV at slow (kickback bench), and the decision delay at slow from 0.337 to 0.359 ns. The aperture at slow fell from 0.581 to 0.451 ns (convert bench, ENOB 3.90 bit), since the decisions no longer lag the input.

Resolve time without the memory
   With the pull-ups alone, q settled 1.498 and 1.461 ns after the edge at slow, -40 and 105 C (resolve bench, 2 mV of overdrive after a decision one LSB the other way), against 1.5 ns and 1.337 and 1.309 ns before. The decision before had lent the 2 mV about 7 mV at slow through the memory. q's falling edge was the late one, because the output latch lifts its state node after a reset pulse only through its 0.3 um keeper PMOS. Keeper PMOS of 0.5 um gave 1.398 and 1.367 ns, 0.6 um 1.380 and 1.348 ns, and a clock-gate NAND input of 0.8 um in place of 0.5 um 1.465 and 1.439 ns (scratch netlists). Fix: keepers of 0.5 um, still overridden by the 1 um pulse NMOS. That netlist gave a memory of 0, 0.10 and 0.03 mV, a disabled energy of 1.68% at fast (q changing 0.350 ns after the edge at the earliest) and 4.578 mW of analog power at tt.

   Drawn (revision 8291d40, pull-ups as second fingers of the reset PMOS), the slice gives a memory of 0.015, 0.103 and 0.029 mV and a decision delay of 0.258, 0.362 and 0.313 ns at tt, slow and fast (`signoff run signoff/slice.toml`), and at slow q settles 1.399 and 1.368 ns after the edge at -40 and 105 C, with the trip point at tap 8 at -0.02 and 0.06 mV (resolve bench). The planted fault that removes the pull-ups from the schematic and the layout gives 2.75, 15.32 and 1.39 mV.

Energy bench without a figure at slow
   At the slow crossings (ss, -40 C, 1.08 V) the energy bench gave no figure, because it asked q to change within half a period of its clock edge and q settles up to 1.4 ns after it there (make crossings, extracted slice). Half a period was no requirement of the slice, whose q must settle within 1.5 ns. Fix: the bench asks for a change before the next edge.

Bench control blocks misread
   In an ngspice control block ``>`` inside ``let`` redirects output to a file, so every bracket check of the resolve bench failed. Fix: ``gt``, ``lt``, ``ge`` and ``le``. Vectors kept across runs vanished because each run opens a new plot. Fix: such vectors live in the const plot. A control ``meas`` prints a ``name = value`` line that the sign-off command takes as a figure. Fix: measures are redirected and checked against a preset value. The bisection, energy integration and sigma of these benches were later moved into Python posts (resolve, energy and offset), each with its own tests.

Trip point moved by the drawn pull-ups
   The pull-ups of the latch source nodes are drawn as second fingers of the reset PMOS. Their drains first went down to the clocked switches on metal3, 2 um from the clkc spine, which gave sourcep 49 aF more coupling to clkc than sourcen (extracted slice). The drains were moved to metal1 under the output tracks, and the clocked gates' risers 0.5 um further out to keep clkc off them. The risers then sat at the ends of the output stubs, and the trip point at tap 8 moved from -0.02 to 2.32 mV at slow and -40 C (resolve bench, scratch run on the extracted slice). Fix: both stubs reach past the riser, so their clkc coupling nearly matches, and the outn stub is longer to balance the load. The resolve bench on the extracted slice then gives -0.02 mV at -40 C and 0.06 mV at 105 C.

Decoder in d_cosim
------------------

Codes stuck at 0
   The check deck of the decoder substituted the project root in its own text but not in the included wrapper, whose simulator argument still held ``$ROOT``. ngspice could not open the compiled decoder, warned of 62 inputs against 0, kept running and exited with 0, so every code stayed 0. Fix: the project's scripts and the sign-off command substitute the root in every included file, and the test fails on that warning.

Simulation hung on a missing decoder image
   With the compiled decoder missing, ngspice sometimes slept forever at no CPU load (one run of three). Fix: the test and the ramp bench check that the image exists before starting ngspice.

Decoder image not found under a path with capitals
   A clone of the project under /tmp/tmp.iWeL4KdOZn failed the decoder's pytest tests with 'Unable to open input file', because ngspice lowercases the netlist and with it the path of the compiled decoder that d_cosim opens. Fix: each run links the compiled decoder into its own folder and names the link by a path relative to the working directory of its ngspice, which holds only the project's own names, and stops if that path still holds a capital (spice.cosim_wrapper). The decoder's tests passed in a copy under /tmp/CapTest.

Decoder constraints
-------------------

q input delays on an underloaded spine
   The decoder's q input delays took the clock spine from the resolve bench, where one inv_4 hung on the spine's inv_2. In flash_core four inv_4 branches and the 20 fF clkb wire hang on it. With the resolve and energy benches loaded as in flash_core, the spine from the clk pin to the slice clock is 0.268 and 0.270 ns at slow (-40 and 105 C) and 0.121 ns at fast, against 0.114 to 0.117 and 0.051 to 0.056 ns before, and q settles 1.683 ns after the clk pin at slow and -40 C, 0.167 ns past the -max delay of 1.516 ns (`signoff sim` of revision f116048, extracted slice). The slower clkb edge also moves q 0.016 ns later after the slice clock. Fix: delays of 1.740 and 0.470 ns from the clk pin, held to the benches by the rows q_input_delay_latest and q_input_delay_earliest. The flow then routes with 0.190 ns of setup slack at slow and 0.123 ns of hold slack at fast (`signoff sim` of the flow bench, revision e434850).

Sizing tables
-------------

gm/ID low in deep weak inversion at ss and cold
   Below about 1 pA/um the model's gm includes leakage terms, and gm/ID read up to 40% low against the slope of ln ID. Fix: those rows are left out of the tables.

Conversion
----------

Two-code error at slow
   The convert bench gave a largest error of 2 codes at slow (two samples of 64) against 1, while ENOB was 3.90 bit (full sign-off run, schematic). The ideal code was taken from the input at the clock pin's edge, and the conversion samples later, by the delay of the clock spine, the clock gate (0.18 ns at slow) and the comparator. Fix: the bench fits one aperture delay to the record by least squares, bounded to 0 to 0.6 ns after the clock pin, with the decoder latency fixed from the RTL and no gain or offset fitted. The error is then 1 code at tt (aperture 0.25 ns) and at slow (0.50 ns), schematic, convert bench runs at a relative tolerance of 1e-4.

Conversion stopped at slow with a tolerance of 1e-3
   The convert deck at slow stopped with 'timestep too small' at a relative tolerance of 1e-3. Fix: the deck keeps the configuration's 1e-4, about 25 minutes of CPU a run.

Aperture beyond its bound on the extracted slice
   With the first drawn slice (43.36 um wide) as the leaf of the core, the convert bench at slow fitted an aperture of 0.691 ns, outside its 0.6 ns bound, so the bench failed (0.50 to 0.55 ns on the schematic). Its extracted wiring was 78.9 fF, with 10.65 fF on outp and on outn, 7.85 fF on the comparator clock (clkc) and 7 to 8.7 fF on each input and reference gate track. Fix: the slice was drawn again, 29.19 um wide, with the clocked pair and latch above the input row, the clock driver's NMOS next to its PMOS, and mirror-image tracks that change places at the axis. Its wiring is 42.3 fF, with 5.5 fF on outp and on outn, 3.8 fF on clkc and 2.7 to 2.8 fF on inp and inn, and the convert bench at slow on it fits 0.581 ns with an ENOB of 3.81 bit and an error of 1 code (convert bench run at slow on the extracted slice). Earlier versions of the redrawn slice, with less wiring still, fitted 0.691 and 0.712 ns: the delay is set by couplings inside the slice more than by its wire loads. Removing one group of couplings at a time from the extracted netlist (scratch runs, not kept) gave about 0.07 ns for outp to outn (3.37 fF of closely spaced parallel tracks), 0.09 ns for the couplings of the latch sources and 0.07 ns for clkc and clkb, so the output tracks were spread (2.12 fF from outp to outn) and the source track lowered.

Systematic trip point of the redrawn slice
   The first versions of the redrawn slice tripped 5 to 8 mV off centre at slow (resolve bench on the extracted slice, tap 8), and the decision bench of the slice failed at tt, because outp, outn and the gate tracks ran on different heights on the two sides of the axis and coupled unequally to clkc and to the drains. The main cause was the coupling of outp and of outn to clkc: evening out a difference of 0.061 fF alone in the extracted netlist took the trip point from 5.45 to 0.18 mV. Fix: each pair of nets changes tracks at the axis, so that the right half is the mirror image of the left with the nets swapped, and the output stubs are trimmed until the extracted outp and outn match. The trip point at tap 8 is now -0.02 mV at slow and -40 C (resolve bench on the extracted slice), against -0.5 to -0.84 mV for the first drawn slice.

Ramp bench
----------

Run longer than 45 minutes
   The first ramp bench took about 400 cycles (a 45-cycle settling, six bisection steps on up to 30 candidates) at 7.6 s a cycle alone and 9.8 s a cycle with the whole sign-off run on the machine, so its tt runs were stopped at 45 minutes. Fix: 15 settling cycles, five bisection steps from a 16 mV bracket (0.5 mV), at most 17 candidates. The runs of the CI run that finish take 286 to 341 cycles and 2055 to 2115 s of CPU. With the selection held over supply and temperature the bench runs 352 to 396 cycles (70 staircase, 4 settling, 103 to 113 calibration, 4 warm-up, 65 to 109 at the corner, 100 ramp, 6 latency) and takes 3,710 to 4,170 s of CPU a run, so it is allowed 120 minutes.

Trip point outside the bisection bracket
   At tt and fast, end-tap trip points with one copy a tap enabled lay more than 8 mV from their staircase bracket, and the search stopped. Fix: a bisection that ends on an edge of its bracket moves to the next bracket beyond it, twice at most.

Trip points beyond the staircase and the brackets
   The trip points shift by up to 16 mV between 60 and 15 slices firing (coarse_shift_max_mv, fast seed 1), more than the 4 mV widening and two 16 mV extensions of a bracket cover, so fast seed 2 stopped in its bisection. At slow, seed 2, slice 56 did not trip below the top of the staircase (+258 mV). Fix: the shift is fitted on the die itself (offset and slope over the tap), first on the end taps and then on every bisected copy, and the copies are ranked and their 16 mV brackets centred on the corrected coarse values, with up to three extensions. Every run of the six now finishes (ramp bench runs at each corner and seed, schematic).

Timestep too small
   With a relative tolerance of 1e-3, one tt run stopped with 'timestep too small' at cycle 287 and the slow run of seed 1 at 47 ns. A tolerance of 1e-4 avoids it in the other benches but costs about 1.6 times the time. ``option reltol`` given to a paused transient has no effect, so the bench loads the same netlist three times: the staircase at 1e-3, the calibration and the conversion at 3e-4. Each load is checked to draw the same mismatch. No run stops since. The staircase has since been replaced by the short deck, and both loads now run at 1e-4 (Trip points of the whole circuit at a relative tolerance of 3e-4).

Decoder not restarted in a second transient
   ivlng runs its compiled decoder once in a process. A second transient, or a second circuit with d_cosim, is refused ('This VVP simulation has already run and can not be reused') and ngspice then hangs or counts nothing (tests/test_two_transients.py). The decoder therefore cannot be reset again in a second transient of one circuit. Fix: the search and calibration loads carry no decoder, and the conversion load carries it from its own first transient, with the decoder reset at its start.

Reversals at slow
   At slow the ramp gave 7 code reversals at seed 1 and 2 at seed 2, none at tt and fast (schematic, clean-clone run of revision 1e4b420). Each is one sample at which a slice that had just tripped with a few mV of overdrive reads 0 again and then 1, and the slow runs count 70 and 74 decisions not settled when read (1.25 ns after the edge). On the extracted slice (clean-clone run of revision 25bfa09) the reversals are 30 and 23 at slow and 1 at tt seed 1, with 209 and 221 decisions not settled 1.25 ns after the edge and 413 and 434 that change after it. A resolve run at slow and -40 C on the extracted slice with the latch nodes probed shows the decision path at 2 mV of overdrive: the comparator output crosses half the supply 0.33 ns after the slice clock, the set pulse of the output latch 0.42 ns later, the latch node 0.10 ns after that and q 0.13 ns after that. With the comparator's reset and equalising PMOS at twice the width (on the extracted netlist in a scratch copy, not drawn) the ramp at slow gave no reversal at seed 2 (23 before), with 200 decisions not settled and 320 changing late, and stopped at seed 1 on 'timestep too small'. A decision therefore depends on how completely the comparator was reset after the one before it. Fix: the latch's source nodes are pulled to vdd in reset (Comparator memory of its last decision). The ramp at slow on the redrawn slice then gives 0 and 0 reversals (ramp runs of revision ff24d0b).

Drift above 4 mV
   With the selection made at 1.2 V and 27 C and held at the corner, the selected trip points moved by up to 8.75 and 11.75 mV at slow and 4.75 and 5.25 mV at fast, and by 0.75 mV at most at tt (schematic, clean-clone run of revision 1e4b420), against 4 mV. On the extracted slice (revision 25bfa09) they moved by 27.25 and 19.75 mV at slow, 6.25 and 4.75 mV at fast and 1.25 and 0.75 mV at tt. At slow nearly all move down (-1.25 to -27.25 mV at seed 1, largest at tap 1), and the corner search extends its brackets 20 and 21 times. Attempts:

   1. Selection at 1.2 V and 27 C held at the corner, as above.
   2. The drift split on the offset bench: 40 copies on the slow process, searched at 27 C and 1.2 V and again at -40 C and 1.08 V on the same draws (schematic, seeds 1 and 2, scratch runs of the offset bench on edited copies of the comparator, not kept). Each copy's offset moved with a sigma of 3.79 and 3.49 mV (largest 8.67 and 9.53 mV), so on the schematic the comparators alone account for the ramp's drift at slow. Doubling the width of one group at a time gave 2.48 and 2.22 mV for the whole latch, 2.56 and 2.30 mV for its NMOS alone, 2.16 and 1.85 mV for the clocked switches and 1.68 and 1.44 mV for the latch at four times the width, so the latch NMOS and the clocked switches carry most of it, through a gain from the input that changes with supply and temperature. The latch NMOS and the switches both at twice the width gave 1.57 and 1.34 mV, and with the latch NMOS at four times 1.28 and 1.05 mV. That pair of changes moved the aperture at slow from 0.500 to 0.681 ns (convert bench, schematic), past its 0.6 ns bound. With the clock driver also at twice the width it came back to 0.540 ns, with an ENOB of 3.95 bit and no code error, but the ramp bench at slow on that variant stopped at both seeds with a corner trip point outside its extended bracket. Not kept.
   3. The comparator's reset and equalising PMOS at twice the width, tried on the extracted netlist of the slice in a scratch copy (not drawn). The ramp bench at slow gave 22.25 mV at seed 2 (tap 4), with moves of both signs from -22.25 to +13.25 mV and 17 bracket extensions, and stopped at seed 1 on 'timestep too small' 71 ns into the search. Not kept. The selected trip points at slow on the extracted slice thus move by more than any copy of the offset bench on the same extracted slice (10.5 and 10.1 mV at most, seeds 1 and 2, scratch runs), so a share of the drift comes from the whole circuit at -40 C and not from the comparator's offset. With the input set 1 ns in place of 0.75 ns before each edge (scratch run of the ramp bench at slow on the unchanged extracted slice, seed 1) the moves stayed within 1 mV of those of the sign-off run (-27.25 mV at tap 1 again) with 28 reversals, so the settling of the input before the edge is not the cause. Seed 2 of that run stopped in the search with a trip point outside its bracket. Open.

   4. The latch NMOS and the clocked switches at twice the width with the clock driver doubled, on the extracted netlist of the slice with the pull-ups (revision 8291d40, scratch copy, not drawn). The source nodes then carry twice the capacitance, and the memory at slow came back to 7.69 mV with the 0.5 um pull-ups and 3.25 mV with 1 um pull-ups, and the resolve bench at slow found no q transition after the 2 mV decision at either temperature. Not kept, and no ramp run was made on it.

   The cause of the slow moves was the comparator's memory of its last decision, not the settling of a search step (Search step against the comparator's memory, below). With the pull-ups on the source nodes (Comparator memory of its last decision) the ramp at slow, on the extracted netlist with the pull-ups and the old 0.3 um keepers (scratch run), gave 12.58 and 14.86 mV at seeds 1 and 2, with moves of both signs from -12.58 to +9.77 mV (seed 1), no reversal, a model agreement of 99 and 100% and a code difference of 1 and 0. Drawn, with the 0.5 um keepers (ramp runs of revision ff24d0b), the drift is 12.58 and 12.34 mV at slow, 2.74 and 2.96 mV at fast and 1.07 and 0.63 mV at tt. Open at slow.

Search step against the comparator's memory
   Each step of the trip search sets the input 0.75 ns before the clock edge (0.625 periods after the edge before) and reads the decision just before the edge after. The question was whether the signal lines, the ladder taps or the comparator's inner nodes still carry the step at -40 C. Scratch runs of flash_core on the extracted slice answered it, at seed 1 of the corner's mismatch, with copy 0 of every tap enabled and the ramp bench's fine load (relative tolerance 3e-4). The step runs held the input and stepped it as the search does, by 4 mV and 2 mV bisection steps, a 31.25 mV move to the next tap, a 172 mV jump to the top tap, the low cycle (470 mV down) and the return to tap 1, each held 10 to 50 cycles (149 cycles at slow and 149 at tt). Each deviation below is the node's value at the comparator's sampling instant of the first edge after the change, less its value at the same instant at the end of the hold. The lines and taps are read where the comparator clock (clkc) of the tap-8 slice crosses half the supply, 0.50 ns after the clock pin at slow and 0.31 ns at tt, which is 1.25 ns and 1.06 ns after the input change. The inner nodes of the slices of taps 1, 8 and 15 are read at the start of their evaluation (clkc at a tenth of the supply).

   =====================================================================  ==================  ==================
   Node, worst step                                                       slow (mV)           tt (mV)
   =====================================================================  ==================  ==================
   voutp less voutn, at the comparator clock                              0.018               0.010
   voutp less voutn, at the clock pin edge (0.75 ns after the change)     0.24                0.14
   slice input (voutp less voutn less its tap pair), taps 1, 8 and 15     0.019               0.017
   tap pair (tap k less tap 16 - k)                                       0.004               0.013
   any single tap, first cycle and the 9 after it                         0.022               0.026
   ibias (gate of the follower current sources)                           0.044               0.042
   drainp less drainn                                                     0.4                 0.3
   sourcep less sourcen, first edge after a change of decision            33 to 40            12 to 15
   outp less outn, first edge after a change of decision                  6.4 to 9.5          0.4 to 0.5
   =====================================================================  ==================  ==================

   The input path is settled well under the 0.5 mV resolution at the sampling instant after every step, the low cycle included. The lines settle with a time constant of about 0.12 ns, and no tap shows a slow mode above 0.02 mV over 50 cycles, so the ladder's 45 ns mode is not excited measurably with 15 slices firing. The bias node recovers over about 20 cycles, but it moves the followers and replicas together. The latch's source nodes, which nothing resets, and the outputs hold the last decision instead. Once the decisions stop changing they are back within about 1 mV on the next edge, so the memory reaches back one decision. At slow the reset phase is also short, because clkc rises 0.50 ns after the rising clock edge but falls 0.79 to 0.83 ns after the falling edge, which leaves 0.67 to 0.71 ns of reset (0.81 ns at tt).

   The trip runs bisected copy 0 of taps 1 and 8 to 0.25 mV with four step patterns, on the slow process at 1.2 V and 27 C (288 cycles) and at the corner's 1.08 V and -40 C (372 cycles). In the search's pattern the step before each probe lies 31.25 mV below it, so the slice has just decided 0, as it has in the ramp's search, where each probe follows a lower probe or the low cycle. The other patterns set the probe 1.0 ns before the edge, put a decision of 1 before it, or hold the probe for four cycles after that decision of 0 and read the last.

   ========================================================  ===========  ===========  ===========  ===========
   Trip point (mV), copy 0, seed 1                           tap 1, 27 C  tap 1, slow  tap 8, 27 C  tap 8, slow
   ========================================================  ===========  ===========  ===========  ===========
   after a 0, input 0.75 ns before the edge (the search)     -227.375     -256.125     3.375        0.125
   after a 0, input 1.0 ns before the edge                   -227.375     -256.375     3.375        0.125
   after a 1, input 0.75 ns before the edge                  -213.875     -221.6 (a)   13.125       31.375
   input held four cycles, last decision                     -213.625     -221.625     12.375       32.125
   memory, trip after a 1 less trip after a 0                13.5         34.5         9.75         31.25
   move of the search's trip point from 27 C to slow                      -28.75                    -3.25
   ========================================================  ===========  ===========  ===========  ===========

   (a) In the last four steps of that bisection the cycle before the probe (-224.25 mV) itself followed a decision of 1 and decided 0, so the records bound the trip point after a 1 between -224.5 and -221.5 mV, and the held run puts it at -221.625 mV.

   With the input held, the decisions alternate 1010 on every cycle over a band from the trip point after a 0 to that after a 1. The band is 9.75 to 13.5 mV wide at 27 C and 31 to 35 mV, about one LSB, at slow, so a held step does not give a single trip point there. The search reads the lower edge of that band. The band widens downward at tap 1 and upward at tap 8, so the search's trip point moves by -28.75 mV at tap 1 and -3.25 mV at tap 8, close to the largest move of the sign-off run, -27.25 mV at tap 1 of seed 1 (on its selected copy, which need not be copy 0). Setting the input 1.0 ns before the edge changed no trip point by more than one 0.25 mV step, in agreement with the scratch ramp run of attempt 3 of Drift above 4 mV. The drift at slow is therefore the comparator's own memory (section Reversals at slow), and the input path has no share in it above 0.02 mV.

   The search's timing is kept. A step needs one cycle, and holding it longer settles nothing further. The input must not be moved earlier than 0.75 ns before the edge. At slow it is already changed while clkc of the cycle before is still high, and in the step run the outputs of that cycle's decisions came 0.9 of the supply apart only 0.78 to 1.24 ns after its edge, so an earlier change can reach a marginal decision of the probe before. The memory itself was removed by the pull-ups of the latch's source nodes (Comparator memory of its last decision).

KLU stopped the ramp bench at its first operating point
   With ``.option klu`` (about 10% less time a cycle at slow), a trial run of the ramp bench stopped on a singular-matrix warning at a noise node (#noi) of the PSP devices in the first operating-point attempt, which ngspice then solves by gmin stepping as it does with the default solver. Fix: the bench let that warning alone through, and every other singular matrix still stopped the run. On the extracted slice the same first attempt names a latch node (xlatch_reset_pulse, xlatch_state of slice 0), and the clean-clone run of revision 895acd8 lost both ramp runs at tt on it. Fix: a singular matrix is let through wherever it stands only when the next line starts gmin stepping and the stepping completes (spice.Screen); any other stops the run.

Operating points of the drawn slice with KLU
   With the slice drawn with the source pull-ups (revision 8291d40), the operating points of the ramp bench's loads failed at tt seed 2 and at slow seeds 1 and 2: gmin and source stepping failed on singular matrices (latch and noise nodes of slice 59, a tap, a slice input) and the transient operating point stopped on a timestep too small, and the fast run of seed 2 stopped 87 ns into its transient on a timestep too small. The devices of that netlist are those of a scratch copy of the earlier extracted slice with the pull-ups and keepers added, whose four runs at tt and slow passed; only the extracted capacitances differ, so the failures follow KLU's ordering and pivots. Neither iteration limits of 500 and 50 steps (itl1, itl6), nor a 1 TOhm shunt at every node, nor a nodeset of every output latch helped. With the default sparse solver in both loads all six short decks passed their operating points without a singular matrix, but in the clean-clone CI run of revision 1d92a1c the whole circuit's first transient at slow seed 2 (-40 C) failed its operating point, its transient fallback included. The same deck, loaded alone with every slice enabled, converged at once by dynamic gmin stepping with KLU and needed the transient fallback with the sparse solver. Fix: the short deck runs the sparse solver and the whole circuit KLU, as it did before the redraw. The nodesets are kept, so that no enabled latch starts at its metastable point. ngspice's own stepping can also start without a singular matrix before it, when the first attempt does not converge, and then meet singular steps; such a stepping is judged by whether it completes (spice.Screen, tests/test_ramp.py). The kickback, convert and power decks passed their operating points with KLU on the drawn slice at every corner.

Operating point at -40 C found only by the transient fallback
   With the trip search on the short deck, the whole circuit is loaded a second time at the corner. At slow seed 1 its first operating point found a singular matrix at xlatch_state of slice 0, every gmin and source stepping failed, and ngspice then solved it by its transient operating point ('Transient op finished successfully'). The bench stopped on the warning (ramp bench at slow on revision 5477770). Fix: spice.Screen lets the warning through when the search ends in any of ngspice's solutions (gmin stepping, source stepping or the transient operating point), and stops the run otherwise.

Trip points of the whole circuit at a relative tolerance of 3e-4
   The ramp bench searches every copy on the short deck and then bisects the 15 selected copies again on the whole circuit. At tt seed 1 the whole circuit at 3e-4 put the selected trip points 0.25 to 2.75 mV (mean 1.7 mV) below their calibration on the short deck (scratch run of the ramp bench on the short-deck search of revision 5477770), where the same conditions should give the same point, so ramp.drift_max_mv read 2.75 mV at tt against 1.25 mV when both were measured on the whole circuit. Scratch runs of copy 0 of taps 1, 5, 8 and 15 on the whole circuit (tt, seed 1, extracted slice), against the short deck at 3e-4:

   ===================================  ===============  ===============  ===============  ===============
   Whole circuit                        tap 1 (mV)       tap 5 (mV)       tap 8 (mV)       tap 15 (mV)
   ===================================  ===============  ===============  ===============  ===============
   1e-4                                 +0.75            -0.75            -0.25            -0.75
   1.5e-4                               -0.25            -1.25            -0.75            -0.75
   2e-4                                 -0.25            -1.25            -0.75            -1.25
   3e-4                                 -1.25            -1.75            -1.25            -1.75
   3e-4, trapezoidal integration        -1.25            +1.25            +0.25            -1.75
   3e-4, chgtol 1e-15                   +1.25            -1.75            -0.75            -1.25
   3e-4, maximum step 50 ps             -1.25            -1.25            -1.25            -2.25
   3e-4, input 1 ns before the edge     -0.75            -0.75            -0.75            -1.25
   ===================================  ===============  ===============  ===============  ===============

   The short deck at 1e-4 gave -81.72, 6.39 and 204.68 mV at taps 5, 8 and 15, within 0.5 mV of the whole circuit at 1e-4. The cost bench (copy 0 of every tap on the short deck, copy 0 of taps 1, 5, 8, 11 and 15 on the whole circuit, each at the corner's own supply and temperature) measured these moves from 1e-4 to 3e-4:

   ==============================  ====================  ====================
   Deck                            tt, mean / most (mV)  slow, mean / most (mV)
   ==============================  ====================  ====================
   short deck                      +0.34 / 0.51          -2.63 / 3.59
   whole circuit                   -1.8 / 2.5            -3.2 / 4.0
   ==============================  ====================  ====================

   The whole circuit at 3e-4 also made the ramp's codes: a scratch run of the ramp bench at tt with the whole circuit at 1e-4 (both seeds) gave no reversal, 100% model agreement and a drift of 0.75 mV, where 3e-4 had given 1 reversal, 98% and 2.75 mV at seed 1. Fix: both decks run at 1e-4, because only 1e-4 keeps a trip point within the 0.5 mV step of the searches, and the search conditions on the slow process (1.2 V and 27 C) were not measured apart. A cycle then costs about 1.5 times as much (607 against 409 Newton iterations at tt, cost bench), and a ramp run about 2,800 to 3,000 s of CPU with the machine loaded, which takes it past the 45 minutes planned for a run (Simulation time, Ramp run past 45 minutes at 1e-4).

Short deck firing every slice
   The short deck enables every slice through its en_copy parameters, and the search changed only the enables that differ from its last pattern, starting from none enabled. Its first pattern therefore set the 15 enables of that pattern and left the other 45 slices firing through the whole search, where one slice a tap was meant, as in a conversion. It was found in reading the search for the cost of its cycles. Fix: the first pattern sets all 60 enables (tests/test_ramp.py, with a recording session). With one slice a tap firing, the calibration trip points moved from those of the CI run of revision 00e14c1 by 0.0 mV on average, with no slope over the taps (at most 0.012 mV a tap) and by 1.53 mV at most at one copy, and 73 of 75 taps kept their selected copy (ramp runs of the working tree after revision 0196b2d, five runs), so the kick of 60 slices no longer moves the selection as it did in the first cut.

Decision read while the slice was still deciding
   At slow, q of some slices had not settled 1.25 ns after the edge in the first cycle, and the bench stopped. A slice that close to its trip point decides within the bisection's own resolution. Fix: such a decision is taken as it stands and counted (unsettled_reads).

Simulation time
---------------

d_cosim cut the truncation tolerance
   With d_cosim in the circuit, ngspice reduces trtol from 7 to 1 for the whole circuit, which doubled the time of the ramp bench (15 s against 7.6 s a cycle at tt). Fix: ``set xtrtol=7`` in the convert deck and the ramp bench.

Transient of the flash core six times slower than planned
   With ``.tran 10p`` the maximum step of a flash-core transient is 10 ps. A print step of 100 ps (200 ps in the ramp bench) lifts that cap. A 12 ns piece of the power deck at tt took 103 s at a relative tolerance of 1e-4 and 64 s at 1e-3, with 0.5% between their supply powers, against 85 s with trapezoidal integration, 78 s with trtol of 20 and 101 s with KLU. Fix: the ramp bench runs its staircase at a relative tolerance of 1e-3. The power and kickback decks keep 1e-4 for their mV and uW figures, and the convert deck returned to 1e-4 (see Conversion).

Kickback run near the default time limit
   The kickback bench (97 cycles, all 60 slices firing, relative tolerance 1e-4) took 24 to 28 minutes with the whole sign-off run on the machine, near the 30 minutes that a run gets by default. Fix: the bench is allowed 45 minutes. With the 3 pF taps it runs a 15-firing block and two 66-cycle 60-firing blocks, about 45 to 50 minutes of wall time alone, and is allowed 90.

CI past 90 minutes
   The clean-clone CI run of revision b3b86f7 took 1 h 36 min on eight cores and 35,723 s of CPU. The six ramp runs (352 to 454 cycles, 3,200 to 4,000 s each) set its length, because the trip search bisected every candidate on the whole circuit. Fix: every copy is searched on the short deck (38 cycles and more, the copies of a tap pattern at once), the ramp runs before the corner search and centres its brackets (65 to 73 corner cycles in place of up to 173 at slow), kickback counts its blocks from the ladder's measured time constant with a 16-cycle line block, convert and kickback use KLU, and power runs at 3e-4 with KLU. The table of runs is in the README (Verification).

Ramp run past 45 minutes at 1e-4
   With both decks at 1e-4 (Trip points of the whole circuit at a relative tolerance of 3e-4) a ramp run takes about 210 to 250 cycles at 11 to 13 s a cycle with eight runs on the machine, so it is given 80 minutes, and the kickback bench at slow and fast, whose tap blocks kept 1e-4, 70. Both are above the 45 minutes planned for a run, and CI is above its 45 minutes. Open: a cheaper cycle of the whole circuit, where 91% of the CPU is the evaluation of its 3,035 compiled devices at every Newton iteration (cost bench). Trapezoidal integration in the ramp bench was tried and not kept (next section).

Trapezoidal integration in the ramp bench
   The cost of a flash-core cycle follows its Newton iterations, so trapezoidal integration was tried in place of gear at the same 1e-4. On a 12-cycle piece of the whole circuit at tt (scratch run of revision dae21fb, 15 slices firing) it took 437 iterations, 90 accepted and 26 rejected time points a cycle, against 607, 123 and 45 with gear, and the same piece with ``itl4=5`` gave the same counts, so every rejection is one of truncation error and none of convergence. Copy 0 of every tap on the short deck, and of taps 1, 5, 8, 11 and 15 on the whole circuit, bisected as the ramp bench does (scratch runs), moved against gear at 5e-5 by:

   ==========================  ====================  ====================
   Setting                     tt, most (mV)         slow, most (mV)
   ==========================  ====================  ====================
   gear 1e-4, short deck       0.51                  1.03
   trap 1e-4, short deck       0.51                  0.51
   trap 2e-4, short deck       1.02                  1.03
   gear 1e-4, whole circuit    0                     0.5
   trap 1e-4, whole circuit    0.5                   0.5
   ==========================  ====================  ====================

   The ramp bench with both decks at trapezoidal 1e-4 (scratch runs of the working tree after dae21fb, extracted slice, ten runs on the eight cores) then gave, tt seeds 1 and 2 and slow seeds 1 and 2 against the CI run of revision b76c1cf: model agreement 97, 99, 62 and 66% against 100, 100, 67 and 70%, model code difference 1, 1, 2 and 2 against 0, 0, 2 and 1, reversals 0, 0, 27 and 25 against 0, 0, 31 and 24, drift 1.75, 1.09, 25.25 and 15.38 mV against 0.55, 0.59, 24.63 and 16.38 mV, in 2,172, 2,119, 2,643 and 2,417 s of CPU against 2,966, 3,104, 3,321 and 3,125 s. On the short deck the calibration trip points of the other copies moved by -2.0 to +1.0 mV against gear (tt seed 1, 28 candidates), and the drift at tt, where search and corner share their conditions, grew from 0.55 to 1.75 mV, so trapezoidal integration does not hold the ramp's figures. Not kept: the ramp bench stays on gear at 1e-4.

   Tried again once the source pull-ups had removed the comparator's memory. The short deck at trapezoidal 1e-4 gave calibration trip points within one 0.5 mV search step of gear (rms 0.27 and 0.35 mV over 25 and 24 candidates, tt and slow seed 1, scratch runs) and the same selected copy at 29 of 30 taps, in 16 to 18 s a cycle against 21 to 27 s. The whole circuit at trapezoidal 1e-4 (ramp runs of the working tree after revision 0196b2d, short deck on gear, six runs at once) gave every locked ramp row as gear did in the CI run of revision 00e14c1: 16 codes, no reversal, model agreement 100, 100, 100, 99, 99 and 100% and a largest difference of 0, 0, 0, 1, 1 and 0 codes (tt, slow and fast, seeds 1 and 2), with the corner trip points within 0.86 mV of gear but one copy (1.51 mV, slow seed 2), at 13 to 15 s a cycle against 19 to 20 s. Kept: both decks integrate trapezoidally at 1e-4.

Kickback and conversion at trapezoidal 1e-4
   The kickback bench ran its tap blocks at 3e-4 at tt and at 1e-4 at slow and fast, the tolerance chosen in the deck by the supply, and the 60-firing line kick was no longer printed. Scratch runs of the kickback bench with every transient at trapezoidal 1e-4 and with gear at 5e-5 (working tree after revision dae21fb, extracted slice) against the CI run of revision b76c1cf gave these tap figures:

   ===========================  ======================  ======================  ======================
   Setting                      tt peak / left (mV)     slow peak / left (mV)   fast peak / left (mV)
   ===========================  ======================  ======================  ======================
   gear 5e-5                    1.299 / 0.0742          not finished            2.031 / 0.1318
   trapezoidal 1e-4             1.295 / 0.0746          0.746 / 0.0705          2.033 / 0.1330
   gear 1e-4 (slow, fast)       not run                 0.751 / 0.0690          1.999 / 0.1304
   gear 3e-4 (tt)               1.242 / 0.0768
   trapezoidal 3e-4             1.264 / 0.0771          0.647 / 0.0678          1.880 / 0.1319
   ===========================  ======================  ======================  ======================

   The 15-firing line kick read 4.96, 2.38 and 7.58 mV at trapezoidal 1e-4, 5.03, 2.61 and 7.85 mV at gear 5e-5 and 4.84, 2.46 and 7.57 mV at gear 1e-4 (tt, slow, fast). The 60-firing tap block took 83, 75 and 80 accepted time points a cycle at trapezoidal 1e-4 against 77 (gear 3e-4), 100 and 105 (gear 1e-4), and the line block 71 to 78 against 96 to 106. The convert bench at trapezoidal 1e-4 gave the same 64 codes, ENOB and aperture as gear at every corner. Fix: the kickback and convert decks integrate trapezoidally at 1e-4 at every corner, the kickback deck again saves the signal lines in its 60-firing run and prints line_cm_60_mv and line_dm_60_mv, and the kickback time-out is 60 minutes. In the clean-clone CI run of revision 08269f9 a kickback run took 1,281 to 1,705 s and a convert run 704 to 796 s of CPU, against 1,841 to 2,578 and 1,216 to 1,375 s in that of revision b76c1cf, and CI 1 h 21 min against 1 h 29 min. The ramp runs (2,946 to 3,374 s) keep CI above its 45 minutes (Ramp run past 45 minutes at 1e-4).

CI past 120 minutes on a slower machine
   The first clean-clone CI run of revision e13db53 was stopped at 71 minutes. On its machine (eight cores, Intel Xeon at 2.0 GHz under KVM) a convert run took 1,186 to 1,402 s and a kickback run 2,214 to 3,055 s against 649 to 734 and 1,124 to 1,611 s in the CI run of revision 1d92a1c, and a ramp run went at 16 to 28 s a cycle on the whole circuit and about 39 s on the short deck, so its first ramp run could not end inside its 70-minute time-out. A convert run alone on that machine took 1,166 s, so the machine is slower and not merely shared. Fix: time-outs from these runs (ramp 110, kickback 70, model 30 and convert 35 minutes). The CI run of revision 00e14c1 then passed with every miss on the pending list, in 8,451 s of wall time and 53,015 s of CPU, its ramp runs taking 88 to 93 minutes. That is past the 120 minutes within which CI must end. Fix: the short deck fires one slice a tap as intended (Short deck firing every slice), both decks of the ramp bench integrate trapezoidally (Trapezoidal integration in the ramp bench), the corner search starts from the ramp step and takes 49 cycles in place of 65, the transfer is taken at 7 levels in place of 13, and ``make check`` runs the tests and the slice's configuration beside the core's. In the clean-clone CI run of revision 5ee0809 a ramp run took 197 to 203 cycles and 3,149 to 3,485 s of CPU (53 to 58 minutes of wall time), and ``make check`` 6,032 s of wall time and 38,906 s of CPU, 19 minutes inside the 120. Open: the plan's 45 minutes and 20,000 s. The sixth ramp run waits for the first kickback run to end, about 40 minutes in, because the locked rows start resolve, kickback, energy and convert first. The next levers are the kickback bench's second input condition as a bench of its own, so that the sixth ramp run starts when convert ends, and a fine search without its low cycles, which the memory row (at most 0.5 mV) would then have to carry.

Decks without a thread count
   The first decks did not set ``num_threads``, so the thread count of a run was left to the build. Fix: every deck sets ``num_threads=1``.

Power measure read a vector that was not saved
   ``.meas ... par()`` in the power deck needs its expression vector, which the deck's ``save`` line dropped, so the measure failed. Fix: the supply power is computed in the control block from the saved supply current.

Supply of the flash core left floating
   With vdd and vss at the end of the 128 ports of flash_core, every device inside it was wired to a node named ``{vdd}`` in place of the supply, because ngspice 45 takes a node past the 100th port that shares its name with a parameter as that parameter. The supply delivered no current and the buffer outputs sat at -0.68 V (power deck, tt). A small deck with 100 and more ports showed the same. Fix: vdd and vss lead the port list of flash_core.

Model
-----

Save lines cut short
   The first model run failed on 'no vector xbuffer5.voutp', because ngspice cut a save line of several hundred names short without a warning. Fix: names are saved 16 to a command.

A two-point ac sweep of one point
   ``ac lin 2 1e6 f`` returned a single frequency here, so the attenuation near Nyquist had no second point and the bench stopped. Fix: one ac run a frequency.

Integrated noise in a plot of another name
   The noise plots are numbered on through a session (noise3 and noise4 after a reload), so ``setplot noise2`` failed. Fix: the integrated noise is read from the current plot just after the analysis, which is the integrated one, and must hold one value.

Yield below 90% at slow
   At slow the model gave 89.4% of dies at seed 2 and 96.7% at seed 1 with each copy's drift drawn apart from its offset (scratch run of revision 9b63730, extracted slice), against 90%. The offset run shows that a copy's move from 1.2 V and 27 C to 1.08 V and -40 C grows with its offset (slope 0.15 and 0.23, 40 copies), which is how a comparator whose gain from the input changes with supply and temperature behaves. With the drift fitted to the offset the yield is 84.0 and 94.2% (scratch run of revision 480dcc0), because the taps whose four copies all sit far from the threshold are the ones that move furthest. The tt and fast dies stay above 99% (scratch runs). The circuit cause is the drift above 4 mV of the comparator at slow. Open.

Fault aimed at the model yield
   A clocked switch of 2.5 um in place of 3 um on the minus side, in both schematic and layout, moved the offset mean to 13.2 and 16.3 mV and the model yield at tt to 83.1 and 51.9% (scratch runs). A planted fault must turn a passing item into a failing one, and the yield row already misses at slow, so that slip cannot be caught by it and is not an entry. The circuit fault is instead the input devices at minimum length, caught by the offset bench (11.9 and 16.2 mV against 15 mV), which also lowers the model yield at tt to 99.7 and 91.2% (scratch runs).

Model codes two above the ramp's at slow
   The first clean-clone run with the model comparison (revision 6e98cb6, extracted slice) gave a largest difference of 2 codes at slow at both seeds, where one was expected, and a match of 58 and 62%. On the rising ramp at slow, slices read 1 on one sample and 0 on the next with more overdrive (seed 1, samples 35 and 36: taps 5 and 6 at 27 and 7 mV above their corner trip points), so the transistors' code falls one or two below the model's on every other sample. The model takes the trip points bisected at the corner and holds no memory of the previous decision. The cause is that of Reversals at slow. With the pull-ups of the latch's source nodes the largest difference at slow is 0 and 1 and the agreement 100 and 99% (ramp runs of revision ff24d0b).
