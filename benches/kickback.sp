kickback: signal lines with 15 slices firing, then ladder taps and signal lines with all 60

.include circuits/slice.spice
.include circuits/flash_core.spice
.include benches/core_fixture.inc

.param en_copy0=1 en_copy1=0 en_copy2=0 en_copy3=0
.param block=66
.csparam short_stop={12.25/fclk}
.csparam long_stop={(2*block+0.5)/fclk}

* each input is held for a block of cycles, three ladder time constants (3 pF taps) and more
vinp vinp_source 0 pwl(0 {vincm+0.25*31.25m} {(block+0.3)/fclk} {vincm+0.25*31.25m} {(block+0.3)/fclk+50p} {vincm+3.75*31.25m})
vinn vinn_source 0 pwl(0 {vincm-0.25*31.25m} {(block+0.3)/fclk} {vincm-0.25*31.25m} {(block+0.3)/fclk+50p} {vincm-3.75*31.25m})

.control
set num_threads=1
save clk vdd xcore.voutp xcore.voutn xcore.t1 xcore.t2 xcore.t3 xcore.t4 xcore.t5 xcore.t6 xcore.t7 xcore.t8
+ xcore.t9 xcore.t10 xcore.t11 xcore.t12 xcore.t13 xcore.t14 xcore.t15
set wr_singlescale
set wr_vecnames

* copy 0 of every tap, the conversion's firing pattern; the signal lines settle within a cycle
tran 100p $&short_stop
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
tran 100p $&long_stop
let vsup = v(vdd)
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
wrdata kickback.txt clk vsup linep linen tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
.endc
.end
