two transients in one ngspice session
* the test fills in the kit path and adds the decoder after these devices for the second load
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.option seed=1 reltol=1e-4 method=gear
.temp -40
.param vdd=1.08 fclk=500e6

vsupply vdd 0 {vdd}
vclock clk 0 pulse(0 {vdd} {0.25/fclk} 30p 30p {0.5/fclk-30p} {1/fclk})

* a diode-connected nmos and a ladder segment, read for their draws and their temperature
idiode vdd diode 10u
xdiode diode diode 0 0 sg13_lv_nmos w=1u l=0.2u ng=1
isegment 0 segment 10u
xsegment segment 0 0 rppd w=4u l=9u b=0

* decoder inputs, set by the test before each clock edge
vq0 q0 0 dc 0
vq1 q1 0 dc 0
vq2 q2 0 dc 0
vq3 q3 0 dc 0
vq4 q4 0 dc 0
vq5 q5 0 dc 0
vq6 q6 0 dc 0
vq7 q7 0 dc 0
vq8 q8 0 dc 0
vq9 q9 0 dc 0
vq10 q10 0 dc 0
vq11 q11 0 dc 0
vq12 q12 0 dc 0
vq13 q13 0 dc 0
vq14 q14 0 dc 0
vq15 q15 0 dc 0
vq16 q16 0 dc 0
vq17 q17 0 dc 0
vq18 q18 0 dc 0
vq19 q19 0 dc 0
vq20 q20 0 dc 0
vq21 q21 0 dc 0
vq22 q22 0 dc 0
vq23 q23 0 dc 0
vq24 q24 0 dc 0
vq25 q25 0 dc 0
vq26 q26 0 dc 0
vq27 q27 0 dc 0
vq28 q28 0 dc 0
vq29 q29 0 dc 0
vq30 q30 0 dc 0
vq31 q31 0 dc 0
vq32 q32 0 dc 0
vq33 q33 0 dc 0
vq34 q34 0 dc 0
vq35 q35 0 dc 0
vq36 q36 0 dc 0
vq37 q37 0 dc 0
vq38 q38 0 dc 0
vq39 q39 0 dc 0
vq40 q40 0 dc 0
vq41 q41 0 dc 0
vq42 q42 0 dc 0
vq43 q43 0 dc 0
vq44 q44 0 dc 0
vq45 q45 0 dc 0
vq46 q46 0 dc 0
vq47 q47 0 dc 0
vq48 q48 0 dc 0
vq49 q49 0 dc 0
vq50 q50 0 dc 0
vq51 q51 0 dc 0
vq52 q52 0 dc 0
vq53 q53 0 dc 0
vq54 q54 0 dc 0
vq55 q55 0 dc 0
vq56 q56 0 dc 0
vq57 q57 0 dc 0
vq58 q58 0 dc 0
vq59 q59 0 dc 0
