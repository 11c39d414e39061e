energy: energy a cycle of an enabled and a disabled slice, and the earliest change of q

.include circuits/slice.spice

.param lsb=31.25m rbuffer=250 rtap=2.7k
.param vcm=0.4 swing=0.25

* supplies, one each for the slices and clock drivers that are measured
vsupply vdd 0 {vdd}
vsupply_enabled vdd_enabled 0 {vdd}
vsupply_disabled vdd_disabled 0 {vdd}
vdrive_enabled vdd_drive_enabled 0 {vdd}
vdrive_disabled vdd_drive_disabled 0 {vdd}
vdrive_reference vdd_drive_reference 0 {vdd}

* buffer common mode
* one finger of the signal follower at its own current density; the deck reads its level
* from an operating point and sets vcm to it
vlevel level 0 {vincm}
ifollow vdd common 1.93u
xfollow 0 level common common sg13_lv_pmos w=4u l=0.2u ng=1

* full-scale square wave at half the clock rate, switching in the low phase
vsignalp signalp 0 pulse({vcm-swing/2} {vcm+swing/2} {1/fclk} 50p 50p {1/fclk-50p} {2/fclk})
vsignaln signaln 0 pulse({vcm+swing/2} {vcm-swing/2} {1/fclk} 50p 50p {1/fclk-50p} {2/fclk})
rbufferp signalp inp {rbuffer}
rbuffern signaln inn {rbuffer}
xgatesp inp 0 cparasitic c=180f
xgatesn inn 0 cparasitic c=180f
xwirep inp 0 cparasitic c=90f
xwiren inn 0 cparasitic c=90f

* ladder taps 8, 1 and 15
vtap8 tap8_source 0 {vcm}
vtap1 tap1_source 0 {vcm-7*lsb/2}
vtap15 tap15_source 0 {vcm+7*lsb/2}
rtap8 tap8_source t8 {rtap}
rtap1 tap1_source t1 {rtap}
rtap15 tap15_source t15 {rtap}
xdecouple8 t8 0 cap_cmim w=36.5u l=36.5u
xdecouple1 t1 0 cap_cmim w=36.5u l=36.5u
xdecouple15 t15 0 cap_cmim w=36.5u l=36.5u

* clock spine, one inv_2 into four inv_4 branches
* the reference branch carries the same load without the measured slice, so the clock input
* energy is the difference of the two driver supplies
vclock clocksource 0 pulse(0 {vdd} {0.25/fclk} 30p 30p {0.5/fclk-30p} {1/fclk})
rclock clocksource clockin 50
xspinein clockb clockin vdd 0 sg13g2_inv_2
xspine_enabled clk_enabled clockb vdd_drive_enabled 0 sg13g2_inv_4
xspine_disabled clk_disabled clockb vdd_drive_disabled 0 sg13g2_inv_4
xspine_reference clk_reference clockb vdd_drive_reference 0 sg13g2_inv_4
xspine_ends clk_ends clockb vdd 0 sg13g2_inv_4
xwire_enabled clk_enabled 0 cparasitic c=30f
xwire_disabled clk_disabled 0 cparasitic c=30f
xwire_reference clk_reference 0 cparasitic c=30f
xwire_ends clk_ends 0 cparasitic c=30f

* other slice clock inputs on each branch
xother_enabled1 clk_enabled 0 other_enabled1 vdd 0 clock_gate
xother_enabled2 clk_enabled 0 other_enabled2 vdd 0 clock_gate
xother_enabled3 clk_enabled 0 other_enabled3 vdd 0 clock_gate
xother_enabled4 clk_enabled 0 other_enabled4 vdd 0 clock_gate
xother_enabled5 clk_enabled 0 other_enabled5 vdd 0 clock_gate
xother_enabled6 clk_enabled 0 other_enabled6 vdd 0 clock_gate
xother_enabled7 clk_enabled 0 other_enabled7 vdd 0 clock_gate
xother_enabled8 clk_enabled 0 other_enabled8 vdd 0 clock_gate
xother_enabled9 clk_enabled 0 other_enabled9 vdd 0 clock_gate
xother_enabled10 clk_enabled 0 other_enabled10 vdd 0 clock_gate
xother_enabled11 clk_enabled 0 other_enabled11 vdd 0 clock_gate
xother_enabled12 clk_enabled 0 other_enabled12 vdd 0 clock_gate
xother_enabled13 clk_enabled 0 other_enabled13 vdd 0 clock_gate
xother_enabled14 clk_enabled 0 other_enabled14 vdd 0 clock_gate
xother_disabled1 clk_disabled 0 other_disabled1 vdd 0 clock_gate
xother_disabled2 clk_disabled 0 other_disabled2 vdd 0 clock_gate
xother_disabled3 clk_disabled 0 other_disabled3 vdd 0 clock_gate
xother_disabled4 clk_disabled 0 other_disabled4 vdd 0 clock_gate
xother_disabled5 clk_disabled 0 other_disabled5 vdd 0 clock_gate
xother_disabled6 clk_disabled 0 other_disabled6 vdd 0 clock_gate
xother_disabled7 clk_disabled 0 other_disabled7 vdd 0 clock_gate
xother_disabled8 clk_disabled 0 other_disabled8 vdd 0 clock_gate
xother_disabled9 clk_disabled 0 other_disabled9 vdd 0 clock_gate
xother_disabled10 clk_disabled 0 other_disabled10 vdd 0 clock_gate
xother_disabled11 clk_disabled 0 other_disabled11 vdd 0 clock_gate
xother_disabled12 clk_disabled 0 other_disabled12 vdd 0 clock_gate
xother_disabled13 clk_disabled 0 other_disabled13 vdd 0 clock_gate
xother_disabled14 clk_disabled 0 other_disabled14 vdd 0 clock_gate
xother_reference1 clk_reference 0 other_reference1 vdd 0 clock_gate
xother_reference2 clk_reference 0 other_reference2 vdd 0 clock_gate
xother_reference3 clk_reference 0 other_reference3 vdd 0 clock_gate
xother_reference4 clk_reference 0 other_reference4 vdd 0 clock_gate
xother_reference5 clk_reference 0 other_reference5 vdd 0 clock_gate
xother_reference6 clk_reference 0 other_reference6 vdd 0 clock_gate
xother_reference7 clk_reference 0 other_reference7 vdd 0 clock_gate
xother_reference8 clk_reference 0 other_reference8 vdd 0 clock_gate
xother_reference9 clk_reference 0 other_reference9 vdd 0 clock_gate
xother_reference10 clk_reference 0 other_reference10 vdd 0 clock_gate
xother_reference11 clk_reference 0 other_reference11 vdd 0 clock_gate
xother_reference12 clk_reference 0 other_reference12 vdd 0 clock_gate
xother_reference13 clk_reference 0 other_reference13 vdd 0 clock_gate
xother_reference14 clk_reference 0 other_reference14 vdd 0 clock_gate
xother_ends1 clk_ends 0 other_ends1 vdd 0 clock_gate
xother_ends2 clk_ends 0 other_ends2 vdd 0 clock_gate
xother_ends3 clk_ends 0 other_ends3 vdd 0 clock_gate
xother_ends4 clk_ends 0 other_ends4 vdd 0 clock_gate
xother_ends5 clk_ends 0 other_ends5 vdd 0 clock_gate
xother_ends6 clk_ends 0 other_ends6 vdd 0 clock_gate
xother_ends7 clk_ends 0 other_ends7 vdd 0 clock_gate
xother_ends8 clk_ends 0 other_ends8 vdd 0 clock_gate
xother_ends9 clk_ends 0 other_ends9 vdd 0 clock_gate
xother_ends10 clk_ends 0 other_ends10 vdd 0 clock_gate
xother_ends11 clk_ends 0 other_ends11 vdd 0 clock_gate
xother_ends12 clk_ends 0 other_ends12 vdd 0 clock_gate
xother_ends13 clk_ends 0 other_ends13 vdd 0 clock_gate

* slices: enabled and disabled at the centre tap, and enabled ones at both end taps,
* where the full-scale input gives the largest overdrive
xenabled inp inn t8 t8 clk_enabled vdd_enabled q_enabled vdd_enabled 0 slice
xdisabled inp inn t8 t8 clk_disabled 0 q_disabled vdd_disabled 0 slice
xlow inp inn t1 t15 clk_ends vdd q_low vdd 0 slice
xhigh inp inn t15 t1 clk_ends vdd q_high vdd 0 slice
xwireq_enabled q_enabled 0 cparasitic c=15f
xwireq_disabled q_disabled 0 cparasitic c=15f
xwireq_low q_low 0 cparasitic c=15f
xwireq_high q_high 0 cparasitic c=15f

.tran 20p {8.2/fclk}

.control
set num_threads=1
save vdd common clk_enabled clk_ends q_enabled q_low q_high
+ vsupply_enabled#branch vsupply_disabled#branch vdrive_enabled#branch vdrive_disabled#branch
+ vdrive_reference#branch

* common mode from an operating point
op
let level = v(common)
setplot const
let common = op1.level
alterparam vcm = $&common
destroy op1
reset
run

* energy over four cycles, two periods of the input
let supply = v(vdd)[0]
let half = supply / 2
let edge = -1
let next_edge = -1
meas tran edge when v(clk_enabled)=$&half rise=3 > /dev/null
meas tran next_edge when v(clk_enabled)=$&half rise=4 > /dev/null
let period = next_edge - edge
let start = edge - 0.25 * period
let stop = start + 4 * period
let charge_slice_enabled = 1
let charge_slice_disabled = 1
let charge_drive_enabled = 1
let charge_drive_disabled = 1
let charge_drive_reference = 1
meas tran charge_slice_enabled integ i(vsupply_enabled) from=$&start to=$&stop > /dev/null
meas tran charge_slice_disabled integ i(vsupply_disabled) from=$&start to=$&stop > /dev/null
meas tran charge_drive_enabled integ i(vdrive_enabled) from=$&start to=$&stop > /dev/null
meas tran charge_drive_disabled integ i(vdrive_disabled) from=$&start to=$&stop > /dev/null
meas tran charge_drive_reference integ i(vdrive_reference) from=$&start to=$&stop > /dev/null

* supply current leaves the positive terminal, so the drawn charge is the negative integral
let enabled = -supply * (charge_slice_enabled + charge_drive_enabled - charge_drive_reference) / 4
let disabled = -supply * (charge_slice_disabled + charge_drive_disabled - charge_drive_reference) / 4
let clock_input = -supply * (charge_drive_disabled - charge_drive_reference) / 4

* earliest change of q after the clock edge, edges 3 to 7
let earliest = period
let failed = 0
foreach edge_number 3 4 5 6 7
  let rise = -1
  let change = -1
  meas tran rise when v(clk_enabled)=$&half rise=$edge_number > /dev/null
  meas tran change when v(q_enabled)=$&half cross=1 td=$&rise > /dev/null
  if rise lt 0 | change lt 0 | change - rise gt period / 2
    echo "energy: q of the enabled slice did not change after edge $edge_number"
    let failed = failed + 1
  else
    if change - rise lt earliest
      let earliest = change - rise
    end
  end
  foreach slice low high
    let rise = -1
    let change = -1
    meas tran rise when v(clk_ends)=$&half rise=$edge_number > /dev/null
    meas tran change when v(q_$slice)=$&half cross=1 td=$&rise > /dev/null
    if rise lt 0 | change lt 0 | change - rise gt period / 2
      echo "energy: q of the $slice end slice did not change after edge $edge_number"
      let failed = failed + 1
    else
      if change - rise lt earliest
        let earliest = change - rise
      end
    end
  end
end

if edge lt 0 | failed gt 0 | disabled le 0 | enabled le 0
  echo "energy: measurement failed, no figures"
else
  let enabled_fj = enabled * 1e15
  let disabled_fj = disabled * 1e15
  let clock_input_fj = clock_input * 1e15
  let disabled_pct = 100 * disabled / enabled
  let q_earliest_ns = earliest * 1e9
  echo "enabled_fj = $&enabled_fj"
  echo "disabled_fj = $&disabled_fj"
  echo "clock_input_fj = $&clock_input_fj"
  echo "disabled_pct = $&disabled_pct"
  echo "q_earliest_ns = $&q_earliest_ns"
end
.endc
.end
