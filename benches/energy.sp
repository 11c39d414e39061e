energy: energy a cycle of an enabled and a disabled slice, and the earliest change of q from the slice clock and the clk pin

.include circuits/slice.spice
.include benches/slice_fixture.inc

.param lsb=31.25m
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
xlinep signalp inp 0 signal_line
xlinen signaln inn 0 signal_line

* ladder taps 8, 1 and 15
vtap8 tap8_source 0 {vcm}
vtap1 tap1_source 0 {vcm-7*lsb/2}
vtap15 tap15_source 0 {vcm+7*lsb/2}
xtap8 tap8_source t8 0 ladder_tap
xtap1 tap1_source t1 0 ladder_tap
xtap15 tap15_source t15 0 ladder_tap

* clock spine, one inv_2 into the clkb wire and four inv_4 branches, as in flash_core
* the reference branch carries the same load without the measured slice, so the clock input
* energy is the difference of the two driver supplies
vclock clocksource 0 pulse(0 {vdd} {0.25/fclk} 30p 30p {0.5/fclk-30p} {1/fclk})
rclock clocksource clockin 50
xspinein clockb clockin vdd 0 sg13g2_inv_2
xwireclockb clockb 0 cparasitic c=20f
xspine_enabled clk_enabled clockb vdd_drive_enabled 0 sg13g2_inv_4
xspine_disabled clk_disabled clockb vdd_drive_disabled 0 sg13g2_inv_4
xspine_reference clk_reference clockb vdd_drive_reference 0 sg13g2_inv_4
xspine_ends clk_ends clockb vdd 0 sg13g2_inv_4
xwire_enabled clk_enabled 0 cparasitic c=30f
xwire_disabled clk_disabled 0 cparasitic c=30f
xwire_reference clk_reference 0 cparasitic c=30f
xwire_ends clk_ends 0 cparasitic c=30f

* other slice clock inputs on each branch
xothers_enabled clk_enabled vdd 0 clock_loads14
xothers_disabled clk_disabled vdd 0 clock_loads14
xothers_reference clk_reference vdd 0 clock_loads14
xothers_ends clk_ends vdd 0 clock_loads13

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
set wr_singlescale
set wr_vecnames
save vdd common clockin clk_enabled clk_ends q_enabled q_low q_high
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
rusage trantime > usage.txt
echo "cycles = 8.2"

let vsup = v(vdd)
let pin = v(clockin)
let i_slice_enabled = i(vsupply_enabled)
let i_slice_disabled = i(vsupply_disabled)
let i_drive_enabled = i(vdrive_enabled)
let i_drive_disabled = i(vdrive_disabled)
let i_drive_reference = i(vdrive_reference)
wrdata energy.txt vsup pin clk_enabled clk_ends q_enabled q_low q_high
+ i_slice_enabled i_slice_disabled i_drive_enabled i_drive_disabled i_drive_reference
.endc
.end
