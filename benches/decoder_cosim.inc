* decoder in d_cosim with analog bridges
.subckt decoder_cosim clk rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+ q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40
+ q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 code0 code1 code2
+ code3 code4 code5 vdd

* Every sense bridge has the same delay, so a q edge keeps its place against the clk edge.
.model decoder_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model decoder_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=20p t_fall=20p

* the path is filled in by each run, in lower case, since ngspice lowercases it; with the vvp
* not found, ivlng reports it once and ngspice runs on with every code at 0
.model decoder_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/decoder_cosim.vvp"]

* ports control[1:0], q_upper[29:0] and q_lower[29:0] of the wrapper, top bit first
asense [rst_n clk q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41
+ q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18
+ q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [d_rst_n d_clk d_q59 d_q58
+ d_q57 d_q56 d_q55 d_q54 d_q53 d_q52 d_q51 d_q50 d_q49 d_q48 d_q47 d_q46 d_q45 d_q44 d_q43
+ d_q42 d_q41 d_q40 d_q39 d_q38 d_q37 d_q36 d_q35 d_q34 d_q33 d_q32 d_q31 d_q30 d_q29 d_q28
+ d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13
+ d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] decoder_sense

alogic [d_rst_n d_clk d_q59 d_q58 d_q57 d_q56 d_q55 d_q54 d_q53 d_q52 d_q51 d_q50 d_q49 d_q48
+ d_q47 d_q46 d_q45 d_q44 d_q43 d_q42 d_q41 d_q40 d_q39 d_q38 d_q37 d_q36 d_q35 d_q34 d_q33
+ d_q32 d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18
+ d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1
+ d_q0] [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] decoder_logic

adrive [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] [code5 code4 code3 code2 code1 code0] decoder_drive
.ends decoder_cosim
