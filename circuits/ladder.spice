.subckt ladder vtop vbot t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss

* string, vbot to vtop
* 4u/9u straight segments of 600 ohm, 9.6 kohm in all; 36 um2 each gives a
* segment mismatch sigma of 0.25% in the kit's rppd mismatch model
xsegment1 t1 vbot vss rppd w=4u l=9u b=0
xsegment2 t2 t1 vss rppd w=4u l=9u b=0
xsegment3 t3 t2 vss rppd w=4u l=9u b=0
xsegment4 t4 t3 vss rppd w=4u l=9u b=0
xsegment5 t5 t4 vss rppd w=4u l=9u b=0
xsegment6 t6 t5 vss rppd w=4u l=9u b=0
xsegment7 t7 t6 vss rppd w=4u l=9u b=0
xsegment8 t8 t7 vss rppd w=4u l=9u b=0
xsegment9 t9 t8 vss rppd w=4u l=9u b=0
xsegment10 t10 t9 vss rppd w=4u l=9u b=0
xsegment11 t11 t10 vss rppd w=4u l=9u b=0
xsegment12 t12 t11 vss rppd w=4u l=9u b=0
xsegment13 t13 t12 vss rppd w=4u l=9u b=0
xsegment14 t14 t13 vss rppd w=4u l=9u b=0
xsegment15 t15 t14 vss rppd w=4u l=9u b=0
xsegment16 vtop t15 vss rppd w=4u l=9u b=0

* tap decoupling, 3.0 pF single units, for the kick of the larger comparator inputs
xdecouple1 t1 vss cap_cmim w=44.7u l=44.7u
xdecouple2 t2 vss cap_cmim w=44.7u l=44.7u
xdecouple3 t3 vss cap_cmim w=44.7u l=44.7u
xdecouple4 t4 vss cap_cmim w=44.7u l=44.7u
xdecouple5 t5 vss cap_cmim w=44.7u l=44.7u
xdecouple6 t6 vss cap_cmim w=44.7u l=44.7u
xdecouple7 t7 vss cap_cmim w=44.7u l=44.7u
xdecouple8 t8 vss cap_cmim w=44.7u l=44.7u
xdecouple9 t9 vss cap_cmim w=44.7u l=44.7u
xdecouple10 t10 vss cap_cmim w=44.7u l=44.7u
xdecouple11 t11 vss cap_cmim w=44.7u l=44.7u
xdecouple12 t12 vss cap_cmim w=44.7u l=44.7u
xdecouple13 t13 vss cap_cmim w=44.7u l=44.7u
xdecouple14 t14 vss cap_cmim w=44.7u l=44.7u
xdecouple15 t15 vss cap_cmim w=44.7u l=44.7u

.ends ladder
