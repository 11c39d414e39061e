offset: input-referred offset of 40 slice copies with mismatch

.include circuits/slice.spice
.include benches/slice_fixture.inc

.param vcm=0.6
.param d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0 d8=0 d9=0 d10=0
.param d11=0 d12=0 d13=0 d14=0 d15=0 d16=0 d17=0 d18=0 d19=0 d20=0
.param d21=0 d22=0 d23=0 d24=0 d25=0 d26=0 d27=0 d28=0 d29=0 d30=0
.param d31=0 d32=0 d33=0 d34=0 d35=0 d36=0 d37=0 d38=0 d39=0 d40=0

vsupply vdd 0 {vdd}

.include benches/offset_copies.inc

* one decision from the reset state, so no earlier decision is remembered
.tran 20p {1.2/fclk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd common q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40

* vectors that outlive a run are kept in the const plot
op
let level = v(common)
let supply = v(vdd)
setplot const
let common = op1.level
let half = op1.supply / 2
alterparam vcm = $&common
destroy op1

* all copies are bisected together, each run steps every copy towards its own trip point
let low = vector(40) * 0 - 80m
let high = vector(40) * 0 + 80m
let test = low
let decided = vector(40) * 0
let steps_done = 0
let row = 0

* every probe, in order
let probe_step = vector(440)
let probe_copy = vector(440)
let probe_level = vector(440)
let probe_q = vector(440)
let probe_decision = vector(440)
let probe_vsup = vector(440)
while steps_done lt 11
  let const.test = (low + high) / 2
  let index = 0
  foreach copy 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
    let value = test[index]
    alterparam d$copy = $&value
    let index = index + 1
  end
  reset
  run
  rusage trantime >> usage.txt
  let index = 0
  let last = length(time) - 1
  foreach copy 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
    let const.decided[index] = v(q$copy)[last] gt half
    let const.probe_step[row] = steps_done
    let const.probe_copy[row] = $copy
    let const.probe_level[row] = test[index]
    let const.probe_q[row] = v(q$copy)[last]
    let const.probe_decision[row] = decided[index]
    let const.probe_vsup[row] = v(vdd)[last]
    let const.row = row + 1
    let index = index + 1
  end
  destroy all
  let const.high = decided * test + (1 - decided) * high
  let const.low = (1 - decided) * test + decided * low
  let const.steps_done = steps_done + 1
end

* clock cycles simulated, the 40 copies at once
let simulated = steps_done * 1.2
echo "cycles = $&simulated"

* probe table, one row a probe
setplot new
let probe = vector(440)
let step = const.probe_step
let copy = const.probe_copy
let level = const.probe_level
let q = const.probe_q
let decision = const.probe_decision
let vsup = const.probe_vsup
setscale probe
wrdata offset_probes.txt step copy level q decision vsup
.endc
.end
