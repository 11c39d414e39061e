* decoder with reset held for the first two cycles
vreset rst_n 0 pwl(0 0 {2.4/fclk} 0 {2.4/fclk+30p} {vdd})
xdecoder clk rst_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59
+ code0 code1 code2 code3 code4 code5 vdd decoder_cosim
