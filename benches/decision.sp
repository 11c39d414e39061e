decision: slice clock edge to the comparator decision with 5 mV of overdrive, alternating in sign

.include circuits/slice.spice

.param overdrive=5m vcm=0.6

vsupply vdd 0 {vdd}

* buffer common mode
* one finger of the signal follower at its own current density; the deck reads its level
* from an operating point and sets vcm to it
vlevel level 0 {vincm}
ifollow vdd common 1.93u
xfollow 0 level common common sg13_lv_pmos w=4u l=0.2u ng=1

* signal through the buffer output resistance and load
* positive at odd clock edges and negative at even ones, switching in the low phase
vsignalp signalp 0 pulse({vcm+overdrive/2} {vcm-overdrive/2} {1/fclk} 50p 50p {1/fclk-50p} {2/fclk})
vsignaln signaln 0 pulse({vcm-overdrive/2} {vcm+overdrive/2} {1/fclk} 50p 50p {1/fclk-50p} {2/fclk})
rbufferp signalp inp 250
rbuffern signaln inn 250
xloadp inp 0 cparasitic c=270f
xloadn inn 0 cparasitic c=270f

* centre tap on both references
vtap tap 0 {vcm}
rtapp tap refp 2.7k
rtapn tap refn 2.7k
xdecouplep refp 0 cap_cmim w=36.5u l=36.5u
xdecouplen refn 0 cap_cmim w=36.5u l=36.5u

* clock spine branch
* the 14 other slices on the branch load it with their clock inputs, 1.73 fF each on the
* extracted slice at tt with en low, which stand here as one capacitor
vclock clocksource 0 pulse(0 {vdd} {0.25/fclk} 30p 30p {0.5/fclk-30p} {1/fclk})
rclock clocksource clockin 50
xspinein clockb clockin vdd 0 sg13g2_inv_2
xspine clk clockb vdd 0 sg13g2_inv_4
xwirespine clk 0 cparasitic c=30f
xothers clk 0 cparasitic c=24f

* slice under test, q to the decoder
xslice inp inn refp refn clk vdd q vdd 0 slice
xwireq q 0 cparasitic c=15f

.tran 10p {6/fclk}

.control
set num_threads=1
save vdd common clk q xslice.outp xslice.outn

* common mode from an operating point
op
let level = v(common)
setplot const
let common = op1.level
alterparam vcm = $&common
destroy op1
reset
run

* edges 2 to 5 are judged; the first settles the latch and the references
let half = v(vdd)[0] / 2
let worst = 0
let failed = 0
foreach edge_number 2 3 4 5
  let edge = -1
  let next = -1
  let fall = -1
  let q_level = -1
  meas tran edge when v(clk)=$&half rise=$edge_number > /dev/null
  let following = $edge_number + 1
  meas tran next when v(clk)=$&half rise=$&following > /dev/null
  let sample = next - 20p
  meas tran q_level find v(q) at=$&sample > /dev/null
  if $edge_number % 2 = 1
    meas tran fall when v(xslice.outn)=$&half fall=1 td=$&edge > /dev/null
    let right = q_level gt half
  else
    meas tran fall when v(xslice.outp)=$&half fall=1 td=$&edge > /dev/null
    let right = q_level lt half
  end
  if edge lt 0 | next le edge | fall lt edge | fall - edge gt (next - edge) / 2 | right = 0
    echo "decision: edge $edge_number decided late, wrongly or not at all"
    let failed = failed + 1
  else
    if fall - edge gt worst
      let worst = fall - edge
    end
  end
end

if failed = 0
  let delay_ns = worst * 1e9
  echo "delay_ns = $&delay_ns"
else
  echo "decision: $&failed of 4 decisions failed, no figure"
end
.endc
.end
