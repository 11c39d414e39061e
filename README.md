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
| benches/ | ngspice decks of the sign-off benches, their fixtures, the d_cosim wrapper of the decoder |
| gieflashselect/ | measurements of the benches, trip search and selection (Python) |
| layout/ | KLayout script of the slice from the kit's PCells (`make layout`) and the script of its PNG (`make layout-png`) |
| sizing/ | device and inverter tables and their generator |
| signoff/ | sign-off configurations of the core (gieflashselect.toml) and the drawn slice (slice.toml), the locked limits and the pending list |
| signoff/crossings/ | the crossings of the supply, temperature and passive corners, run outside CI by `make crossings` |
| tests/ | pytest tests of the measurements, test inputs (cases/) and planted faults (faults/) |
| doc/ | design review, design failures, crossings, the slice layout plot |

## Results

The core's figures below come from the schematic of every block, with the slice's own wiring left out since the slice is drawn, at the corners of the specification: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C), fast (ff, 1.32 V, 105 C). They were read from the run folders of one `make check` of revision 1e4b420 on a clean clone (build/signoff/gieflashselect/spec). Seeds 1 and 2 are the mismatch samples of the rows that have them. That run took 1 h 42 min of wall time and 36,200 s of CPU on eight cores, of which the six ramp runs took 3,710 to 4,120 s each.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| convert_typical, convert_corners | convert.enob (bit) | 3.6 min | 3.88 | 3.94 | 3.90 |
| convert_error | convert.max_error_codes | 1 max | 1 | 1 | 0 |
| | convert.aperture_ns | 0 to 0.6 | 0.253 | 0.500 | 0.166 |
| kickback_peak | kickback.peak_mv | 3 max | 1.56 | 0.90 | 2.44 |
| kickback_settled | kickback.residual_mv | 0.5 max | 0.134 | 0.069 | 0.309 |
| line_kick | kickback.line_cm_15_mv | 2 max | 4.99 (open) | 2.78 (open) | 7.61 (open) |
| | kickback.line_cm_60_mv | | 19.7 | 10.9 | 30.4 |
| resolve_delay | resolve.delay_ns, -40 / 105 C | 0.9 max | | 0.305 / 0.335 | |
| gate_budget | resolve.gate_ns, -40 / 105 C | 0.25 max | | 0.177 / 0.174 | |
| q_settled | resolve.q_latest_ns, -40 / 105 C | 1.5 max | | 1.064 / 1.031 | |
| disabled_energy | energy.disabled_pct | 5 max | | | 1.51 |
| analog_power | power.analog_mw | 7.5 max | 4.34 | | |
| comparator_offset | offset.sigma_mv, seeds 1 / 2 | 15 max | 13.5 / 10.8 | | |
| ramp_codes | ramp.codes_seen, seeds 1 / 2 | 16 min | 16 / 16 | 16 / 16 | 16 / 16 |
| ramp_monotone | ramp.code_reversals, seeds 1 / 2 | 0 max | 0 / 0 | 7 / 2 (open) | 0 / 0 |
| ramp_drift | ramp.drift_max_mv, seeds 1 / 2 | 4 max | 0.75 / 0.25 | 8.75 / 11.75 (open) | 4.75 / 5.25 (open) |
| | ramp.selected_error_max_mv, seeds 1 / 2 | | 12.13 / 16.78 | 13.85 / 14.81 | 10.96 / 17.68 |
| buffer_end_tap | buffer.end_tap_error_mv | 0.5 max | 0.054 | 0.109 | 0.142 |
| buffer_gain | buffer.gain | 0.95 min | 0.978 | 0.975 | 0.978 |
| buffer_headroom | buffer.headroom_v | 0.2 min | 0.460 | 0.250 | 0.695 |
| buffer_vgs | buffer.vgs_v | 0.53 max | | 0.487 | |

The ramp bench searches and selects at 1.2 V and 27 C on the corner's process, then converts at the corner's supply and temperature with those enables. ramp.selected_error_max_mv is the largest distance of a selected trip point from its ideal threshold after calibration, and ramp.drift_max_mv the largest move of a selected trip point from calibration to the corner.

The slice is drawn (layout/slice.py, doc/slice_layout.png) and signed off alone by signoff/slice.toml. The figures of its extracted netlist are below. The core's configuration does not use the drawn slice yet, which stands on the pending list.

| Figure | Value | Run |
|---|---|---|
| size | 29.19 x 10.00 um | `make layout` |
| wiring | 42.3 fF (outp 5.5, outn 5.5, clkc 3.8, inp 2.8, inn 2.7) | `signoff run signoff/slice.toml` |
| decision.delay_ns, tt / slow / fast | 0.240 / 0.337 / 0.296 (0.9 max) | `signoff run signoff/slice.toml` |
| resolve trip point at tap 8, slow, -40 C | -0.02 mV | resolve bench at slow on the extracted slice |
| resolve.delay_ns, q_latest_ns, gate_ns, slow, -40 C | 0.330, 1.337, 0.187 | resolve bench at slow on the extracted slice |
| convert.aperture_ns, enob, max_error_codes, slow | 0.581, 3.81 bit, 1 | convert bench at slow on the extracted slice |

The q window of the slice is 0.285 ns (earliest change of q after the clock edge, energy bench, fast) to 1.06 ns (latest settling with 2 mV overdrive, resolve bench, slow at -40 C), both on the schematic. On the extracted slice q settles up to 1.34 ns after the edge at slow. The crossings of the supply, temperature and passive corners are in doc/crossings.rst. The rows of the model, of the decoder's own bench and of its flow are not built yet. Every open item, with its reason, is in signoff/pending.

## Set-up and use

The project needs `signoff`, the sign-off command of this machine, together with ngspice 45 with libngspice, Icarus Verilog 13, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list (signoff/pending), which is printed by CI. In this revision the core's configuration (signoff/gieflashselect.toml) ends in SIGNOFF OPEN, so the core is not signed off, and the slice's (signoff/slice.toml) ends in SIGNOFF PASS, which is the last sign-off line that `make check` prints.

On a fresh machine two commands do the set-up:

| Command | Does |
|---|---|
| `make convert` | installs the Python packages, builds the decoder for d_cosim and runs the typical conversion (the main job) |
| `make check` | the test command: installs, builds, runs pytest, then `signoff run` on each configuration in signoff/ |

`.ci/run` installs the system packages and calls `make check`.
