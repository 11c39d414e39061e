kickback: ladder time constant, signal lines with 15 slices firing, then ladder taps and signal lines with all 60

.include circuits/slice.spice
.include circuits/flash_core.spice
.include benches/core_fixture.inc

* trapezoidal integration, a quarter fewer newton iterations than gear at the same tolerance
.option klu method=trap

.param en_copy0=1 en_copy1=0 en_copy2=0 en_copy3=0
.param block=100
.csparam rate={fclk}
.csparam reference_top={vrefp+0.05}
.csparam reference_bottom={vrefn+0.05}
.csparam measured=4
.csparam line_block=16

* +0.25 LSB for a block of cycles, then +3.75 LSB for another
vinp vinp_source 0 pwl(0 {vincm+0.25*31.25m} {(block+0.3)/fclk} {vincm+0.25*31.25m} {(block+0.3)/fclk+50p} {vincm+3.75*31.25m})
vinn vinn_source 0 pwl(0 {vincm-0.25*31.25m} {(block+0.3)/fclk} {vincm-0.25*31.25m} {(block+0.3)/fclk+50p} {vincm-3.75*31.25m})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ladder time constant, clock held low and both references stepped by 50 mV at 5 ns
alter @vclock[pulse] = [ 0 0 5e-10 3e-11 3e-11 9.7e-10 2e-9 ]
save xcore.t8
stop when time > 5n
tran 0.5n 165n 0 1n
delete all
alter vrefp dc = $&reference_top
alter vrefn dc = $&reference_bottom
resume

* the centre tap holds only the odd modes, and the third has died out 40 ns after the step
linearize xcore.t8
let tap = v(xcore.t8)
let times = time[90,290]
let decay = ln(abs(tap[130,330] - tap[90,290]))
let centred = times - mean(times)
let tau = -mean(centred * centred) / mean(centred * (decay - mean(decay)))
wrdata ladder.txt tap

* tap blocks, three time constants before the measured cycles
let block = ceil(3 * tau * rate) + measured + 1
let line_stop = (line_block + 0.5) / rate
let long_stop = (2 * block + 0.5) / rate
set line_stop = "$&line_stop"
set long_stop = "$&long_stop"

* alterparam and reset reload the deck, which brings back the clock and the references
alterparam block = $&block
destroy all
reset

* copy 0 of every tap, the conversion's firing pattern, at the configuration's tolerance
save clk vdd xcore.voutp xcore.voutn
tran 100p $line_stop
rusage traniter accept rejected trantime > line_usage.txt
let vsup = v(vdd)
let linep = v(xcore.voutp)
let linen = v(xcore.voutn)
wrdata lines15.txt clk vsup linep linen
destroy all

* all four copies
alterparam en_copy1 = 1
alterparam en_copy2 = 1
alterparam en_copy3 = 1
reset

save clk vdd vinp vinn xcore.voutp xcore.voutn xcore.t1 xcore.t2 xcore.t3 xcore.t4 xcore.t5 xcore.t6 xcore.t7 xcore.t8
+ xcore.t9 xcore.t10 xcore.t11 xcore.t12 xcore.t13 xcore.t14 xcore.t15
tran 100p $long_stop
rusage traniter accept rejected trantime > tap_usage.txt
let vsup = v(vdd)
let vin = v(vinp) - v(vinn)
let linep = v(xcore.voutp)
let linen = v(xcore.voutn)
let tap1 = v(xcore.t1)
let tap2 = v(xcore.t2)
let tap3 = v(xcore.t3)
let tap4 = v(xcore.t4)
let tap5 = v(xcore.t5)
let tap6 = v(xcore.t6)
let tap7 = v(xcore.t7)
let tap8 = v(xcore.t8)
let tap9 = v(xcore.t9)
let tap10 = v(xcore.t10)
let tap11 = v(xcore.t11)
let tap12 = v(xcore.t12)
let tap13 = v(xcore.t13)
let tap14 = v(xcore.t14)
let tap15 = v(xcore.t15)
wrdata kickback.txt clk vsup vin linep linen tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
.endc
.end
