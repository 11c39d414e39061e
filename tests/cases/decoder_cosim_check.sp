decoder d_cosim check
.param vdd=1.2
.include $ROOT/benches/decoder_cosim.inc

vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 30p 30p 0.97n 2n)

* reset over the first two edges, and again over edges 68 and 69 with the pipeline full
vrst rst_n 0 pwl(0 0 4.2n 0 4.23n {vdd} 136.2n {vdd} 136.23n 0 140.2n 0 140.23n {vdd})

* pattern k is applied 50 ps after clk edge k (1 + 2k ns). It is the count k in bits of weight
* 1, 2, 4, 8, 16 and 29, so it holds 0 to 31 and then 29 to 60 ones, and no two patterns in a row
* hold the same number. Count bit g drives the inputs i whose 7i mod 60 lies in [0, 1), [1, 3),
* [3, 7), [7, 15), [15, 31) or [31, 60) for g = 0 to 5.
vq0 q0 0 pulse(0 {vdd} 3.05n 30p 30p 1.97n 4n)
vq1 q1 0 pulse(0 {vdd} 17.05n 30p 30p 15.97n 32n)
vq2 q2 0 pulse(0 {vdd} 17.05n 30p 30p 15.97n 32n)
vq3 q3 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq4 q4 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq5 q5 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq6 q6 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq7 q7 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq8 q8 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq9 q9 0 pulse(0 {vdd} 9.05n 30p 30p 7.97n 16n)
vq10 q10 0 pulse(0 {vdd} 17.05n 30p 30p 15.97n 32n)
vq11 q11 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq12 q12 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq13 q13 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq14 q14 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq15 q15 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq16 q16 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq17 q17 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq18 q18 0 pulse(0 {vdd} 9.05n 30p 30p 7.97n 16n)
vq19 q19 0 pulse(0 {vdd} 17.05n 30p 30p 15.97n 32n)
vq20 q20 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq21 q21 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq22 q22 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq23 q23 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq24 q24 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq25 q25 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq26 q26 0 pulse(0 {vdd} 5.05n 30p 30p 3.97n 8n)
vq27 q27 0 pulse(0 {vdd} 17.05n 30p 30p 15.97n 32n)
vq28 q28 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq29 q29 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq30 q30 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq31 q31 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq32 q32 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq33 q33 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq34 q34 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq35 q35 0 pulse(0 {vdd} 9.05n 30p 30p 7.97n 16n)
vq36 q36 0 pulse(0 {vdd} 17.05n 30p 30p 15.97n 32n)
vq37 q37 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq38 q38 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq39 q39 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq40 q40 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq41 q41 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq42 q42 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq43 q43 0 pulse(0 {vdd} 5.05n 30p 30p 3.97n 8n)
vq44 q44 0 pulse(0 {vdd} 17.05n 30p 30p 15.97n 32n)
vq45 q45 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq46 q46 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq47 q47 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq48 q48 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq49 q49 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq50 q50 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq51 q51 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq52 q52 0 pulse(0 {vdd} 9.05n 30p 30p 7.97n 16n)
vq53 q53 0 pulse(0 {vdd} 17.05n 30p 30p 15.97n 32n)
vq54 q54 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq55 q55 0 pulse(0 {vdd} 33.05n 30p 30p 31.97n 64n)
vq56 q56 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq57 q57 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq58 q58 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)
vq59 q59 0 pulse(0 {vdd} 65.05n 30p 30p 63.97n 128n)

xdut clk rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22
+ q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45
+ q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 code0 code1 code2 code3 code4 code5
+ vdd decoder_cosim

.control
set num_threads=1
tran 50p 164n 0 5p
linearize
set wr_singlescale
set wr_vecnames
wrdata decoder_cosim_check.txt v(clk) v(rst_n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20)
+ v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33)
+ v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46)
+ v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
