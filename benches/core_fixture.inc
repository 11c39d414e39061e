* supply, clock, references and bias around flash_core; the deck drives vinp_source, vinn_source
* and sets en_copy0 to en_copy3 (1 enables every slice of that copy)
.param ibias_bench=17u
vsupply vdd 0 {vdd}

* clock source, 50 ohm and 30 ps edges, first rising edge a quarter period in
vclock clock_source 0 pulse(0 {vdd} {0.25/fclk} 30p 30p {0.5/fclk-30p} {1/fclk})
rclock clock_source clk 50

* input and reference drive
rinp vinp_source vinp 50
rinn vinn_source vinn 50
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 50
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 50
ibias ibias 0 {ibias_bench}

* enables
venable0 en0 0 dc {vdd*en_copy0}
venable1 en1 0 dc {vdd*en_copy1}
venable2 en2 0 dc {vdd*en_copy2}
venable3 en3 0 dc {vdd*en_copy3}
venable4 en4 0 dc {vdd*en_copy0}
venable5 en5 0 dc {vdd*en_copy1}
venable6 en6 0 dc {vdd*en_copy2}
venable7 en7 0 dc {vdd*en_copy3}
venable8 en8 0 dc {vdd*en_copy0}
venable9 en9 0 dc {vdd*en_copy1}
venable10 en10 0 dc {vdd*en_copy2}
venable11 en11 0 dc {vdd*en_copy3}
venable12 en12 0 dc {vdd*en_copy0}
venable13 en13 0 dc {vdd*en_copy1}
venable14 en14 0 dc {vdd*en_copy2}
venable15 en15 0 dc {vdd*en_copy3}
venable16 en16 0 dc {vdd*en_copy0}
venable17 en17 0 dc {vdd*en_copy1}
venable18 en18 0 dc {vdd*en_copy2}
venable19 en19 0 dc {vdd*en_copy3}
venable20 en20 0 dc {vdd*en_copy0}
venable21 en21 0 dc {vdd*en_copy1}
venable22 en22 0 dc {vdd*en_copy2}
venable23 en23 0 dc {vdd*en_copy3}
venable24 en24 0 dc {vdd*en_copy0}
venable25 en25 0 dc {vdd*en_copy1}
venable26 en26 0 dc {vdd*en_copy2}
venable27 en27 0 dc {vdd*en_copy3}
venable28 en28 0 dc {vdd*en_copy0}
venable29 en29 0 dc {vdd*en_copy1}
venable30 en30 0 dc {vdd*en_copy2}
venable31 en31 0 dc {vdd*en_copy3}
venable32 en32 0 dc {vdd*en_copy0}
venable33 en33 0 dc {vdd*en_copy1}
venable34 en34 0 dc {vdd*en_copy2}
venable35 en35 0 dc {vdd*en_copy3}
venable36 en36 0 dc {vdd*en_copy0}
venable37 en37 0 dc {vdd*en_copy1}
venable38 en38 0 dc {vdd*en_copy2}
venable39 en39 0 dc {vdd*en_copy3}
venable40 en40 0 dc {vdd*en_copy0}
venable41 en41 0 dc {vdd*en_copy1}
venable42 en42 0 dc {vdd*en_copy2}
venable43 en43 0 dc {vdd*en_copy3}
venable44 en44 0 dc {vdd*en_copy0}
venable45 en45 0 dc {vdd*en_copy1}
venable46 en46 0 dc {vdd*en_copy2}
venable47 en47 0 dc {vdd*en_copy3}
venable48 en48 0 dc {vdd*en_copy0}
venable49 en49 0 dc {vdd*en_copy1}
venable50 en50 0 dc {vdd*en_copy2}
venable51 en51 0 dc {vdd*en_copy3}
venable52 en52 0 dc {vdd*en_copy0}
venable53 en53 0 dc {vdd*en_copy1}
venable54 en54 0 dc {vdd*en_copy2}
venable55 en55 0 dc {vdd*en_copy3}
venable56 en56 0 dc {vdd*en_copy0}
venable57 en57 0 dc {vdd*en_copy1}
venable58 en58 0 dc {vdd*en_copy2}
venable59 en59 0 dc {vdd*en_copy3}

xcore vdd 0 vinp vinn refp refn ibias clk
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11
+ en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23
+ en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35
+ en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35
+ q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 flash_core
