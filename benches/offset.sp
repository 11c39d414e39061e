offset: input-referred offset of 40 slice copies with mismatch

.include circuits/slice.spice

.param rbuffer=250 rtap=2.7k vcm=0.6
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

* copies, each with its own input source, buffer resistance, load and tap pair
vsignalp1 signalp1 0 {vcm+d1/2}
vsignaln1 signaln1 0 {vcm-d1/2}
rbufferp1 signalp1 inp1 {rbuffer}
rbuffern1 signaln1 inn1 {rbuffer}
xloadp1 inp1 0 cparasitic c=270f
xloadn1 inn1 0 cparasitic c=270f
rtapp1 tap refp1 {rtap}
rtapn1 tap refn1 {rtap}
xdecouplep1 refp1 0 cap_cmim w=36.5u l=36.5u
xdecouplen1 refn1 0 cap_cmim w=36.5u l=36.5u
xslice1 inp1 inn1 refp1 refn1 clk1 vdd q1 vdd 0 slice
xwireq1 q1 0 cparasitic c=15f

vsignalp2 signalp2 0 {vcm+d2/2}
vsignaln2 signaln2 0 {vcm-d2/2}
rbufferp2 signalp2 inp2 {rbuffer}
rbuffern2 signaln2 inn2 {rbuffer}
xloadp2 inp2 0 cparasitic c=270f
xloadn2 inn2 0 cparasitic c=270f
rtapp2 tap refp2 {rtap}
rtapn2 tap refn2 {rtap}
xdecouplep2 refp2 0 cap_cmim w=36.5u l=36.5u
xdecouplen2 refn2 0 cap_cmim w=36.5u l=36.5u
xslice2 inp2 inn2 refp2 refn2 clk1 vdd q2 vdd 0 slice
xwireq2 q2 0 cparasitic c=15f

vsignalp3 signalp3 0 {vcm+d3/2}
vsignaln3 signaln3 0 {vcm-d3/2}
rbufferp3 signalp3 inp3 {rbuffer}
rbuffern3 signaln3 inn3 {rbuffer}
xloadp3 inp3 0 cparasitic c=270f
xloadn3 inn3 0 cparasitic c=270f
rtapp3 tap refp3 {rtap}
rtapn3 tap refn3 {rtap}
xdecouplep3 refp3 0 cap_cmim w=36.5u l=36.5u
xdecouplen3 refn3 0 cap_cmim w=36.5u l=36.5u
xslice3 inp3 inn3 refp3 refn3 clk1 vdd q3 vdd 0 slice
xwireq3 q3 0 cparasitic c=15f

vsignalp4 signalp4 0 {vcm+d4/2}
vsignaln4 signaln4 0 {vcm-d4/2}
rbufferp4 signalp4 inp4 {rbuffer}
rbuffern4 signaln4 inn4 {rbuffer}
xloadp4 inp4 0 cparasitic c=270f
xloadn4 inn4 0 cparasitic c=270f
rtapp4 tap refp4 {rtap}
rtapn4 tap refn4 {rtap}
xdecouplep4 refp4 0 cap_cmim w=36.5u l=36.5u
xdecouplen4 refn4 0 cap_cmim w=36.5u l=36.5u
xslice4 inp4 inn4 refp4 refn4 clk1 vdd q4 vdd 0 slice
xwireq4 q4 0 cparasitic c=15f

vsignalp5 signalp5 0 {vcm+d5/2}
vsignaln5 signaln5 0 {vcm-d5/2}
rbufferp5 signalp5 inp5 {rbuffer}
rbuffern5 signaln5 inn5 {rbuffer}
xloadp5 inp5 0 cparasitic c=270f
xloadn5 inn5 0 cparasitic c=270f
rtapp5 tap refp5 {rtap}
rtapn5 tap refn5 {rtap}
xdecouplep5 refp5 0 cap_cmim w=36.5u l=36.5u
xdecouplen5 refn5 0 cap_cmim w=36.5u l=36.5u
xslice5 inp5 inn5 refp5 refn5 clk1 vdd q5 vdd 0 slice
xwireq5 q5 0 cparasitic c=15f

vsignalp6 signalp6 0 {vcm+d6/2}
vsignaln6 signaln6 0 {vcm-d6/2}
rbufferp6 signalp6 inp6 {rbuffer}
rbuffern6 signaln6 inn6 {rbuffer}
xloadp6 inp6 0 cparasitic c=270f
xloadn6 inn6 0 cparasitic c=270f
rtapp6 tap refp6 {rtap}
rtapn6 tap refn6 {rtap}
xdecouplep6 refp6 0 cap_cmim w=36.5u l=36.5u
xdecouplen6 refn6 0 cap_cmim w=36.5u l=36.5u
xslice6 inp6 inn6 refp6 refn6 clk1 vdd q6 vdd 0 slice
xwireq6 q6 0 cparasitic c=15f

vsignalp7 signalp7 0 {vcm+d7/2}
vsignaln7 signaln7 0 {vcm-d7/2}
rbufferp7 signalp7 inp7 {rbuffer}
rbuffern7 signaln7 inn7 {rbuffer}
xloadp7 inp7 0 cparasitic c=270f
xloadn7 inn7 0 cparasitic c=270f
rtapp7 tap refp7 {rtap}
rtapn7 tap refn7 {rtap}
xdecouplep7 refp7 0 cap_cmim w=36.5u l=36.5u
xdecouplen7 refn7 0 cap_cmim w=36.5u l=36.5u
xslice7 inp7 inn7 refp7 refn7 clk1 vdd q7 vdd 0 slice
xwireq7 q7 0 cparasitic c=15f

vsignalp8 signalp8 0 {vcm+d8/2}
vsignaln8 signaln8 0 {vcm-d8/2}
rbufferp8 signalp8 inp8 {rbuffer}
rbuffern8 signaln8 inn8 {rbuffer}
xloadp8 inp8 0 cparasitic c=270f
xloadn8 inn8 0 cparasitic c=270f
rtapp8 tap refp8 {rtap}
rtapn8 tap refn8 {rtap}
xdecouplep8 refp8 0 cap_cmim w=36.5u l=36.5u
xdecouplen8 refn8 0 cap_cmim w=36.5u l=36.5u
xslice8 inp8 inn8 refp8 refn8 clk1 vdd q8 vdd 0 slice
xwireq8 q8 0 cparasitic c=15f

vsignalp9 signalp9 0 {vcm+d9/2}
vsignaln9 signaln9 0 {vcm-d9/2}
rbufferp9 signalp9 inp9 {rbuffer}
rbuffern9 signaln9 inn9 {rbuffer}
xloadp9 inp9 0 cparasitic c=270f
xloadn9 inn9 0 cparasitic c=270f
rtapp9 tap refp9 {rtap}
rtapn9 tap refn9 {rtap}
xdecouplep9 refp9 0 cap_cmim w=36.5u l=36.5u
xdecouplen9 refn9 0 cap_cmim w=36.5u l=36.5u
xslice9 inp9 inn9 refp9 refn9 clk1 vdd q9 vdd 0 slice
xwireq9 q9 0 cparasitic c=15f

vsignalp10 signalp10 0 {vcm+d10/2}
vsignaln10 signaln10 0 {vcm-d10/2}
rbufferp10 signalp10 inp10 {rbuffer}
rbuffern10 signaln10 inn10 {rbuffer}
xloadp10 inp10 0 cparasitic c=270f
xloadn10 inn10 0 cparasitic c=270f
rtapp10 tap refp10 {rtap}
rtapn10 tap refn10 {rtap}
xdecouplep10 refp10 0 cap_cmim w=36.5u l=36.5u
xdecouplen10 refn10 0 cap_cmim w=36.5u l=36.5u
xslice10 inp10 inn10 refp10 refn10 clk1 vdd q10 vdd 0 slice
xwireq10 q10 0 cparasitic c=15f

vsignalp11 signalp11 0 {vcm+d11/2}
vsignaln11 signaln11 0 {vcm-d11/2}
rbufferp11 signalp11 inp11 {rbuffer}
rbuffern11 signaln11 inn11 {rbuffer}
xloadp11 inp11 0 cparasitic c=270f
xloadn11 inn11 0 cparasitic c=270f
rtapp11 tap refp11 {rtap}
rtapn11 tap refn11 {rtap}
xdecouplep11 refp11 0 cap_cmim w=36.5u l=36.5u
xdecouplen11 refn11 0 cap_cmim w=36.5u l=36.5u
xslice11 inp11 inn11 refp11 refn11 clk1 vdd q11 vdd 0 slice
xwireq11 q11 0 cparasitic c=15f

vsignalp12 signalp12 0 {vcm+d12/2}
vsignaln12 signaln12 0 {vcm-d12/2}
rbufferp12 signalp12 inp12 {rbuffer}
rbuffern12 signaln12 inn12 {rbuffer}
xloadp12 inp12 0 cparasitic c=270f
xloadn12 inn12 0 cparasitic c=270f
rtapp12 tap refp12 {rtap}
rtapn12 tap refn12 {rtap}
xdecouplep12 refp12 0 cap_cmim w=36.5u l=36.5u
xdecouplen12 refn12 0 cap_cmim w=36.5u l=36.5u
xslice12 inp12 inn12 refp12 refn12 clk1 vdd q12 vdd 0 slice
xwireq12 q12 0 cparasitic c=15f

vsignalp13 signalp13 0 {vcm+d13/2}
vsignaln13 signaln13 0 {vcm-d13/2}
rbufferp13 signalp13 inp13 {rbuffer}
rbuffern13 signaln13 inn13 {rbuffer}
xloadp13 inp13 0 cparasitic c=270f
xloadn13 inn13 0 cparasitic c=270f
rtapp13 tap refp13 {rtap}
rtapn13 tap refn13 {rtap}
xdecouplep13 refp13 0 cap_cmim w=36.5u l=36.5u
xdecouplen13 refn13 0 cap_cmim w=36.5u l=36.5u
xslice13 inp13 inn13 refp13 refn13 clk1 vdd q13 vdd 0 slice
xwireq13 q13 0 cparasitic c=15f

vsignalp14 signalp14 0 {vcm+d14/2}
vsignaln14 signaln14 0 {vcm-d14/2}
rbufferp14 signalp14 inp14 {rbuffer}
rbuffern14 signaln14 inn14 {rbuffer}
xloadp14 inp14 0 cparasitic c=270f
xloadn14 inn14 0 cparasitic c=270f
rtapp14 tap refp14 {rtap}
rtapn14 tap refn14 {rtap}
xdecouplep14 refp14 0 cap_cmim w=36.5u l=36.5u
xdecouplen14 refn14 0 cap_cmim w=36.5u l=36.5u
xslice14 inp14 inn14 refp14 refn14 clk1 vdd q14 vdd 0 slice
xwireq14 q14 0 cparasitic c=15f

vsignalp15 signalp15 0 {vcm+d15/2}
vsignaln15 signaln15 0 {vcm-d15/2}
rbufferp15 signalp15 inp15 {rbuffer}
rbuffern15 signaln15 inn15 {rbuffer}
xloadp15 inp15 0 cparasitic c=270f
xloadn15 inn15 0 cparasitic c=270f
rtapp15 tap refp15 {rtap}
rtapn15 tap refn15 {rtap}
xdecouplep15 refp15 0 cap_cmim w=36.5u l=36.5u
xdecouplen15 refn15 0 cap_cmim w=36.5u l=36.5u
xslice15 inp15 inn15 refp15 refn15 clk2 vdd q15 vdd 0 slice
xwireq15 q15 0 cparasitic c=15f

vsignalp16 signalp16 0 {vcm+d16/2}
vsignaln16 signaln16 0 {vcm-d16/2}
rbufferp16 signalp16 inp16 {rbuffer}
rbuffern16 signaln16 inn16 {rbuffer}
xloadp16 inp16 0 cparasitic c=270f
xloadn16 inn16 0 cparasitic c=270f
rtapp16 tap refp16 {rtap}
rtapn16 tap refn16 {rtap}
xdecouplep16 refp16 0 cap_cmim w=36.5u l=36.5u
xdecouplen16 refn16 0 cap_cmim w=36.5u l=36.5u
xslice16 inp16 inn16 refp16 refn16 clk2 vdd q16 vdd 0 slice
xwireq16 q16 0 cparasitic c=15f

vsignalp17 signalp17 0 {vcm+d17/2}
vsignaln17 signaln17 0 {vcm-d17/2}
rbufferp17 signalp17 inp17 {rbuffer}
rbuffern17 signaln17 inn17 {rbuffer}
xloadp17 inp17 0 cparasitic c=270f
xloadn17 inn17 0 cparasitic c=270f
rtapp17 tap refp17 {rtap}
rtapn17 tap refn17 {rtap}
xdecouplep17 refp17 0 cap_cmim w=36.5u l=36.5u
xdecouplen17 refn17 0 cap_cmim w=36.5u l=36.5u
xslice17 inp17 inn17 refp17 refn17 clk2 vdd q17 vdd 0 slice
xwireq17 q17 0 cparasitic c=15f

vsignalp18 signalp18 0 {vcm+d18/2}
vsignaln18 signaln18 0 {vcm-d18/2}
rbufferp18 signalp18 inp18 {rbuffer}
rbuffern18 signaln18 inn18 {rbuffer}
xloadp18 inp18 0 cparasitic c=270f
xloadn18 inn18 0 cparasitic c=270f
rtapp18 tap refp18 {rtap}
rtapn18 tap refn18 {rtap}
xdecouplep18 refp18 0 cap_cmim w=36.5u l=36.5u
xdecouplen18 refn18 0 cap_cmim w=36.5u l=36.5u
xslice18 inp18 inn18 refp18 refn18 clk2 vdd q18 vdd 0 slice
xwireq18 q18 0 cparasitic c=15f

vsignalp19 signalp19 0 {vcm+d19/2}
vsignaln19 signaln19 0 {vcm-d19/2}
rbufferp19 signalp19 inp19 {rbuffer}
rbuffern19 signaln19 inn19 {rbuffer}
xloadp19 inp19 0 cparasitic c=270f
xloadn19 inn19 0 cparasitic c=270f
rtapp19 tap refp19 {rtap}
rtapn19 tap refn19 {rtap}
xdecouplep19 refp19 0 cap_cmim w=36.5u l=36.5u
xdecouplen19 refn19 0 cap_cmim w=36.5u l=36.5u
xslice19 inp19 inn19 refp19 refn19 clk2 vdd q19 vdd 0 slice
xwireq19 q19 0 cparasitic c=15f

vsignalp20 signalp20 0 {vcm+d20/2}
vsignaln20 signaln20 0 {vcm-d20/2}
rbufferp20 signalp20 inp20 {rbuffer}
rbuffern20 signaln20 inn20 {rbuffer}
xloadp20 inp20 0 cparasitic c=270f
xloadn20 inn20 0 cparasitic c=270f
rtapp20 tap refp20 {rtap}
rtapn20 tap refn20 {rtap}
xdecouplep20 refp20 0 cap_cmim w=36.5u l=36.5u
xdecouplen20 refn20 0 cap_cmim w=36.5u l=36.5u
xslice20 inp20 inn20 refp20 refn20 clk2 vdd q20 vdd 0 slice
xwireq20 q20 0 cparasitic c=15f

vsignalp21 signalp21 0 {vcm+d21/2}
vsignaln21 signaln21 0 {vcm-d21/2}
rbufferp21 signalp21 inp21 {rbuffer}
rbuffern21 signaln21 inn21 {rbuffer}
xloadp21 inp21 0 cparasitic c=270f
xloadn21 inn21 0 cparasitic c=270f
rtapp21 tap refp21 {rtap}
rtapn21 tap refn21 {rtap}
xdecouplep21 refp21 0 cap_cmim w=36.5u l=36.5u
xdecouplen21 refn21 0 cap_cmim w=36.5u l=36.5u
xslice21 inp21 inn21 refp21 refn21 clk2 vdd q21 vdd 0 slice
xwireq21 q21 0 cparasitic c=15f

vsignalp22 signalp22 0 {vcm+d22/2}
vsignaln22 signaln22 0 {vcm-d22/2}
rbufferp22 signalp22 inp22 {rbuffer}
rbuffern22 signaln22 inn22 {rbuffer}
xloadp22 inp22 0 cparasitic c=270f
xloadn22 inn22 0 cparasitic c=270f
rtapp22 tap refp22 {rtap}
rtapn22 tap refn22 {rtap}
xdecouplep22 refp22 0 cap_cmim w=36.5u l=36.5u
xdecouplen22 refn22 0 cap_cmim w=36.5u l=36.5u
xslice22 inp22 inn22 refp22 refn22 clk2 vdd q22 vdd 0 slice
xwireq22 q22 0 cparasitic c=15f

vsignalp23 signalp23 0 {vcm+d23/2}
vsignaln23 signaln23 0 {vcm-d23/2}
rbufferp23 signalp23 inp23 {rbuffer}
rbuffern23 signaln23 inn23 {rbuffer}
xloadp23 inp23 0 cparasitic c=270f
xloadn23 inn23 0 cparasitic c=270f
rtapp23 tap refp23 {rtap}
rtapn23 tap refn23 {rtap}
xdecouplep23 refp23 0 cap_cmim w=36.5u l=36.5u
xdecouplen23 refn23 0 cap_cmim w=36.5u l=36.5u
xslice23 inp23 inn23 refp23 refn23 clk2 vdd q23 vdd 0 slice
xwireq23 q23 0 cparasitic c=15f

vsignalp24 signalp24 0 {vcm+d24/2}
vsignaln24 signaln24 0 {vcm-d24/2}
rbufferp24 signalp24 inp24 {rbuffer}
rbuffern24 signaln24 inn24 {rbuffer}
xloadp24 inp24 0 cparasitic c=270f
xloadn24 inn24 0 cparasitic c=270f
rtapp24 tap refp24 {rtap}
rtapn24 tap refn24 {rtap}
xdecouplep24 refp24 0 cap_cmim w=36.5u l=36.5u
xdecouplen24 refn24 0 cap_cmim w=36.5u l=36.5u
xslice24 inp24 inn24 refp24 refn24 clk2 vdd q24 vdd 0 slice
xwireq24 q24 0 cparasitic c=15f

vsignalp25 signalp25 0 {vcm+d25/2}
vsignaln25 signaln25 0 {vcm-d25/2}
rbufferp25 signalp25 inp25 {rbuffer}
rbuffern25 signaln25 inn25 {rbuffer}
xloadp25 inp25 0 cparasitic c=270f
xloadn25 inn25 0 cparasitic c=270f
rtapp25 tap refp25 {rtap}
rtapn25 tap refn25 {rtap}
xdecouplep25 refp25 0 cap_cmim w=36.5u l=36.5u
xdecouplen25 refn25 0 cap_cmim w=36.5u l=36.5u
xslice25 inp25 inn25 refp25 refn25 clk2 vdd q25 vdd 0 slice
xwireq25 q25 0 cparasitic c=15f

vsignalp26 signalp26 0 {vcm+d26/2}
vsignaln26 signaln26 0 {vcm-d26/2}
rbufferp26 signalp26 inp26 {rbuffer}
rbuffern26 signaln26 inn26 {rbuffer}
xloadp26 inp26 0 cparasitic c=270f
xloadn26 inn26 0 cparasitic c=270f
rtapp26 tap refp26 {rtap}
rtapn26 tap refn26 {rtap}
xdecouplep26 refp26 0 cap_cmim w=36.5u l=36.5u
xdecouplen26 refn26 0 cap_cmim w=36.5u l=36.5u
xslice26 inp26 inn26 refp26 refn26 clk2 vdd q26 vdd 0 slice
xwireq26 q26 0 cparasitic c=15f

vsignalp27 signalp27 0 {vcm+d27/2}
vsignaln27 signaln27 0 {vcm-d27/2}
rbufferp27 signalp27 inp27 {rbuffer}
rbuffern27 signaln27 inn27 {rbuffer}
xloadp27 inp27 0 cparasitic c=270f
xloadn27 inn27 0 cparasitic c=270f
rtapp27 tap refp27 {rtap}
rtapn27 tap refn27 {rtap}
xdecouplep27 refp27 0 cap_cmim w=36.5u l=36.5u
xdecouplen27 refn27 0 cap_cmim w=36.5u l=36.5u
xslice27 inp27 inn27 refp27 refn27 clk2 vdd q27 vdd 0 slice
xwireq27 q27 0 cparasitic c=15f

vsignalp28 signalp28 0 {vcm+d28/2}
vsignaln28 signaln28 0 {vcm-d28/2}
rbufferp28 signalp28 inp28 {rbuffer}
rbuffern28 signaln28 inn28 {rbuffer}
xloadp28 inp28 0 cparasitic c=270f
xloadn28 inn28 0 cparasitic c=270f
rtapp28 tap refp28 {rtap}
rtapn28 tap refn28 {rtap}
xdecouplep28 refp28 0 cap_cmim w=36.5u l=36.5u
xdecouplen28 refn28 0 cap_cmim w=36.5u l=36.5u
xslice28 inp28 inn28 refp28 refn28 clk3 vdd q28 vdd 0 slice
xwireq28 q28 0 cparasitic c=15f

vsignalp29 signalp29 0 {vcm+d29/2}
vsignaln29 signaln29 0 {vcm-d29/2}
rbufferp29 signalp29 inp29 {rbuffer}
rbuffern29 signaln29 inn29 {rbuffer}
xloadp29 inp29 0 cparasitic c=270f
xloadn29 inn29 0 cparasitic c=270f
rtapp29 tap refp29 {rtap}
rtapn29 tap refn29 {rtap}
xdecouplep29 refp29 0 cap_cmim w=36.5u l=36.5u
xdecouplen29 refn29 0 cap_cmim w=36.5u l=36.5u
xslice29 inp29 inn29 refp29 refn29 clk3 vdd q29 vdd 0 slice
xwireq29 q29 0 cparasitic c=15f

vsignalp30 signalp30 0 {vcm+d30/2}
vsignaln30 signaln30 0 {vcm-d30/2}
rbufferp30 signalp30 inp30 {rbuffer}
rbuffern30 signaln30 inn30 {rbuffer}
xloadp30 inp30 0 cparasitic c=270f
xloadn30 inn30 0 cparasitic c=270f
rtapp30 tap refp30 {rtap}
rtapn30 tap refn30 {rtap}
xdecouplep30 refp30 0 cap_cmim w=36.5u l=36.5u
xdecouplen30 refn30 0 cap_cmim w=36.5u l=36.5u
xslice30 inp30 inn30 refp30 refn30 clk3 vdd q30 vdd 0 slice
xwireq30 q30 0 cparasitic c=15f

vsignalp31 signalp31 0 {vcm+d31/2}
vsignaln31 signaln31 0 {vcm-d31/2}
rbufferp31 signalp31 inp31 {rbuffer}
rbuffern31 signaln31 inn31 {rbuffer}
xloadp31 inp31 0 cparasitic c=270f
xloadn31 inn31 0 cparasitic c=270f
rtapp31 tap refp31 {rtap}
rtapn31 tap refn31 {rtap}
xdecouplep31 refp31 0 cap_cmim w=36.5u l=36.5u
xdecouplen31 refn31 0 cap_cmim w=36.5u l=36.5u
xslice31 inp31 inn31 refp31 refn31 clk3 vdd q31 vdd 0 slice
xwireq31 q31 0 cparasitic c=15f

vsignalp32 signalp32 0 {vcm+d32/2}
vsignaln32 signaln32 0 {vcm-d32/2}
rbufferp32 signalp32 inp32 {rbuffer}
rbuffern32 signaln32 inn32 {rbuffer}
xloadp32 inp32 0 cparasitic c=270f
xloadn32 inn32 0 cparasitic c=270f
rtapp32 tap refp32 {rtap}
rtapn32 tap refn32 {rtap}
xdecouplep32 refp32 0 cap_cmim w=36.5u l=36.5u
xdecouplen32 refn32 0 cap_cmim w=36.5u l=36.5u
xslice32 inp32 inn32 refp32 refn32 clk3 vdd q32 vdd 0 slice
xwireq32 q32 0 cparasitic c=15f

vsignalp33 signalp33 0 {vcm+d33/2}
vsignaln33 signaln33 0 {vcm-d33/2}
rbufferp33 signalp33 inp33 {rbuffer}
rbuffern33 signaln33 inn33 {rbuffer}
xloadp33 inp33 0 cparasitic c=270f
xloadn33 inn33 0 cparasitic c=270f
rtapp33 tap refp33 {rtap}
rtapn33 tap refn33 {rtap}
xdecouplep33 refp33 0 cap_cmim w=36.5u l=36.5u
xdecouplen33 refn33 0 cap_cmim w=36.5u l=36.5u
xslice33 inp33 inn33 refp33 refn33 clk3 vdd q33 vdd 0 slice
xwireq33 q33 0 cparasitic c=15f

vsignalp34 signalp34 0 {vcm+d34/2}
vsignaln34 signaln34 0 {vcm-d34/2}
rbufferp34 signalp34 inp34 {rbuffer}
rbuffern34 signaln34 inn34 {rbuffer}
xloadp34 inp34 0 cparasitic c=270f
xloadn34 inn34 0 cparasitic c=270f
rtapp34 tap refp34 {rtap}
rtapn34 tap refn34 {rtap}
xdecouplep34 refp34 0 cap_cmim w=36.5u l=36.5u
xdecouplen34 refn34 0 cap_cmim w=36.5u l=36.5u
xslice34 inp34 inn34 refp34 refn34 clk3 vdd q34 vdd 0 slice
xwireq34 q34 0 cparasitic c=15f

vsignalp35 signalp35 0 {vcm+d35/2}
vsignaln35 signaln35 0 {vcm-d35/2}
rbufferp35 signalp35 inp35 {rbuffer}
rbuffern35 signaln35 inn35 {rbuffer}
xloadp35 inp35 0 cparasitic c=270f
xloadn35 inn35 0 cparasitic c=270f
rtapp35 tap refp35 {rtap}
rtapn35 tap refn35 {rtap}
xdecouplep35 refp35 0 cap_cmim w=36.5u l=36.5u
xdecouplen35 refn35 0 cap_cmim w=36.5u l=36.5u
xslice35 inp35 inn35 refp35 refn35 clk3 vdd q35 vdd 0 slice
xwireq35 q35 0 cparasitic c=15f

vsignalp36 signalp36 0 {vcm+d36/2}
vsignaln36 signaln36 0 {vcm-d36/2}
rbufferp36 signalp36 inp36 {rbuffer}
rbuffern36 signaln36 inn36 {rbuffer}
xloadp36 inp36 0 cparasitic c=270f
xloadn36 inn36 0 cparasitic c=270f
rtapp36 tap refp36 {rtap}
rtapn36 tap refn36 {rtap}
xdecouplep36 refp36 0 cap_cmim w=36.5u l=36.5u
xdecouplen36 refn36 0 cap_cmim w=36.5u l=36.5u
xslice36 inp36 inn36 refp36 refn36 clk3 vdd q36 vdd 0 slice
xwireq36 q36 0 cparasitic c=15f

vsignalp37 signalp37 0 {vcm+d37/2}
vsignaln37 signaln37 0 {vcm-d37/2}
rbufferp37 signalp37 inp37 {rbuffer}
rbuffern37 signaln37 inn37 {rbuffer}
xloadp37 inp37 0 cparasitic c=270f
xloadn37 inn37 0 cparasitic c=270f
rtapp37 tap refp37 {rtap}
rtapn37 tap refn37 {rtap}
xdecouplep37 refp37 0 cap_cmim w=36.5u l=36.5u
xdecouplen37 refn37 0 cap_cmim w=36.5u l=36.5u
xslice37 inp37 inn37 refp37 refn37 clk3 vdd q37 vdd 0 slice
xwireq37 q37 0 cparasitic c=15f

vsignalp38 signalp38 0 {vcm+d38/2}
vsignaln38 signaln38 0 {vcm-d38/2}
rbufferp38 signalp38 inp38 {rbuffer}
rbuffern38 signaln38 inn38 {rbuffer}
xloadp38 inp38 0 cparasitic c=270f
xloadn38 inn38 0 cparasitic c=270f
rtapp38 tap refp38 {rtap}
rtapn38 tap refn38 {rtap}
xdecouplep38 refp38 0 cap_cmim w=36.5u l=36.5u
xdecouplen38 refn38 0 cap_cmim w=36.5u l=36.5u
xslice38 inp38 inn38 refp38 refn38 clk3 vdd q38 vdd 0 slice
xwireq38 q38 0 cparasitic c=15f

vsignalp39 signalp39 0 {vcm+d39/2}
vsignaln39 signaln39 0 {vcm-d39/2}
rbufferp39 signalp39 inp39 {rbuffer}
rbuffern39 signaln39 inn39 {rbuffer}
xloadp39 inp39 0 cparasitic c=270f
xloadn39 inn39 0 cparasitic c=270f
rtapp39 tap refp39 {rtap}
rtapn39 tap refn39 {rtap}
xdecouplep39 refp39 0 cap_cmim w=36.5u l=36.5u
xdecouplen39 refn39 0 cap_cmim w=36.5u l=36.5u
xslice39 inp39 inn39 refp39 refn39 clk3 vdd q39 vdd 0 slice
xwireq39 q39 0 cparasitic c=15f

vsignalp40 signalp40 0 {vcm+d40/2}
vsignaln40 signaln40 0 {vcm-d40/2}
rbufferp40 signalp40 inp40 {rbuffer}
rbuffern40 signaln40 inn40 {rbuffer}
xloadp40 inp40 0 cparasitic c=270f
xloadn40 inn40 0 cparasitic c=270f
rtapp40 tap refp40 {rtap}
rtapn40 tap refn40 {rtap}
xdecouplep40 refp40 0 cap_cmim w=36.5u l=36.5u
xdecouplen40 refn40 0 cap_cmim w=36.5u l=36.5u
xslice40 inp40 inn40 refp40 refn40 clk3 vdd q40 vdd 0 slice
xwireq40 q40 0 cparasitic c=15f

* one decision from the reset state, so no earlier decision is remembered
.tran 20p {1.2/fclk}

.control
set num_threads=1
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

* all copies are bisected together; each run steps every copy towards its own trip point
let low = vector(40) * 0 - 80m
let high = vector(40) * 0 + 80m
let test = low
let decision = vector(40) * 0
let step = 0
while step lt 11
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
    let const.decision[index] = v(q$copy)[last] gt half
    let index = index + 1
  end
  destroy all
  let const.high = decision * test + (1 - decision) * high
  let const.low = (1 - decision) * test + decision * low
  let const.step = step + 1
end

* a copy whose interval still touches the bracket has its trip point outside it
let outside = (low le -80m) + (high ge 80m)
let failed = mean(outside) gt 0

if failed = 0
  let trip = (low + high) / 2
  let mean_mv = mean(trip) * 1000
  let sigma_mv = sqrt(mean((trip - mean(trip)) ^ 2) * 40 / 39) * 1000
  echo "mean_mv = $&mean_mv"
  echo "sigma_mv = $&sigma_mv"
else
  echo "offset: a trip point lies outside the 80 mV bracket, no figures"
end
.endc
.end
