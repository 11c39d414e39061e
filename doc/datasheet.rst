gieflashselect datasheet
========================

gieflashselect is a 4-bit, 500 MS/s flash ADC hard macro for IHP SG13G2. It quantizes a differential input of 0.5 Vpp full scale (LSB 31.25 mV) at a 0.2 V common mode, for the shunt-current loop of motor-drive and GaN inverter controllers.

The input is buffered by PMOS source followers, whose replicas set the ends of a 16-segment rppd ladder. Each of the 15 ladder taps is served by four small sense-amplifier comparators, 60 slices in all. The trip point of every slice is measured once, and at each tap only the slice nearest the ideal threshold is enabled through its en bit. The other 45 slices are clock-gated and hold q at 0. The 60 latched decisions q[59:0] go to a pipelined ones-counting decoder, so the order of the slices and a bubble in the thermometer code do not matter. The linearity comes from the selection and not from large devices: the comparators have an offset sigma of about 12 mV before selection.

Block diagram
-------------

::

                refp  refn                        ibias
                  |     |                           |
              +---v-----v---+  vtop  +--------+     |
     vinp --->| input       |------->| ladder |     |         clk
     vinn --->| buffer      |<-------| 16 rppd|     |          |
              | followers,  |  vbot  | taps   |     |     +----v----+
              | replicas    |        | t1-t15 |     |     | spine   |
              +--+-------+--+        +---+----+     |     +----+----+
           voutp |       | voutn         |                   |
                 v       v               v                   v
              +-----------------------------------------------------+
              | 60 slices, four a tap: clock gate <- en[s]          |
              |                        comparator -> latch -> q[s]  |
              +---------------------------+-------------------------+
                                          | q[59:0]
                                     +----v----+
                            rst_n -->| decoder |--> code[5:0]
                                     +---------+

Slice s = 4(k - 1) + j is copy j (0 to 3) of tap k (1 to 15). Its reference pair takes taps k and 16 - k, so its ideal threshold is (k - 8) LSB referred to the input.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - clk
     - input
     - sample clock, 500 MHz, sampled on the rising edge
   * - vinp, vinn
     - analog input
     - differential input at a 0.2 V common mode
   * - refp
     - analog input
     - top ladder reference at the input level, 0.325 V
   * - refn
     - analog input
     - bottom ladder reference at the input level, 0.075 V
   * - ibias
     - analog input
     - 17 uA drawn out of the buffer's bias diode
   * - en[59:0]
     - input
     - slice enables, one bit a slice, static during conversion
   * - rst_n
     - input
     - decoder reset, synchronous, asserted low
   * - q[59:0]
     - output
     - latched slice decisions, read for calibration
   * - code[5:0]
     - output
     - ones count of q, 0 to 15 in normal operation

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Sample rate
     - 500 MS/s
   * - Input common mode
     - 0.2 V
   * - Differential full scale
     - 0.5 Vpp
   * - Bias current
     - 17 uA

The corners of the sign-off runs are tt (tt devices, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 105 C). The resolve bench also runs the slow corner at 105 C. The crossings of supply, temperature and passive corners outside these three are in doc/crossings.rst.

Electrical characteristics
--------------------------

Figures are the minimum and maximum over the three corners and, where the bench draws mismatch, seeds 1 and 2. The typical figure is tt at seed 1. The source column says whether a figure comes from the model, from the schematic or from a netlist with the extracted slice. Every figure is from the clean-clone CI run of revision 5ee0809 (build/signoff/gieflashselect/spec of that clone). The time for the comparator outputs to come vdd/2 apart was read from that run's resolve records by a one-off script, and no row judges it. Their slice netlists were extracted from the slice drawn with the source pull-ups, while the input buffer, ladder, clock spine and decoder were simulated from their schematics and RTL. The model rows compare or use the model bench's Monte Carlo of 1000 dies a run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - ENOB, low-frequency sine
     - 3.90
     - 3.91
     - 3.91
     - bit
     - 3.6 min
     - extracted
   * - Largest code error on the sine
     - 0
     - 1
     - 1
     - code
     - 1 max
     - extracted
   * - Codes seen on the 100-cycle ramp
     - 16
     - 16
     - 16
     - 
     - 16 min
     - extracted
   * - Code reversals on the ramp
     - 0
     - 0
     - 0
     - 
     - 0 max
     - extracted
   * - Drift of a selected trip point to the corner
     - 1.07
     - 1.07
     - 13.34
     - mV
     - 4 max
     - extracted
   * - Selected trip point from its threshold after calibration
     - 3.83
     - 5.85
     - 14.09
     - mV
     - 
     - extracted
   * - Model codes equal to the ramp's, the model given the trip points bisected on the transistors at the corner
     - 99
     - 100
     - 100
     - %
     - 97 min
     - extracted and model
   * - Largest model code difference on the ramp, same trip points
     - 0
     - 0
     - 1
     - code
     - 1 max
     - extracted and model
   * - Comparator offset sigma, 40 copies, tt
     - 10.7
     - 10.7
     - 12.0
     - mV
     - 15 max
     - extracted
   * - Tap kick, 60 slices firing, peak
     - 0.80
     - 1.35
     - 2.11
     - mV
     - 3 max
     - extracted
   * - Tap kick left at the next edge
     - 0.071
     - 0.081
     - 0.143
     - mV
     - 0.5 max
     - extracted
   * - Signal-line kick, 15 slices firing
     - 2.32
     - 4.86
     - 8.04
     - mV
     - 2 max
     - extracted
   * - Follower gain
     - 0.975
     - 0.978
     - 0.978
     - 
     - 0.95 min
     - schematic
   * - End-tap error against the followers
     - 0.054
     - 0.054
     - 0.142
     - mV
     - 0.5 max
     - schematic
   * - Follower current-source headroom
     - 0.250
     - 0.460
     - 0.695
     - V
     - 0.2 min
     - schematic
   * - Follower gate-source voltage, slow
     - 
     - 0.487
     - 
     - V
     - 0.53 max
     - schematic
   * - Analog power, tt, 500 MS/s
     - 
     - 4.59
     - 
     - mW
     - 7.5 max
     - extracted
   * - Disabled slice energy against enabled, fast
     - 
     - 1.64
     - 
     - %
     - 5 max
     - extracted
   * - Model dies passing, of 1000
     - 83.4
     - 100
     - 100
     - %
     - 90 min
     - model
   * - Model ENOB near Nyquist, 10th percentile
     - 3.62
     - 3.84
     - 3.84
     - bit
     - 3.5 min (stretch)
     - model
   * - Model INL, 90th percentile
     - 0.412
     - 0.412
     - 0.623
     - LSB
     - 
     - model

Rows that miss their limit are open and stand in signoff/pending with their reasons and attempts: the drift at slow, the signal-line kick and the model yield at slow. The comparator's source nodes are pulled to vdd in reset, so a decision no longer biases the next one (memory 0.10 mV at slow on the slice alone). What remains of the drift at slow is each copy's offset moving with supply and temperature, 4.2 to 4.5 mV sigma on the model bench.

The transistor ENOB comes from 64 samples of a coherent full-scale sine of 7 periods (54.7 MHz), after 4 cycles of warm-up and before the decoder latency, 80.5 cycles in all. On 64 samples an ideal 4-bit quantizer reads within 0.09 bit of its ENOB on a long record at every phase and at offsets up to half an LSB, while 32 or 48 samples leave it 0.33 bit off, more than the 0.21 bit by which the slow corner clears 3.6 bit (ideal quantizer through the project's ENOB code, tests/test_convert.py). The fitted aperture delay is resolved to the width of the delays that give the lowest code error, 10 ps at tt, 40 ps at slow (0.561 to 0.601 ns) and 24 ps at fast (scratch runs of the convert bench on revision 0f44c52, extracted slice).

Model INL is the largest distance of a selected trip point from its ideal threshold at the corner, in LSB, with no gain or offset correction. A model die passes with an ENOB of 3.6 bit or more from a coherent sine of 127 cycles in 4096 samples and an INL of 0.6 LSB or less. The Nyquist ENOB uses 2039 cycles, the buffer's attenuation at that frequency from an ac run and the sampling skew of the slices from the spine.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Aperture delay, clk pin to effective sample
     - 0.166 to 0.457 ns (0.253 at tt), 0.6 max
     - convert bench, extracted
   * - Slice clock to the first comparator output at vdd/2, 2 mV, slow (both outputs still falling together)
     - 0.367 / 0.403 ns at -40 / 105 C, 0.9 max
     - resolve bench, extracted
   * - Slice clock to the comparator outputs vdd/2 apart, 2 mV, slow
     - 0.853 / 0.853 ns at -40 / 105 C
     - resolve bench records, read outside the bench, extracted
   * - Slice clock to clocked devices, slow
     - 0.201 / 0.198 ns, 0.25 max
     - resolve bench, extracted
   * - q earliest change after the slice clock
     - 0.353 ns
     - energy bench, fast, extracted
   * - q latest settling after the slice clock
     - 1.415 / 1.391 ns at -40 / 105 C, 1.5 max
     - resolve bench, slow, extracted
   * - Clock spine, clk pin to slice clock
     - 0.121 ns at fast, 0.268 / 0.270 ns at slow, -40 / 105 C
     - energy bench and resolve bench, spine loaded as in flash_core, schematic spine
   * - q earliest change after the clk pin
     - 0.474 ns
     - energy bench, fast, extracted
   * - q latest settling after the clk pin
     - 1.683 / 1.661 ns at -40 / 105 C
     - resolve bench, slow, extracted
   * - Decoder latency
     - 5 rising edges of clk
     - rtl/decoder.sv

q changes within its window after each rising edge of clk and is captured by the decoder on the next rising edge. The decoder's q input delays are 0.470 ns earliest and 1.740 ns latest from the clk pin (flow/decoder.sdc), which cover the q window timed from the pin. The rows q_input_delay_earliest (energy bench, fast) and q_input_delay_latest (resolve bench, slow) hold the constraints to these benches. code[5:0] holds the ones count of the q captured LATENCY rising edges earlier. rst_n clears the pipeline synchronously, and code reads 0 for the edges after its release until the first captured q comes through.

Calibration
-----------

Calibration is done once, at power-up conditions (1.2 V and about 27 C), through en[59:0] and q[59:0], with clk running at 500 MHz and a DC input from the controller's DAC. Decisions are not valid straight after power-up, because the bias of the input buffer and the ladder taps settle some time after the supply has come up, and a calibration begun before they have settled measures trip points against unsettled taps. Calibration must therefore start only once the taps have settled. That settling time is not characterised.

1. Set every en bit to 1. Step the input from -262 mV to +262 mV in 8 mV steps, one step a cycle after three cycles of warm-up, and record q[59:0] at each step. The step at which q[s] turns to 1 brackets the trip point of slice s to 8 mV.
2. Enable one slice a tap (the copy whose bracket is nearest the threshold) and wait four cycles. With 15 slices firing the trip points sit a few mV away from those of step 1, so correct the brackets by a line fitted on the end taps first.
3. Bisect the trip points of the enabled slices together, five steps within a bracket of 8 mV either side of each corrected value. A round has one cycle with the input below every bracket, then one cycle a slice with the input at its probe, in rising order, and q[s] is read just before the clock edge after its probe. A bracket is moved out up to three times when the trip point lies outside it. Where another copy of a tap is predicted within half a staircase step plus twice the spread of the correction of the best bisected one, it is bisected too (two such copies at most).
4. At each tap k, enable the bisected copy whose trip point is nearest (k - 8) x 31.25 mV, and clear the other 45 en bits.

The ramp bench (gieflashselect/ramp.py) does not run this procedure cycle for cycle. It measures the trip point of every copy at 1.2 V and 27 C on the corner's process on a short deck of the same netlist, in which each slice's input pair carries its own offset source in series with the signal lines. The four copy patterns (one slice a tap, as in a conversion) fire in turn, so 15 slices are bisected at once: five coarse steps of each pattern, then four fine steps of the two nearest candidates of each tap, each probe after a cycle below its bracket as in step 3. A load of the whole circuit at the corner then converts a 100-cycle ramp with the chosen enables and bisects the 15 selected trip points again in three steps, each within the ramp step at which the ramp first trips it, widened by a sixth of that step either side. Both loads integrate trapezoidally at a relative tolerance of 1e-4 and are checked to draw the same mismatch. The selection must be repeated when the supply or temperature of operation moves the trip points by more than the drift given above.

Power
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Power
     - Source
   * - Buffer and ladder
     - 3.35 mW
     - buffer bench, tt, schematic
   * - Slices and clock spine, 15 enabled
     - 1.24 mW
     - analog total less buffer and ladder
   * - Analog total, tt, 500 MS/s
     - 4.59 mW
     - power bench, extracted
   * - Decoder, typical, 500 MHz
     - 9.60 mW
     - flow bench, routed decoder, every q bit toggling in half the cycles

An enabled slice takes 203.9 fJ a cycle and a disabled one 3.3 fJ at fast and 105 C (energy bench, extracted). Of the decoder's 9.60 mW, the flow's power report puts 4.06 mW in the clock tree and 4.25 mW in the 124 registers.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - Slice
     - 291.9
     - drawn, 29.19 x 10.00 um (slice_layout.png)
   * - 60 slices
     - 17,514
     - drawn slice times 60, no spacing
   * - Tap capacitors, 15 x 3 pF cap_cmim
     - about 31,000
     - 44.7 um squares with 1 um spacing, estimated
   * - Input buffer
     - about 6,000
     - 2,414 um2 of gate times 2.5 for diffusion and wiring, estimated
   * - Ladder
     - about 1,000
     - 16 rppd segments of 4 x 9 um, estimated
   * - Decoder core
     - 22,290
     - flow bench, 773 cells at 62% utilisation

The core is estimated at about 78,000 um2. Only the slice is drawn. The cap_cmim capacitors lie between Metal5 and TopMetal1 and could be placed over the slices and the decoder, which would remove most of their share.

Noise
-----

The comparator noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench runs a .noise analysis of the comparator's four input devices (sizes taken from circuits/comparator.spice) at the buffered common mode, with their drains held at vdd/2 and their drain currents sensed differentially, and integrates the input-referred noise from 1 kHz to 5 GHz, which stands for an integration over about 0.1 ns. Referred to the ADC input through the follower gain, it is 0.70 mV rms at tt and 0.58 to 0.92 mV over the corners (model bench, same CI run). The model draws this noise for every decision, at calibration and in conversion.

Plots
-----

The plots are drawn by ``make plots RUNS=...`` from the run folders of the clean-clone CI run of revision 5ee0809.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ramp_tt.png, ramp_slow.png, ramp_fast.png
     - code against input on the 100-cycle ramp, seeds 1 and 2, extracted
   * - model_dies.png
     - share of model dies within an INL and an ENOB, with the 90% points, model
   * - convert_spectrum.png
     - spectrum of the converted sine at each corner, extracted
   * - kickback_taps_tt.png, kickback_taps_slow.png, kickback_taps_fast.png
     - tap deviation with 60 slices firing, extracted
   * - kickback_lines.png
     - common-mode kick on the signal lines, extracted
   * - slice_layout.png
     - the drawn slice

.. image:: ramp_tt.png
.. image:: model_dies.png
.. image:: convert_spectrum.png
.. image:: kickback_taps_fast.png
.. image:: kickback_lines.png
.. image:: slice_layout.png
