decision: slice clock edge to the first fall of the deciding comparator output with 5 mV of overdrive, alternating in sign

.include circuits/slice.spice
.include benches/slice_fixture.inc

.param overdrive=5m vcm=0.6

vsupply vdd 0 {vdd}

* buffer common mode
* one finger of the signal follower at its own current density; the deck reads its level
* from an operating point and sets vcm to it
vlevel level 0 {vincm}
ifollow vdd common 1.93u
xfollow 0 level common common sg13_lv_pmos w=4u l=0.2u ng=1

* signal, positive at odd clock edges and negative at even ones, switching in the low phase
vsignalp signalp 0 pulse({vcm+overdrive/2} {vcm-overdrive/2} {1/fclk} 50p 50p {1/fclk-50p} {2/fclk})
vsignaln signaln 0 pulse({vcm-overdrive/2} {vcm+overdrive/2} {1/fclk} 50p 50p {1/fclk-50p} {2/fclk})
xlinep signalp inp 0 signal_line
xlinen signaln inn 0 signal_line

* centre tap on both references
vtap tap 0 {vcm}
xtapp tap refp 0 ladder_tap
xtapn tap refn 0 ladder_tap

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

let vsup = v(vdd)
let outp = v(xslice.outp)
let outn = v(xslice.outn)
set wr_singlescale
set wr_vecnames
wrdata decision.txt clk outp outn q vsup
.endc
.end
