* supplies lead the port list, because ngspice 45 reads a node past the 100th port that shares
* a name with a parameter (vdd) as that parameter's value
.subckt flash_core vdd vss vinp vinn refp refn ibias clk
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11
+ en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23
+ en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35
+ en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35
+ q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59

* buffer and ladder
xbuffer vinp vinn refp refn voutp voutn vtop vbot ibias vdd vss input_buffer
xladder vtop vbot t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder

* clock spine, true clock to four branches of 15 slices
xspine_in clkb clk vdd vss sg13g2_inv_2
xspine0 spine0 clkb vdd vss sg13g2_inv_4
xspine1 spine1 clkb vdd vss sg13g2_inv_4
xspine2 spine2 clkb vdd vss sg13g2_inv_4
xspine3 spine3 clkb vdd vss sg13g2_inv_4

* estimated wire loads, metal at about 0.15 fF/um
xcw_voutp voutp vss cparasitic c=90f ; 600 um along 60 slices
xcw_voutn voutn vss cparasitic c=90f ; 600 um along 60 slices
xcw_clkb clkb vss cparasitic c=20f ; 130 um to the branch drivers
xcw_spine0 spine0 vss cparasitic c=30f ; 150 um past 15 slices plus vias
xcw_spine1 spine1 vss cparasitic c=30f
xcw_spine2 spine2 vss cparasitic c=30f
xcw_spine3 spine3 vss cparasitic c=30f
xcw_t1 t1 vss cparasitic c=40f ; tap to its own copies and the mirror tap, 250 um
xcw_t2 t2 vss cparasitic c=40f
xcw_t3 t3 vss cparasitic c=40f
xcw_t4 t4 vss cparasitic c=40f
xcw_t5 t5 vss cparasitic c=40f
xcw_t6 t6 vss cparasitic c=40f
xcw_t7 t7 vss cparasitic c=40f
xcw_t8 t8 vss cparasitic c=40f
xcw_t9 t9 vss cparasitic c=40f
xcw_t10 t10 vss cparasitic c=40f
xcw_t11 t11 vss cparasitic c=40f
xcw_t12 t12 vss cparasitic c=40f
xcw_t13 t13 vss cparasitic c=40f
xcw_t14 t14 vss cparasitic c=40f
xcw_t15 t15 vss cparasitic c=40f
xcw_q0 q0 vss cparasitic c=15f ; 80 um to the decoder plus its d pin
xcw_q1 q1 vss cparasitic c=15f
xcw_q2 q2 vss cparasitic c=15f
xcw_q3 q3 vss cparasitic c=15f
xcw_q4 q4 vss cparasitic c=15f
xcw_q5 q5 vss cparasitic c=15f
xcw_q6 q6 vss cparasitic c=15f
xcw_q7 q7 vss cparasitic c=15f
xcw_q8 q8 vss cparasitic c=15f
xcw_q9 q9 vss cparasitic c=15f
xcw_q10 q10 vss cparasitic c=15f
xcw_q11 q11 vss cparasitic c=15f
xcw_q12 q12 vss cparasitic c=15f
xcw_q13 q13 vss cparasitic c=15f
xcw_q14 q14 vss cparasitic c=15f
xcw_q15 q15 vss cparasitic c=15f
xcw_q16 q16 vss cparasitic c=15f
xcw_q17 q17 vss cparasitic c=15f
xcw_q18 q18 vss cparasitic c=15f
xcw_q19 q19 vss cparasitic c=15f
xcw_q20 q20 vss cparasitic c=15f
xcw_q21 q21 vss cparasitic c=15f
xcw_q22 q22 vss cparasitic c=15f
xcw_q23 q23 vss cparasitic c=15f
xcw_q24 q24 vss cparasitic c=15f
xcw_q25 q25 vss cparasitic c=15f
xcw_q26 q26 vss cparasitic c=15f
xcw_q27 q27 vss cparasitic c=15f
xcw_q28 q28 vss cparasitic c=15f
xcw_q29 q29 vss cparasitic c=15f
xcw_q30 q30 vss cparasitic c=15f
xcw_q31 q31 vss cparasitic c=15f
xcw_q32 q32 vss cparasitic c=15f
xcw_q33 q33 vss cparasitic c=15f
xcw_q34 q34 vss cparasitic c=15f
xcw_q35 q35 vss cparasitic c=15f
xcw_q36 q36 vss cparasitic c=15f
xcw_q37 q37 vss cparasitic c=15f
xcw_q38 q38 vss cparasitic c=15f
xcw_q39 q39 vss cparasitic c=15f
xcw_q40 q40 vss cparasitic c=15f
xcw_q41 q41 vss cparasitic c=15f
xcw_q42 q42 vss cparasitic c=15f
xcw_q43 q43 vss cparasitic c=15f
xcw_q44 q44 vss cparasitic c=15f
xcw_q45 q45 vss cparasitic c=15f
xcw_q46 q46 vss cparasitic c=15f
xcw_q47 q47 vss cparasitic c=15f
xcw_q48 q48 vss cparasitic c=15f
xcw_q49 q49 vss cparasitic c=15f
xcw_q50 q50 vss cparasitic c=15f
xcw_q51 q51 vss cparasitic c=15f
xcw_q52 q52 vss cparasitic c=15f
xcw_q53 q53 vss cparasitic c=15f
xcw_q54 q54 vss cparasitic c=15f
xcw_q55 q55 vss cparasitic c=15f
xcw_q56 q56 vss cparasitic c=15f
xcw_q57 q57 vss cparasitic c=15f
xcw_q58 q58 vss cparasitic c=15f
xcw_q59 q59 vss cparasitic c=15f

* slices, copy j of tap k is slice 4(k-1)+j
xslice0 voutp voutn t1 t15 spine0 en0 q0 vdd vss slice
xslice1 voutp voutn t1 t15 spine0 en1 q1 vdd vss slice
xslice2 voutp voutn t1 t15 spine0 en2 q2 vdd vss slice
xslice3 voutp voutn t1 t15 spine0 en3 q3 vdd vss slice
xslice4 voutp voutn t2 t14 spine0 en4 q4 vdd vss slice
xslice5 voutp voutn t2 t14 spine0 en5 q5 vdd vss slice
xslice6 voutp voutn t2 t14 spine0 en6 q6 vdd vss slice
xslice7 voutp voutn t2 t14 spine0 en7 q7 vdd vss slice
xslice8 voutp voutn t3 t13 spine0 en8 q8 vdd vss slice
xslice9 voutp voutn t3 t13 spine0 en9 q9 vdd vss slice
xslice10 voutp voutn t3 t13 spine0 en10 q10 vdd vss slice
xslice11 voutp voutn t3 t13 spine0 en11 q11 vdd vss slice
xslice12 voutp voutn t4 t12 spine0 en12 q12 vdd vss slice
xslice13 voutp voutn t4 t12 spine0 en13 q13 vdd vss slice
xslice14 voutp voutn t4 t12 spine0 en14 q14 vdd vss slice
xslice15 voutp voutn t4 t12 spine1 en15 q15 vdd vss slice
xslice16 voutp voutn t5 t11 spine1 en16 q16 vdd vss slice
xslice17 voutp voutn t5 t11 spine1 en17 q17 vdd vss slice
xslice18 voutp voutn t5 t11 spine1 en18 q18 vdd vss slice
xslice19 voutp voutn t5 t11 spine1 en19 q19 vdd vss slice
xslice20 voutp voutn t6 t10 spine1 en20 q20 vdd vss slice
xslice21 voutp voutn t6 t10 spine1 en21 q21 vdd vss slice
xslice22 voutp voutn t6 t10 spine1 en22 q22 vdd vss slice
xslice23 voutp voutn t6 t10 spine1 en23 q23 vdd vss slice
xslice24 voutp voutn t7 t9 spine1 en24 q24 vdd vss slice
xslice25 voutp voutn t7 t9 spine1 en25 q25 vdd vss slice
xslice26 voutp voutn t7 t9 spine1 en26 q26 vdd vss slice
xslice27 voutp voutn t7 t9 spine1 en27 q27 vdd vss slice
xslice28 voutp voutn t8 t8 spine1 en28 q28 vdd vss slice
xslice29 voutp voutn t8 t8 spine1 en29 q29 vdd vss slice
xslice30 voutp voutn t8 t8 spine2 en30 q30 vdd vss slice
xslice31 voutp voutn t8 t8 spine2 en31 q31 vdd vss slice
xslice32 voutp voutn t9 t7 spine2 en32 q32 vdd vss slice
xslice33 voutp voutn t9 t7 spine2 en33 q33 vdd vss slice
xslice34 voutp voutn t9 t7 spine2 en34 q34 vdd vss slice
xslice35 voutp voutn t9 t7 spine2 en35 q35 vdd vss slice
xslice36 voutp voutn t10 t6 spine2 en36 q36 vdd vss slice
xslice37 voutp voutn t10 t6 spine2 en37 q37 vdd vss slice
xslice38 voutp voutn t10 t6 spine2 en38 q38 vdd vss slice
xslice39 voutp voutn t10 t6 spine2 en39 q39 vdd vss slice
xslice40 voutp voutn t11 t5 spine2 en40 q40 vdd vss slice
xslice41 voutp voutn t11 t5 spine2 en41 q41 vdd vss slice
xslice42 voutp voutn t11 t5 spine2 en42 q42 vdd vss slice
xslice43 voutp voutn t11 t5 spine2 en43 q43 vdd vss slice
xslice44 voutp voutn t12 t4 spine2 en44 q44 vdd vss slice
xslice45 voutp voutn t12 t4 spine3 en45 q45 vdd vss slice
xslice46 voutp voutn t12 t4 spine3 en46 q46 vdd vss slice
xslice47 voutp voutn t12 t4 spine3 en47 q47 vdd vss slice
xslice48 voutp voutn t13 t3 spine3 en48 q48 vdd vss slice
xslice49 voutp voutn t13 t3 spine3 en49 q49 vdd vss slice
xslice50 voutp voutn t13 t3 spine3 en50 q50 vdd vss slice
xslice51 voutp voutn t13 t3 spine3 en51 q51 vdd vss slice
xslice52 voutp voutn t14 t2 spine3 en52 q52 vdd vss slice
xslice53 voutp voutn t14 t2 spine3 en53 q53 vdd vss slice
xslice54 voutp voutn t14 t2 spine3 en54 q54 vdd vss slice
xslice55 voutp voutn t14 t2 spine3 en55 q55 vdd vss slice
xslice56 voutp voutn t15 t1 spine3 en56 q56 vdd vss slice
xslice57 voutp voutn t15 t1 spine3 en57 q57 vdd vss slice
xslice58 voutp voutn t15 t1 spine3 en58 q58 vdd vss slice
xslice59 voutp voutn t15 t1 spine3 en59 q59 vdd vss slice
.ends flash_core
