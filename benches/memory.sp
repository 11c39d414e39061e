memory: trip point of one slice after a decision of 1 and after a decision of 0, strong and marginal

.include circuits/slice.spice
.include benches/slice_fixture.inc

.param vcm=0.6
.param first1=30m prior1=30m test1=0
.param first2=-30m prior2=-30m test2=0

vsupply vdd 0 {vdd}

* buffer common mode
* one finger of the signal follower at its own current density; the deck reads its level
* from an operating point and sets vcm to it
vlevel level 0 {vincm}
ifollow vdd common 1.93u
xfollow 0 level common common sg13_lv_pmos w=4u l=0.2u ng=1

* clock spine branch with 13 other slice clock inputs, 1.73 fF each on the extracted slice
vclock clocksource 0 pulse(0 {vdd} {0.25/fclk} 30p 30p {0.5/fclk-30p} {1/fclk})
rclock clocksource clockin 50
xspinein clockb clockin vdd 0 sg13g2_inv_2
xspine clk clockb vdd 0 sg13g2_inv_4
xwirespine clk 0 cparasitic c=30f
xothers clk 0 cparasitic c=22.5f

* centre tap level
vtap tap 0 {vcm}

* one slice with its own input history: the first level held for three decisions, then the prior
* and test levels for one each, every level set once the clocked devices are off
.subckt memory_copy tap clk q vdd vss first=0 prior=0 test=0
vsignalp signalp vss pwl(0 {vcm+first/2} {2.85/fclk} {vcm+first/2} {2.85/fclk+50p} {vcm+prior/2}
+ {3.85/fclk} {vcm+prior/2} {3.85/fclk+50p} {vcm+test/2})
vsignaln signaln vss pwl(0 {vcm-first/2} {2.85/fclk} {vcm-first/2} {2.85/fclk+50p} {vcm-prior/2}
+ {3.85/fclk} {vcm-prior/2} {3.85/fclk+50p} {vcm-test/2})
xlinep signalp inp vss signal_line
xlinen signaln inn vss signal_line
xtapp tap refp vss ladder_tap
xtapn tap refn vss ladder_tap
xslice inp inn refp refn clk vdd q vdd vss slice
xwireq q vss cparasitic c=15f
.ends memory_copy

* copy 1 decides 1 before its test, copy 2 decides 0
xcopy1 tap clk q1 vdd 0 memory_copy first={first1} prior={prior1} test={test1}
xcopy2 tap clk q2 vdd 0 memory_copy first={first2} prior={prior2} test={test2}

* q of the prior decision is read at 4.2 periods, of the test decision at the end
.tran 20p {5.2/fclk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd common q1 q2

* vectors that outlive a run are kept in the const plot
op
let level = v(common)
setplot const
let common = op1.level
alterparam vcm = $&common
destroy op1

* phase 0 takes the prior decision with 30 mV, phase 1 with 0.5 mV beyond the trip point
* that phase 0 found for the same history
let strong = 30m
let margin = 5e-4 * (1 - 2 * vector(2))
let trips = vector(2) * 0
let low = trips
let high = trips
let prior = trips
let test = trips
let steps_done = 0
let phase = 0
let row = 0
let probe_phase = vector(52)
let probe_step = vector(52)
let probe_copy = vector(52)
let probe_prior = vector(52)
let probe_level = vector(52)
let probe_before = vector(52)
let probe_q = vector(52)
let probe_vsup = vector(52)
while phase lt 2
  let const.low = vector(2) * 0 - 60m
  let const.high = vector(2) * 0 + 60m
  let const.prior = phase * (trips + margin) + (1 - phase) * strong * (1 - 2 * vector(2))
  let value = prior[0]
  alterparam prior1 = $&value
  let value = prior[1]
  alterparam prior2 = $&value
  let const.steps_done = 0
  while steps_done lt 13
    let const.test = (low + high) / 2
    let value = test[0]
    alterparam test1 = $&value
    let value = test[1]
    alterparam test2 = $&value
    reset
    run
    rusage trantime >> usage.txt
    linearize vdd q1 q2
    let last = length(time) - 1
    let before = floor(last * 4.2 / 5.2 + 0.5)
    let half = v(vdd)[last] / 2
    let index = 0
    foreach copy 1 2
      let const.probe_phase[row] = phase
      let const.probe_step[row] = steps_done
      let const.probe_copy[row] = $copy
      let const.probe_prior[row] = prior[index]
      let const.probe_level[row] = test[index]
      let const.probe_before[row] = v(q$copy)[before]
      let const.probe_q[row] = v(q$copy)[last]
      let const.probe_vsup[row] = v(vdd)[last]
      let decided = v(q$copy)[last] gt half
      let const.high[index] = decided * test[index] + (1 - decided) * high[index]
      let const.low[index] = (1 - decided) * test[index] + decided * low[index]
      let const.row = row + 1
      let index = index + 1
    end
    destroy all
    let const.steps_done = steps_done + 1
  end
  let const.trips = (low + high) / 2
  let const.phase = phase + 1
end

* clock cycles simulated, two slices at once
let simulated = 26 * 5.2
echo "cycles = $&simulated"

* probe table, one row a probe
setplot new
let probe = vector(52)
let stage = const.probe_phase
let step = const.probe_step
let copy = const.probe_copy
let prior_level = const.probe_prior
let test_level = const.probe_level
let q_before = const.probe_before
let q_after = const.probe_q
let vsup = const.probe_vsup
setscale probe
wrdata memory_probes.txt stage step copy prior_level test_level q_before q_after vsup
.endc
.end
