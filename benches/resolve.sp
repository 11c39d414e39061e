resolve: slice clock edge to the first fall of the deciding output and to q, 2 mV overdrive at the centre and end taps, and q from the clk pin

.include circuits/slice.spice
.include benches/slice_fixture.inc

.param lsb=31.25m
.param vcm=0.6 threshold=0 before=0 after=0

vsupply vdd 0 {vdd}

* buffer common mode
* one finger of the signal follower at its own current density; the deck reads its level
* from an operating point and sets vcm to it
vlevel level 0 {vincm}
ifollow vdd common 1.93u
xfollow 0 level common common sg13_lv_pmos w=4u l=0.2u ng=1

* signal, moving to its final value in the low phase before the third edge
vsignalp signalp 0 pwl(0 {vcm+before/2} {1.9/fclk} {vcm+before/2} {1.9/fclk+50p} {vcm+after/2})
vsignaln signaln 0 pwl(0 {vcm-before/2} {1.9/fclk} {vcm-before/2} {1.9/fclk+50p} {vcm-after/2})
xlinep signalp inp 0 signal_line
xlinen signaln inn 0 signal_line

* ladder taps
vtapp tapp 0 {vcm+threshold/2}
vtapn tapn 0 {vcm-threshold/2}
xtapp tapp refp 0 ladder_tap
xtapn tapn refn 0 ladder_tap

* clock spine loaded as in flash_core: the pin's inv_2 drives the clkb wire and four
* branches, the slice's own with 14 other slice clock inputs
vclock clocksource 0 pulse(0 {vdd} {0.25/fclk} 30p 30p {0.5/fclk-30p} {1/fclk})
rclock clocksource clockin 50
xspinein clockb clockin vdd 0 sg13g2_inv_2
xwireclockb clockb 0 cparasitic c=20f
xbranches clockb vdd 0 spine_branches3
xspine clk clockb vdd 0 sg13g2_inv_4
xwirespine clk 0 cparasitic c=30f
xothers clk vdd 0 clock_loads14

* slice under test, q to the decoder
xslice inp inn refp refn clk vdd q vdd 0 slice
xwireq q 0 cparasitic c=15f

.tran 20p {3.1/fclk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd common clockin clk q inp inn xslice.clkc xslice.outp xslice.outn

* vectors that outlive a run are kept in the const plot
op
let level = v(common)
let supply = v(vdd)
setplot const
let common = op1.level
let half = op1.supply / 2
alterparam vcm = $&common
destroy op1
let lsb = 31.25m
let threshold = 0
let low = 0
let high = 0
let test = 0
let trip = 0
let steps_done = 0
let row = 0
let before = 0
let after = 0

* every probe, in order
let probe_tap = vector(36)
let probe_step = vector(36)
let probe_level = vector(36)
let probe_q = vector(36)
let probe_decision = vector(36)
let probe_vsup = vector(36)

let runs = 0
foreach tap 8 1 15
  let const.threshold = ($tap - 8) * lsb
  alterparam threshold = $&threshold

  * both ends of a 40 mV bracket, then ten bisection steps on the final decision
  let const.low = threshold - 20m
  let const.high = threshold + 20m
  let const.steps_done = 0
  while steps_done lt 12
    if steps_done = 0
      let const.test = low
    else
      if steps_done = 1
        let const.test = high
      else
        let const.test = (low + high) / 2
      end
    end
    alterparam before = $&test
    alterparam after = $&test
    reset
    run
    rusage trantime >> usage.txt
    let last = length(v(q)) - 1
    let decision = v(q)[last] gt half
    let const.probe_tap[row] = $tap
    let const.probe_step[row] = steps_done
    let const.probe_level[row] = test
    let const.probe_q[row] = v(q)[last]
    let const.probe_decision[row] = decision
    let const.probe_vsup[row] = v(vdd)[last]
    if steps_done gt 1
      if decision
        let const.high = test
      else
        let const.low = test
      end
    end
    destroy all
    let const.runs = const.runs + 1
    let const.steps_done = steps_done + 1
    let const.row = row + 1
  end
  let const.trip = (low + high) / 2

  * one lsb on the other side, then 2 mV beyond the trip point; q ends at the digit in the name
  foreach digit 1 0
    let const.before = trip - (2 * $digit - 1) * lsb
    let const.after = trip + (2 * $digit - 1) * 2m
    alterparam before = $&before
    alterparam after = $&after
    reset
    run
    rusage trantime >> usage.txt
    let vin = v(inp) - v(inn)
    let clkc = v(xslice.clkc)
    let outp = v(xslice.outp)
    let outn = v(xslice.outn)
    let vsup = v(vdd)
    let pin = v(clockin)
    wrdata resolve_tap{$tap}_q{$digit}.txt pin clk clkc outp outn q vin vsup
    destroy all
    let const.runs = const.runs + 1
  end
end

* clock cycles simulated
let simulated = const.runs * 3.1
echo "cycles = $&simulated"

* probe table, one row a probe
setplot new
let probe = vector(36)
let tap = const.probe_tap
let step = const.probe_step
let level = const.probe_level
let q = const.probe_q
let decision = const.probe_decision
let vsup = const.probe_vsup
setscale probe
wrdata resolve_probes.txt tap step level q decision vsup
.endc
.end
