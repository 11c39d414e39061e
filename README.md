# gieflashselect

gieflashselect is a 4-bit, 500 MS/s flash ADC hard macro on IHP SG13G2 for motor-drive and GaN inverter controllers, where it quantizes the shunt-current signal for cycle-by-cycle peak-current control and overcurrent protection. Sixty small sense-amplifier comparators sit four on each of the 15 taps of a resistor ladder. The trip point of every comparator is measured, the copy nearest the ideal threshold at each tap is enabled, and the other 45 are clock-gated, so the linearity comes from selection rather than from large devices. A ones-counting decoder turns the 60 gated decisions into the output code, so the order of the comparators and any bubble in the thermometer code do not matter.

The analog core is hand-written SPICE on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors, sized from gm/ID and delay tables swept in ngspice (sizing/). The decoder is synthesisable SystemVerilog (rtl/decoder.sv) and runs inside ngspice through d_cosim with Icarus Verilog.

## Block diagram

```
            refp  refn                       ibias
              |     |                          |
          +---v-----v---+   vtop  +--------+   |
 vinp --->| input_buffer|-------->| ladder |   |       clk
 vinn --->| PMOS source |<--------| 16 x   |   |        |
          | followers,  |   vbot  | rppd,  |   |   +----v----+
          | replicas    |         | taps   |   |   | spine   |  sg13g2_inv_2, 4 x inv_4
          +--+------+---+         | t1-t15 |   |   +----+----+
       voutp |      | voutn       +---+----+   |        |
             v      v                 | taps   |        |
          +--------------------------------------------------+
          | 60 slices, four a tap:  comparator <- clock_gate <- en[s]
          |                         output_latch -> q[s]      |
          +---------------------------+----------------------+
                                      | q[59:0]
                                  +---v-----+
                         rst_n -->| decoder |--> code[5:0]
                                  +---------+
```

Slice s = 4(k - 1) + j serves tap k (1 to 15) as its copy j (0 to 3). Its reference pair takes tap k and tap 16 - k, so its threshold is (k - 8) LSB.

## Ports

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 500 MHz sample clock |
| vinp, vinn | analog input | 0.2 V common mode, 0.5 Vpp differential full scale (LSB 31.25 mV) |
| refp, refn | analog input | ladder references at the input level, 0.325 V and 0.075 V |
| ibias | analog input | 17 uA drawn out of the bias diode of the buffer |
| en[59:0] | input | one enable bit a slice |
| rst_n | input | decoder reset, synchronous, active low |
| q[59:0] | output | latched slice decisions, the calibration port |
| code[5:0] | output | ones count, valid LATENCY rising edges after its capture |

## Files

| Path | Contents |
|---|---|
| circuits/ | input_buffer, ladder, comparator, clock_gate, output_latch, slice, flash_core |
| rtl/decoder.sv | pipelined Wallace-tree ones counter |
| benches/ | ngspice decks of the sign-off benches, their fixtures, the d_cosim wrapper of the decoder, the decoder's Icarus testbench and reset test |
| gieflashselect/ | measurements of the benches, trip search and selection, the model and its characterisation bench (model.py, characterisation.py), the runners of the decoder's Icarus benches (`make logic`) and of its flow, the datasheet plots (Python) |
| flow/ | the decoder's stock OpenROAD flow (flow/run.sh, `make flow`), its constraints and its timing script |
| layout/ | KLayout script of the slice from the kit's PCells (`make layout`) and the script of its PNG (`make layout-png`) |
| sizing/ | device and inverter tables and their generator |
| signoff/ | sign-off configurations of the core (gieflashselect.toml) and the drawn slice (slice.toml), the locked limits and the pending list |
| signoff/crossings/ | the crossings of the supply, temperature and passive corners, run outside CI by `make crossings` |
| tests/ | pytest tests of the measurements and of the make targets, test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review, design failures, crossings, the slice layout plot, the plots of the run records (`make plots`) |

## Results

The core's figures below come from `make check` of revision 5ee0809 on a clean clone with an empty HOME (build/signoff/gieflashselect/spec), with the extracted slice drawn with the source pull-ups (circuits and layout of revision 8291d40), at the corners of the specification: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C), fast (ff, 1.32 V, 105 C). Every bench that instantiates a slice simulated the slice's extracted netlist (Magic, capacitance only), and the input buffer, ladder, clock spine and decoder are simulated from their schematics and RTL. The sign-off table labels these rows "met on the schematic" all the same. Seeds 1 and 2 are the mismatch samples of the rows that have them. The core's configuration ended in SIGNOFF OPEN, every row that failed standing in signoff/pending, and the slice's in SIGNOFF PASS.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| convert_typical, convert_corners | convert.enob (bit) | 3.6 min | 3.91 | 3.90 | 3.90 |
| convert_error | convert.max_error_codes | 1 max | 1 | 1 | 0 |
|  | convert.aperture_ns | 0 to 0.6 | 0.253 | 0.457 | 0.166 |
| kickback_peak | kickback.peak_mv | 3 max | 1.35 | 0.80 | 2.11 |
| kickback_settled | kickback.residual_mv | 0.5 max | 0.081 | 0.071 | 0.143 |
| line_kick | kickback.line_cm_15_mv | 2 max | 4.86 (open) | 2.32 (open) | 8.04 (open) |
|  | kickback.line_cm_60_mv |  | 20.15 | 9.44 | 31.42 |
| resolve_delay | resolve.delay_ns, -40 / 105 C | 0.9 max |  | 0.367 / 0.403 |  |
| gate_budget | resolve.gate_ns, -40 / 105 C | 0.25 max |  | 0.201 / 0.198 |  |
| q_settled | resolve.q_latest_ns, -40 / 105 C | 1.5 max |  | 1.415 / 1.391 |  |
|  | resolve.spine_ns, -40 / 105 C |  |  | 0.268 / 0.270 |  |
| q_input_delay_latest | resolve.latest_margin_ns (1.740 less resolve.q_pin_latest_ns, 1.683 / 1.661), -40 / 105 C | 0 min |  | 0.057 / 0.079 |  |
| disabled_energy | energy.disabled_pct | 5 max |  |  | 1.64 |
|  | energy.spine_ns |  |  |  | 0.121 |
| q_input_delay_earliest | energy.earliest_margin_ns (energy.q_pin_earliest_ns, 0.474, less 0.470) | 0 min |  |  | 0.004 |
| analog_power | power.analog_mw | 7.5 max | 4.59 |  |  |
| comparator_offset | offset.sigma_mv, seeds 1 / 2 | 15 max | 10.7 / 12.0 |  |  |
| ramp_codes | ramp.codes_seen, seeds 1 / 2 | 16 min | 16 / 16 | 16 / 16 | 16 / 16 |
| model_agreement | ramp.model_match_pct (model given the trip points bisected on the transistors at the corner), seeds 1 / 2 | 97 min | 100 / 100 | 100 / 99 | 99 / 100 |
| model_code_difference | ramp.model_max_code_diff (same trip points), seeds 1 / 2 | 1 max | 0 / 0 | 0 / 1 | 1 / 0 |
| model_yield | model.yield_pct, seeds 1 / 2 | 90 min | 100 / 99.6 | 83.4 / 87.3 (open) | 99.7 / 99.5 |
| nyquist_enob (stretch) | model.enob_nyquist_p10 (bit), seeds 1 / 2 | 3.5 min | 3.84 / 3.81 | 3.62 / 3.64 | 3.84 / 3.81 |
|  | model.inl_p90_lsb, seeds 1 / 2 |  | 0.412 / 0.429 | 0.623 / 0.603 | 0.414 / 0.443 |
|  | model.drift_sigma_mv, model.drift_slope, seeds 1 / 2 |  | 0 | 4.51, 0.21 / 4.18, 0.14 | 1.37, -0.03 / 1.42, -0.02 |
|  | model.cpu_s, seeds 1 / 2 |  | 211 / 186 | 495 / 482 | 350 / 370 |
| ramp_monotone | ramp.code_reversals, seeds 1 / 2 | 0 max | 0 / 0 | 0 / 0 | 0 / 0 |
| ramp_drift | ramp.drift_max_mv, seeds 1 / 2 | 4 max | 1.07 / 1.17 | 13.25 / 13.34 (open) | 3.07 / 2.38 |
|  | ramp.selected_error_max_mv, seeds 1 / 2 |  | 5.85 / 12.56 | 6.36 / 11.02 | 3.83 / 14.09 |
|  | ramp.cycles, seeds 1 / 2 |  | 197 / 197 | 197 / 203 | 203 / 197 |
|  | ramp.cpu_s, seeds 1 / 2 |  | 3,331 / 3,312 | 3,149 / 3,289 | 3,485 / 3,389 |
| buffer_end_tap | buffer.end_tap_error_mv | 0.5 max | 0.054 | 0.109 | 0.142 |
| buffer_gain | buffer.gain | 0.95 min | 0.978 | 0.975 | 0.978 |
| buffer_headroom | buffer.headroom_v | 0.2 min | 0.460 | 0.250 | 0.695 |
| buffer_vgs | buffer.vgs_v | 0.53 max |  | 0.487 |  |
| decoder_bench, decoder_vectors | decoder.failures, decoder.checked_vectors | 0 max, 10,000 min | 0, 13,037 |  |  |
| decoder_reset | decoder.unknown_outputs | 0 max | 0 |  |  |
| decoder_route | flow.route_violations | 0 max | 0 |  |  |
| decoder_setup, decoder_hold | flow.setup_slack_ns, flow.hold_slack_ns (worst of slow and fast) | 0 min | 0.190, 0.123 |  |  |
| decoder_power (stretch) | flow.power_mw |  | 9.60 |  |  |

The buffer rows simulate no slice, so they are schematic figures. resolve.delay_ns, like the slice's decision.delay_ns, is the time from the slice clock edge to the first fall of the deciding comparator output through vdd/2. At that instant both outputs are still falling together (0.52 to 0.54 V at slow), so neither bench measures the decision itself. In the waveforms of the resolve runs above the outputs come vdd/2 apart 0.827 to 0.853 ns after the slice clock at -40 C and 0.841 to 0.853 ns at 105 C (read from the bench's records outside the bench, no row judges it). The ramp bench searches and selects at 1.2 V and 27 C on the corner's process, then converts at the corner's supply and temperature with those enables. ramp.selected_error_max_mv is the largest distance of a selected trip point from its ideal threshold after calibration, and ramp.drift_max_mv the largest move of a selected trip point from calibration to the corner. A ramp run takes 197 to 203 cycles, of which 38 are on the short deck, where one slice a tap fires at a time. Both of its loads integrate trapezoidally at a relative tolerance of 1e-4 (Design failures, section Trapezoidal integration in the ramp bench), the short deck on the sparse solver and the whole circuit on KLU, where each load's operating points converge on the redrawn slice. The corner search bisects each selected trip point in three steps within the ramp step at which the slice first decides 1, widened by a sixth of that step either side, so ramp.drift_max_mv is resolved to 0.84 mV. The model bench prints each copy's move from 1.2 V and 27 C to the corner as model.drift_sigma_mv (the spread left about the fit on the copy's offset) and model.drift_slope.

Against the last CI run before the pull-ups (revision 08269f9, the same benches on the slice without them) the slow corner changed most: code reversals 31 and 24 to 0 and 0, model agreement 67 and 70% to 100 and 99%, the largest model code difference 2 and 1 to 0 and 1, the drift 24.63 and 16.38 mV to 12.58 and 12.34 mV (ramp runs of revision ff24d0b, gear integration), and the aperture 0.581 to 0.457 ns. The model yield at slow went from 94.2 and 84.0% to 83.4 and 87.3%, because the drift left is each copy's offset moving with supply and temperature, which the pull-ups do not touch. The tap kick rose from 1.29, 0.75 and 2.03 mV to 1.35, 0.80 and 2.11 mV (tt, slow, fast) and the signal-line kick from 4.96, 2.38 and 7.58 mV to 4.86, 2.32 and 8.04 mV, and q settles 0.06 ns later at slow, since a 2 mV decision no longer borrows overdrive from the decision before it (Design failures, Resolve time without the memory). The ENOB at tt fell from 3.95 to 3.91 bit with one code of error.

The same benches on the schematic of the slice without the pull-ups (clean-clone run of revision 1e4b420) gave 0 reversals at tt, 7 and 2 at slow, a drift of 0.75 / 0.25, 8.75 / 11.75 and 4.75 / 5.25 mV, an aperture of 0.500 ns at slow and a signal-line kick of 4.99, 2.78 and 7.61 mV.

The slice is drawn (layout/slice.py, doc/slice_layout.png) and signed off alone by signoff/slice.toml: DRC, LVS, extraction, the decision and memory rows, and two planted faults. The memory bench (benches/memory.sp) bisects the trip point of a slice after a decision of 1 and after a decision of 0, each held for its cycle, with the decision before taken strong (30 mV) or marginal (0.5 mV past its own trip point), and prints the largest magnitude of the difference.

| Figure | Value | Run |
|---|---|---|
| size | 29.19 x 10.00 um | `make layout` |
| wiring | 43.2 fF (outp 5.6, outn 5.6, clkc 4.2, sourcep 1.9, sourcen 1.9) | `signoff extract signoff/slice.toml slice`, revision 8291d40 |
| decision.delay_ns, tt / slow / fast | 0.258 / 0.362 / 0.313 (0.9 max) | `signoff run signoff/slice.toml` in the CI run of revision 5ee0809 |
| memory.memory_mv, tt / slow / fast | 0.015 / 0.103 / 0.029 (0.5 max) | same |
| memory.memory_mv with the planted fault, tt / slow / fast | 2.75 / 15.32 / 1.39 | same |
| resolve trip point at tap 8, slow, -40 / 105 C | -0.02 / 0.06 mV | resolve bench, same run |

Before the pull-ups of the latch's source nodes the memory was 2.72, 15.03 and 1.38 mV (memory bench on the extracted slice of revision 590767f). An equaliser across the two nodes left 3 to 6 mV at slow, so each node is pulled to vdd in reset by a second finger of the output's reset PMOS (Design failures, Comparator memory of its last decision).

The plots in doc/ other than the slice layout are drawn by `make plots` from the run folders of a sign-off run (RUNS, by default build/signoff/gieflashselect/spec). The committed ones were drawn from the clean-clone CI run of revision 5ee0809, on the extracted slice (`make plots RUNS=...`, with RUNS that run's build/signoff/gieflashselect/spec).

| Plot | Contents |
|---|---|
| ramp_tt.png, ramp_slow.png, ramp_fast.png | code against the differential input on the 100-cycle ramp, seeds 1 and 2, with the ideal staircase |
| convert_spectrum.png | spectrum of the 64 converted samples in dBFS at each corner, with convert.enob (bins below -60 dBFS are not drawn) |
| kickback_taps_tt.png, kickback_taps_slow.png, kickback_taps_fast.png | deviation of each tap from its quiet level over the measured cycles of the block with the larger peak, 60 slices firing |
| kickback_lines.png | common-mode kick of the signal lines against their level before each edge, 15 slices firing |
| model_dies.png | share of model dies within an INL and an ENOB at each corner and seed, the 90% points and the limits 0.6 LSB and 3.6 bit |

The q window of the extracted slice is 0.353 ns (earliest change of q after the slice clock edge, energy bench, fast) to 1.415 ns (latest settling with 2 mV overdrive, resolve bench, slow at -40 C). From the clk pin, through the clock spine loaded as in flash_core (the inv_2, the clkb wire and four inv_4 branches of 15 slice clock inputs), it is 0.474 to 1.683 ns. Both benches read the q input delays of flow/decoder.sdc and print the margin by which they cover the window, judged by the rows q_input_delay_earliest and q_input_delay_latest. The crossings of the supply, temperature and passive corners are in doc/crossings.rst (one `make crossings` of revision 2cf9d83, with the extracted slice in its resolve, energy and power benches). Every open item, with its reason, is in signoff/pending.

The model (gieflashselect/model.py) takes its parameters from the model bench (gieflashselect/characterisation.py), which simulates at the corner and seed of its run: 24 copies of the input buffer with its ladder and 24 ladders alone with mismatch, 40 extracted slices at the buffered common mode (offset, drift from 1.2 V and 27 C, clock skew), a .noise run of the comparator's input devices and a short run of flash_core with 15 slices firing (kick shift). It then runs 1000 dies from a fixed seed. Its noise figure is an estimate, because ngspice has no periodic noise analysis: the input devices' noise integrated from 1 kHz to 5 GHz at their bias point, 0.70 mV rms at tt referred to the input. Before the pull-ups the model's codes fell away from the ramp's at slow, because the slices there decided with a memory of the cycle before, which the model does not hold (Design failures, Reversals at slow).

The decoder rows come from its Icarus testbench and reset test (benches/decoder_tb.sv, benches/decoder_reset_tb.sv) and from the kit's stock OpenROAD flow (flow/run.sh), in the CI run of revision 5ee0809. The flow timed the routed decoder with its SPEF, which holds one nominal RC corner, at slow and fast, each in its own session, with a 5% derate. Its q[59:0] input delays are 0.470 and 1.740 ns from the clk pin, which cover the q window from the pin above. The worst setup path at slow starts at rst_n. The decoder has 773 cells, 124 of them registers, on a core of 22,290 um2, and draws 9.60 mW at typical and 500 MHz with every q bit toggling in half the cycles, of which the power report puts 4.06 mW in the clock tree and 4.25 mW in the registers. The flow's make lvs fails as installed, so the flow is run to its final layout without LVS. The decoder bench took 132 s of CPU and the flow bench 196 s.

The three planted faults of the core (tests/faults/) are caught in the same CI run, each by its row: the unbalanced bottom replica gives an end-tap error of 1.39, 1.05 and 1.91 mV at tt, slow and fast (buffer_end_tap), the dropped carry 7,456 decoder failures (decoder_bench), and the comparator input devices at minimum length an offset sigma of 13.60 and 15.23 mV (comparator_offset, by 0.23 mV at seed 2 only). That last fault also lowered the model yield at tt to 91.2% at seed 2 before the pull-ups (scratch run of the model bench on the patched copy). Two faults of the slice are caught in its own configuration in the same run: the narrow clock switch of the layout by LVS, and the slice without its source pull-ups (schematic and layout) by comparator_memory.

The datasheet is doc/datasheet.rst.

## Verification

`make check` runs the pytest tests (tests/) and `signoff run` on the core's configuration (signoff/gieflashselect.toml) and on the slice's (signoff/slice.toml) side by side, and prints the log of each (build/check/) once it has ended, the tests first, then the core and the slice. The runs below, with the cycles and CPU that each run printed, come from the clean-clone CI run of revision 5ee0809 on an 8-core machine (Intel Xeon at 2.0 GHz under KVM). A cycle is a period of the 500 MHz clock of the simulated circuit: flash_core for ramp, kickback, convert and power, 40 slices at once for offset, one slice with the clock spine and its 59 other slice clock inputs for resolve, two slices for memory and a few for energy. CPU is that of the run's transients (ngspice's rusage in the decks, the process's own time in the ramp and model commands) with up to eight runs sharing the eight cores. The buffer bench (DC sweeps and a 6 ns step, no clock) and the decoder and flow benches print no cycles.

| Bench | Runs | Cycles a run | CPU a cycle (s) | CPU a run (s) | CPU (s) | Time-out (min) |
|---|---|---|---|---|---|---|
| ramp | 6 | 197 to 203 | 16.0 to 17.2 | 3,149 to 3,485 | 19,955 | 80 |
| kickback | 3 | 157 to 209 | 12.2 to 14.4 | 1,923 to 2,704 | 7,224 | 70 |
| model | 6 | not counted |  | 328 to 874 | 3,600 | 30 |
| convert | 3 | 80.5 | 15.3 to 17.0 | 1,230 to 1,371 | 3,969 | 35 |
| power | 1 | 24.25 | 13.2 | 320 | 320 | 10 |
| offset | 2 | 13.2 | 13.6 to 14.0 | 179 to 185 | 364 | 10 |
| resolve | 2 | 130.2 | 2.47 to 2.87 | 321 to 374 | 695 | 10 |
| energy | 1 | 8.2 | 6.0 | 49 | 49 | 10 |
| buffer | 3 | no clock |  | not printed |  | 10 |
| decoder | 1 | logic only |  | 132 | 132 | 10 |
| flow | 1 | no simulation |  | 196 | 196 | 20 |
| memory (slice) | 3 | 135.2 | 0.79 to 0.89 | 107 to 120 | 342 | 10 |

The kickback CPU is the sum of its line and tap transients. The core's benches that print it took 36,504 s of CPU in all and the memory bench of the slice 342 s. `make check` took 6,032 s (1 h 41 min) of wall time and its child processes 38,906 s of CPU: 5,650 s for the core's rows, 356 s for its planted faults, and the tests and the slice's configuration beside them. That is inside the 120 minutes within which CI must end, by 19 minutes on this machine, and past the plan (at most 20,000 s and 45 minutes, no run above about 2,000 s). A ramp run took 53 to 58 minutes of wall time. The core's rows set the length: signoff starts the runs in the order of the configuration's rows, the locked rows first, so resolve, kickback, energy and convert take the first workers, five ramp runs start as resolve and convert end, and the sixth waits for the first kickback run, about 40 minutes in. Open: CI within the plan (Design failures, CI past 120 minutes on a slower machine).

The ramp runs by phase, cycles and CPU (s), seeds 1 / 2:

| Phase | Deck | tt | slow | fast |
|---|---|---|---|---|
| settling | short | 2, 53 / 56 | 2, 51 / 60 | 2, 72 / 334 |
| coarse | short | 20, 422 / 423 | 20, 423 / 414 | 20, 495 / 425 |
| fine | short | 16, 330 / 322 | 16, 279 / 280 | 16, 322 / 316 |
| warm-up | whole | 4, 55 / 58 | 4, 155 / 239 | 4, 71 / 63 |
| ramp | whole | 100, 1,478 / 1,464 | 100, 1,333 / 1,340 | 100, 1,422 / 1,316 |
| latency | whole | 6, 74 / 73 | 6, 88 / 75 | 6, 79 / 75 |
| corner | whole | 49, 778 / 768 | 49 / 55, 659 / 730 | 55 / 49, 840 / 698 |

The settling phase holds the short deck's first transient and its operating point. The corner phase of slow seed 2 and fast seed 1 extended one bracket (6 cycles).

The cost of a cycle, from the cost bench (`make cost`, signoff/cost/cost.toml: 10 measured cycles of flash_core with the extracted slice after 4 of warm-up, the input stepping over full scale in 10 levels, seed 1, each run in its own load of the corner; the tt run on the working tree before revision 2dbb5e7, the slow run of revision 2dbb5e7), per cycle:

| Load | Tolerance, solver | Slices firing | Newton iterations, tt / slow | Time points accepted, tt / slow | Rejected, tt / slow | CPU (s), tt / slow |
|---|---|---|---|---|---|---|
| r1e3_60 | 1e-3, KLU | 60 | 277 / 282 | 55.5 / 50.2 | 9.8 / 9.7 | 5.6 / 6.1 |
| r3e4_15 | 3e-4, KLU | 15 | 409 / 382 | 81.5 / 73.6 | 26.7 / 24.1 | 9.4 / 8.1 |
| r3e4_60 | 3e-4, KLU | 60 | 431 / 388 | 86.1 / 76.2 | 28.5 / 23.8 | 10.0 / 8.5 |
| r3e4_15_saved | 3e-4, KLU, every node saved | 15 | 409 / 382 | 81.5 / 73.6 | 26.7 / 24.1 | 9.1 / 8.1 |
| r3e4_15_decoder | 3e-4, KLU, decoder in d_cosim | 15 | 418 / 386 | 82.4 / 75.6 | 26.3 / 22.9 | 7.8 / 9.8 |
| r1e4_15 | 1e-4, KLU | 15 | 608 / 548 | 121.4 / 106.0 | 46.3 / 40.5 | 13.6 / 12.5 |
| r1e4_60_sparse | 1e-4, sparse solver | 60 | 634 / 553 | 127.8 / 109.9 | 48.4 / 41.0 | 14.5 / 17.0 |

The matrix load, which evaluates the 3,035 compiled devices (PSP transistors and rppd resistors) at every Newton iteration, is 90 to 92% of a cycle's CPU with KLU and 82 to 85% with the sparse solver, so the CPU follows the iterations. The decoder and the saved vectors add no iteration. The CPU column moves by 20% and more with the load of the machine, and the iterations do not. From 1e-4 to 3e-4 the trip points of copy 0 moved by 0.51 mV at most at tt and 3.59 mV at slow on the short deck, and by 2.5 and 4.0 mV on the whole circuit (five taps), against the 0.5 mV step of the searches.

## Set-up and use

The project needs `signoff`, the sign-off command of this machine, together with ngspice 45 with libngspice, Icarus Verilog 13 in the folder of ngspice, Yosys, KLayout, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list (signoff/pending), which is printed by CI. In this revision the core's configuration (signoff/gieflashselect.toml) ends in SIGNOFF OPEN, so the core is not signed off, and the slice's (signoff/slice.toml) ends in SIGNOFF PASS, which is the last sign-off line that `make check` prints.

On a fresh machine two commands do the set-up:

| Command | Does |
|---|---|
| `make convert` | makes the Python environment, draws the slice, builds the decoder for d_cosim and runs the typical conversion (`signoff sim signoff/gieflashselect.toml convert --corner tt`), the main job |
| `make check` | the test command: makes the same, then runs pytest and `signoff run` on each configuration in signoff/ side by side |

The Python packages of requirements.txt (numpy, matplotlib, pytest) are installed into a virtual environment in build/venv, made by `python3 -m venv`, because Debian's own python3 refuses pip. The environment is made again whenever requirements.txt changes. Every make recipe runs with build/venv/bin first on PATH, so the benches' `python3 -m gieflashselect...` commands use it, and with the folder of ngspice next, because the Icarus Verilog 12 of Debian in /usr/bin cannot compile the decoder. The `signoff` command starts its own Python by an absolute path in isolated mode, so the environment does not reach it. Every target that simulates (convert, check, crossings) first builds what its configurations name: the slice's GDS (build/layout/slice.gds), the decoder image of d_cosim (build/cosim/decoder_cosim.vvp) and the environment. tests/test_make.py checks this on a dry run of make in a copy of the tree without build/.

`.ci/run` installs the Debian packages below with apt-get when it runs as root and they are missing. It then stops if make, patch, ngspice, iverilog, vvp, yosys, klayout, openroad, signoff, python3 or the venv module of python3 is missing, and calls `make check`.

| Package | Used by |
|---|---|
| make | the two set-up commands and the planted faults' builds |
| patch | the tests and the planted faults |
| python3-venv | the Python environment in build/venv (it brings python3) |
