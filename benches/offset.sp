offset: input-referred offset of 40 slice copies with mismatch

.include circuits/slice.spice
.include benches/slice_fixture.inc

.param vcm=0.6
.param d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0 d8=0 d9=0 d10=0
.param d11=0 d12=0 d13=0 d14=0 d15=0 d16=0 d17=0 d18=0 d19=0 d20=0
.param d21=0 d22=0 d23=0 d24=0 d25=0 d26=0 d27=0 d28=0 d29=0 d30=0
.param d31=0 d32=0 d33=0 d34=0 d35=0 d36=0 d37=0 d38=0 d39=0 d40=0

vsupply vdd 0 {vdd}

* buffer common mode
* one finger of the signal follower at its own current density; the deck reads its level
* from an operating point and sets vcm to it
vlevel level 0 {vincm}
ifollow vdd common 1.93u
xfollow 0 level common common sg13_lv_pmos w=4u l=0.2u ng=1

* clock spine, one inv_2 into three inv_4 branches
vclock clocksource 0 pulse(0 {vdd} {0.25/fclk} 30p 30p {0.5/fclk-30p} {1/fclk})
rclock clocksource clockin 50
xspinein clockb clockin vdd 0 sg13g2_inv_2
xspine1 clk1 clockb vdd 0 sg13g2_inv_4
xspine2 clk2 clockb vdd 0 sg13g2_inv_4
xspine3 clk3 clockb vdd 0 sg13g2_inv_4
xwirespine1 clk1 0 cparasitic c=30f
xwirespine2 clk2 0 cparasitic c=30f
xwirespine3 clk3 0 cparasitic c=30f

* centre tap level
vtap tap 0 {vcm}

* one copy: its own input offset d, signal lines, tap pair and slice
.subckt offset_copy tap clk q vdd vss d=0
vsignalp signalp vss {vcm+d/2}
vsignaln signaln vss {vcm-d/2}
xlinep signalp inp vss signal_line
xlinen signaln inn vss signal_line
xtapp tap refp vss ladder_tap
xtapn tap refn vss ladder_tap
xslice inp inn refp refn clk vdd q vdd vss slice
xwireq q vss cparasitic c=15f
.ends offset_copy

xcopy1 tap clk1 q1 vdd 0 offset_copy d={d1}
xcopy2 tap clk1 q2 vdd 0 offset_copy d={d2}
xcopy3 tap clk1 q3 vdd 0 offset_copy d={d3}
xcopy4 tap clk1 q4 vdd 0 offset_copy d={d4}
xcopy5 tap clk1 q5 vdd 0 offset_copy d={d5}
xcopy6 tap clk1 q6 vdd 0 offset_copy d={d6}
xcopy7 tap clk1 q7 vdd 0 offset_copy d={d7}
xcopy8 tap clk1 q8 vdd 0 offset_copy d={d8}
xcopy9 tap clk1 q9 vdd 0 offset_copy d={d9}
xcopy10 tap clk1 q10 vdd 0 offset_copy d={d10}
xcopy11 tap clk1 q11 vdd 0 offset_copy d={d11}
xcopy12 tap clk1 q12 vdd 0 offset_copy d={d12}
xcopy13 tap clk1 q13 vdd 0 offset_copy d={d13}
xcopy14 tap clk1 q14 vdd 0 offset_copy d={d14}
xcopy15 tap clk2 q15 vdd 0 offset_copy d={d15}
xcopy16 tap clk2 q16 vdd 0 offset_copy d={d16}
xcopy17 tap clk2 q17 vdd 0 offset_copy d={d17}
xcopy18 tap clk2 q18 vdd 0 offset_copy d={d18}
xcopy19 tap clk2 q19 vdd 0 offset_copy d={d19}
xcopy20 tap clk2 q20 vdd 0 offset_copy d={d20}
xcopy21 tap clk2 q21 vdd 0 offset_copy d={d21}
xcopy22 tap clk2 q22 vdd 0 offset_copy d={d22}
xcopy23 tap clk2 q23 vdd 0 offset_copy d={d23}
xcopy24 tap clk2 q24 vdd 0 offset_copy d={d24}
xcopy25 tap clk2 q25 vdd 0 offset_copy d={d25}
xcopy26 tap clk2 q26 vdd 0 offset_copy d={d26}
xcopy27 tap clk2 q27 vdd 0 offset_copy d={d27}
xcopy28 tap clk3 q28 vdd 0 offset_copy d={d28}
xcopy29 tap clk3 q29 vdd 0 offset_copy d={d29}
xcopy30 tap clk3 q30 vdd 0 offset_copy d={d30}
xcopy31 tap clk3 q31 vdd 0 offset_copy d={d31}
xcopy32 tap clk3 q32 vdd 0 offset_copy d={d32}
xcopy33 tap clk3 q33 vdd 0 offset_copy d={d33}
xcopy34 tap clk3 q34 vdd 0 offset_copy d={d34}
xcopy35 tap clk3 q35 vdd 0 offset_copy d={d35}
xcopy36 tap clk3 q36 vdd 0 offset_copy d={d36}
xcopy37 tap clk3 q37 vdd 0 offset_copy d={d37}
xcopy38 tap clk3 q38 vdd 0 offset_copy d={d38}
xcopy39 tap clk3 q39 vdd 0 offset_copy d={d39}
xcopy40 tap clk3 q40 vdd 0 offset_copy d={d40}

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
