* 40 slice copies at the buffered common mode, each with its own input offset d1 to d40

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
