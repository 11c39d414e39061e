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
   A skewed NAND into a NOR latch with stacked PMOS took 0.5 ns at tt and 0.93 ns at slow and 105 C to set, and a NAND3 set-reset form about 0.45 ns. Fix: matched sense NANDs that pulse a weak cross-coupled pair through 1 um NMOS, 0.42 to 0.83 ns from the deciding comparator output to q. This is still over the 0.15 ns of the timing budget, which is open.

Clock gate over its budget at slow
   The NAND and driver take 0.18 ns from the clock pin to the comparator clock at slow, against 0.15 ns in the timing budget. Open. The resolve row itself is met (0.36 ns at slow against 0.9 ns).

Comparator offset above the limit at one seed
   The offset bench gave 13.73 mV at seed 1 and 15.77 mV at seed 2 (40 copies each, tt), against 15 mV. The input devices alone give about 13 mV, so the rest comes from the latch, the clocked devices and the reset devices, whose split was not measured. Open, with the row on the pending list.

Bench control blocks misread
   In an ngspice control block ``>`` inside ``let`` redirects output to a file, so every bracket check of the resolve bench failed. Fix: ``gt``, ``lt``, ``ge`` and ``le``. Vectors kept across runs vanished because each run opens a new plot. Fix: such vectors live in the const plot. A control ``meas`` prints a ``name = value`` line that the sign-off command takes as a figure. Fix: measures are redirected and checked against a preset value.

Decoder in d_cosim
------------------

Codes stuck at 0
   The check deck of the decoder substituted the project root in its own text but not in the included wrapper, whose simulator argument still held ``$ROOT``. ngspice could not open the compiled decoder, warned of 62 inputs against 0, kept running and exited with 0, so every code stayed 0. Fix: the project's scripts and the sign-off command substitute the root in every included file, and the test fails on that warning.

Simulation hung on a missing decoder image
   With the compiled decoder missing, ngspice sometimes slept forever at no CPU load (one run of three). Fix: the test and the ramp bench check that the image exists before starting ngspice.

Sizing tables
-------------

gm/ID low in deep weak inversion at ss and cold
   Below about 1 pA/um the model's gm includes leakage terms, and gm/ID read up to 40% low against the slope of ln ID. Fix: those rows are left out of the tables.

Conversion
----------

Two-code error at slow
   The convert bench gave a largest error of 2 codes at slow (two samples of 64) against 1, while ENOB was 3.90 bit (full sign-off run, schematic). The ideal code is taken from the input at the clock pin's edge, and the conversion samples later: taking the input 0.4 ns after the edge at slow, 0.2 ns at tt and 0.1 ns at fast leaves at most 1 code of error at each corner. The delay is that of the clock spine, the clock gate (0.18 ns at slow) and the buffer. Open. The next step is a faster clock path, so that the delay at slow comes near that at tt.

Ramp bench
----------

Run longer than 45 minutes
   The first ramp bench took about 400 cycles (a 45-cycle settling, six bisection steps on up to 30 candidates) at 7.6 s a cycle alone and 9.8 s a cycle with the whole sign-off run on the machine, so its tt runs were stopped at 45 minutes. Fix: 15 settling cycles, five bisection steps from a 16 mV bracket (0.5 mV), at most 17 candidates. The runs of the CI run that finish take 286 to 341 cycles and 2055 to 2115 s of CPU.

Trip point outside the bisection bracket
   At tt and fast, end-tap trip points with one copy a tap enabled lay more than 8 mV from their staircase bracket, and the search stopped. Fix: a bisection that ends on an edge of its bracket moves to the next bracket beyond it, twice at most.

Trip points beyond the staircase and the brackets
   The trip points shift by up to 16 mV between 60 and 15 slices firing (coarse_shift_max_mv, fast seed 1), more than the 4 mV widening and two 16 mV extensions of a bracket cover, so fast seed 2 stopped in its bisection. At slow, seed 2, slice 56 did not trip below the top of the staircase (+258 mV). Open.

Timestep too small
   With a relative tolerance of 1e-3, one tt run stopped with 'timestep too small' at cycle 287 and the slow run of seed 1 at 47 ns. A tolerance of 1e-4 avoids it in the other benches but costs about 1.6 times the time, more than the 45 minutes of a run allow. Open.

Decision read while the slice was still deciding
   At slow, q of some slices had not settled 1.25 ns after the edge in the first cycle, and the bench stopped. A slice that close to its trip point decides within the bisection's own resolution. Fix: such a decision is taken as it stands and counted (unsettled_reads).

Simulation time
---------------

d_cosim cut the truncation tolerance
   With d_cosim in the circuit, ngspice reduces trtol from 7 to 1 for the whole circuit, which doubled the time of the ramp bench (15 s against 7.6 s a cycle at tt). Fix: ``set xtrtol=7`` in the convert deck and the ramp bench.

Transient of the flash core six times slower than planned
   With ``.tran 10p`` the maximum step of a flash-core transient is 10 ps. A print step of 100 ps (200 ps in the ramp bench) lifts that cap. A 12 ns piece of the power deck at tt took 103 s at a relative tolerance of 1e-4 and 64 s at 1e-3, with 0.5% between their supply powers, against 85 s with trapezoidal integration, 78 s with trtol of 20 and 101 s with KLU. Fix: the convert deck and the ramp bench run at a relative tolerance of 1e-3. The power and kickback decks keep 1e-4 for their mV and uW figures.

Kickback run near the default time limit
   The kickback bench (97 cycles, all 60 slices firing, relative tolerance 1e-4) took 24 to 28 minutes with the whole sign-off run on the machine, near the 30 minutes that a run gets by default. Fix: the bench is allowed 45 minutes.

Decks without a thread count
   The first decks did not set ``num_threads``, so the thread count of a run was left to the build. Fix: every deck sets ``num_threads=1``.

Power measure read a vector that was not saved
   ``.meas ... par()`` in the power deck needs its expression vector, which the deck's ``save`` line dropped, so the measure failed. Fix: the supply power is computed in the control block from the saved supply current.

Supply of the flash core left floating
   With vdd and vss at the end of the 128 ports of flash_core, every device inside it was wired to a node named ``{vdd}`` in place of the supply, because ngspice 45 takes a node past the 100th port that shares its name with a parameter as that parameter. The supply delivered no current and the buffer outputs sat at -0.68 V (power deck, tt). A small deck with 100 and more ports showed the same. Fix: vdd and vss lead the port list of flash_core.
