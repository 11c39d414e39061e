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

Figures from the schematic with estimated wire loads (no layout yet), at the corners of the specification: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C), fast (ff, 1.32 V, 105 C). They come from the sign-off run `signoff run signoff/gieflashselect.toml` of this revision (`make check`), whose report is build/signoff/gieflashselect/report.json.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| convert_typical, convert_corners | convert.enob (bit) | 3.6 min | 3.94 | 3.90 | 3.90 |
| convert_error | convert.max_error_codes | 1 max | 1 | 2 (open) | 1 |
| kickback_peak | kickback.peak_mv | 3 max | 1.63 | 0.92 | 2.61 |
| kickback_settled | kickback.residual_mv | 0.5 max | 0.126 | 0.065 | 0.284 |
| resolve_delay | resolve.delay_ns, -40 / 105 C | 0.9 max | | 0.339 / 0.359 | |
| disabled_energy | energy.disabled_pct | 5 max | | | 2.25 |
| analog_power | power.analog_mw | 7.5 max | 3.01 | | |
| ramp_codes, ramp_monotone | ramp.codes_seen, ramp.code_reversals, seeds 1 / 2 | 16 min, 0 max | 16, 0 / 16, 0 | no figure (open) | 16, 0 / no figure (open) |
| buffer_end_tap | buffer.end_tap_error_mv | 0.5 max | 0.054 | 0.109 | 0.142 |
| buffer_gain | buffer.gain | 0.95 min | 0.978 | 0.975 | 0.978 |
| buffer_headroom | buffer.headroom_v | 0.2 min | 0.460 | 0.250 | 0.695 |
| buffer_vgs | buffer.vgs_v | 0.55 max | | 0.487 | |
| comparator_offset | offset.sigma_mv, seeds 1 / 2 | 15 max | 13.7 / 15.8 (open) | | |

The q window of the slice is 0.275 ns (earliest change of q after the clock edge, energy bench, fast) to 1.17 ns (latest settling with 2 mV overdrive, resolve bench, slow at -40 C). The rows of the model, of the decoder's own bench and of its flow are not built yet. Every open item, with its reason, is in signoff/pending.

## Set-up and use

The project needs `signoff`, the sign-off command of this machine, together with ngspice 45 with libngspice, Icarus Verilog 13, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list (signoff/pending), which is printed by CI. This revision ends in SIGNOFF OPEN, so it is not signed off.

On a fresh machine two commands do the set-up:

| Command | Does |
|---|---|
| `make convert` | installs the Python packages, builds the decoder for d_cosim and runs the typical conversion (the main job) |
| `make check` | the test command: installs, builds, runs pytest, then `signoff run` on each configuration in signoff/ |

`.ci/run` installs the system packages and calls `make check`.
