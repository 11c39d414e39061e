resolve: slice clock edge to the decision of a 2 mV overdrive at the centre and end taps

.include circuits/slice.spice

.param lsb=31.25m rbuffer=250 rtap=2.7k
.param vcm=0.6 threshold=0 before=0 after=0

vsupply vdd 0 {vdd}

* buffer common mode
* one finger of the signal follower at its own current density; the deck reads its level
* from an operating point and sets vcm to it
vlevel level 0 {vincm}
ifollow vdd common 1.93u
xfollow 0 level common common sg13_lv_pmos w=4u l=0.2u ng=1

* signal through the buffer output resistance and load
* the input moves to its final value in the low phase before the third edge
vsignalp signalp 0 pwl(0 {vcm+before/2} {1.9/fclk} {vcm+before/2} {1.9/fclk+50p} {vcm+after/2})
vsignaln signaln 0 pwl(0 {vcm-before/2} {1.9/fclk} {vcm-before/2} {1.9/fclk+50p} {vcm-after/2})
rbufferp signalp inp {rbuffer}
rbuffern signaln inn {rbuffer}
xgatesp inp 0 cparasitic c=180f
xgatesn inn 0 cparasitic c=180f
xwirep inp 0 cparasitic c=90f
xwiren inn 0 cparasitic c=90f

* ladder taps
vtapp tapp 0 {vcm+threshold/2}
vtapn tapn 0 {vcm-threshold/2}
rtapp tapp refp {rtap}
rtapn tapn refn {rtap}
xdecouplep refp 0 cap_cmim w=36.5u l=36.5u
xdecouplen refn 0 cap_cmim w=36.5u l=36.5u
xwiretapp refp 0 cparasitic c=40f
xwiretapn refn 0 cparasitic c=40f

* clock spine branch with 14 other slice clock inputs
vclock clocksource 0 pulse(0 {vdd} {0.25/fclk} 30p 30p {0.5/fclk-30p} {1/fclk})
rclock clocksource clockin 50
xspinein clockb clockin vdd 0 sg13g2_inv_2
xspine clk clockb vdd 0 sg13g2_inv_4
xwirespine clk 0 cparasitic c=30f
xother1 clk 0 other1 vdd 0 clock_gate
xother2 clk 0 other2 vdd 0 clock_gate
xother3 clk 0 other3 vdd 0 clock_gate
xother4 clk 0 other4 vdd 0 clock_gate
xother5 clk 0 other5 vdd 0 clock_gate
xother6 clk 0 other6 vdd 0 clock_gate
xother7 clk 0 other7 vdd 0 clock_gate
xother8 clk 0 other8 vdd 0 clock_gate
xother9 clk 0 other9 vdd 0 clock_gate
xother10 clk 0 other10 vdd 0 clock_gate
xother11 clk 0 other11 vdd 0 clock_gate
xother12 clk 0 other12 vdd 0 clock_gate
xother13 clk 0 other13 vdd 0 clock_gate
xother14 clk 0 other14 vdd 0 clock_gate

* slice under test, q to the decoder
xslice inp inn refp refn clk vdd q vdd 0 slice
xwireq q 0 cparasitic c=15f

.tran 20p {3.1/fclk}

.control
set num_threads=1
save vdd common clk q xslice.clkc xslice.outp xslice.outn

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
let worst = 0
let latest = 0
let gate_worst = 0
let latch_worst = 0
let failed = 0
let threshold = 0
let low = 0
let high = 0
let test = 0
let trip = 0
let step = 0
let before = 0
let after = 0

foreach tap 8 1 15
  let const.threshold = ($tap - 8) * lsb
  alterparam threshold = $&threshold

  * bracket, then bisect on the final decision
  let const.low = threshold - 20m
  let const.high = threshold + 20m
  let const.step = 0
  while step lt 12
    if step = 0
      let const.test = low
    else
      if step = 1
        let const.test = high
      else
        let const.test = (low + high) / 2
      end
    end
    alterparam before = $&test
    alterparam after = $&test
    reset
    run
    let decision = v(q)[length(v(q)) - 1] gt half
    if step = 0
      if decision
        echo "resolve: trip point below the bracket at tap $tap"
        let const.failed = failed + 1
      end
    else
      if step = 1
        if decision = 0
          echo "resolve: trip point above the bracket at tap $tap"
          let const.failed = failed + 1
        end
      else
        if decision
          let const.high = test
        else
          let const.low = test
        end
      end
    end
    destroy all
    let const.step = step + 1
  end
  let const.trip = (low + high) / 2
  let trip_mv = (trip - threshold) * 1000
  echo "trip_tap{$tap}_mv = $&trip_mv"

  * one lsb on the other side, then 2 mV beyond the trip point
  foreach sign 1 -1
    let const.before = trip - ($sign) * lsb
    let const.after = trip + ($sign) * 2m
    alterparam before = $&before
    alterparam after = $&after
    reset
    run
    let edge = -1
    let clocked = -1
    let fall = -1
    let settle = -1
    meas tran edge when v(clk)=$&half rise=3 > /dev/null
    meas tran clocked when v(xslice.clkc)=$&half rise=1 td=$&edge > /dev/null
    if $sign gt 0
      meas tran fall when v(xslice.outn)=$&half fall=1 td=$&edge > /dev/null
      meas tran settle when v(q)=$&half rise=1 td=$&edge > /dev/null
    else
      meas tran fall when v(xslice.outp)=$&half fall=1 td=$&edge > /dev/null
      meas tran settle when v(q)=$&half fall=1 td=$&edge > /dev/null
    end
    if edge lt 0 | clocked lt 0 | fall lt 0 | settle lt 0
      echo "resolve: no decision at tap $tap, sign $sign"
      let const.failed = failed + 1
    else
      if fall - edge gt worst
        let const.worst = fall - edge
      end
      if settle - edge gt latest
        let const.latest = settle - edge
      end
      if clocked - edge gt gate_worst
        let const.gate_worst = clocked - edge
      end
      if settle - fall gt latch_worst
        let const.latch_worst = settle - fall
      end
    end
    destroy all
  end
end

if failed = 0
  let delay_ns = worst * 1e9
  let q_latest_ns = latest * 1e9
  let gate_ns = gate_worst * 1e9
  let latch_ns = latch_worst * 1e9
  echo "delay_ns = $&delay_ns"
  echo "q_latest_ns = $&q_latest_ns"
  echo "gate_ns = $&gate_ns"
  echo "latch_ns = $&latch_ns"
else
  echo "resolve: $&failed searches or decisions failed, no figures"
end
.endc
.end
