.subckt input_buffer vinp vinn refp refn voutp voutn vtop vbot ibias vdd vss

* bias diode, 4 unit fingers for 17 uA
* unit finger 4u/0.5u at 4.25 uA, gm/id 15 (pmos tt table), vsg 0.52 V at ss.
* A 1 um mirror would add about 0.25 ns of output settling for little gain.
xdiode ibias ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4

* signal followers, 160 units each, the size of a replica
* 352 fingers of 4u/0.2u at 0.48 ua/um, gm/id 22 tt and 18 ff (pmos tables). Four times the
* first cut's current halves the comparators' common-mode kick on voutp and voutn.
xsourcep voutp ibias vdd vdd sg13_lv_pmos w=640u l=0.5u ng=160
xfollowp vss vinp voutp voutp sg13_lv_pmos w=1408u l=0.2u ng=352
xsourcen voutn ibias vdd vdd sg13_lv_pmos w=640u l=0.5u ng=160
xfollown vss vinn voutn voutn sg13_lv_pmos w=1408u l=0.2u ng=352

* replica followers, same size as the signal followers
* the ladder current (about 25 uA, 6 units) leaves vtop and enters vbot, so the
* top source gets 6 units more and the bottom source 6 units fewer than 160
xsourcetop vtop ibias vdd vdd sg13_lv_pmos w=664u l=0.5u ng=166
xfollowtop vss refp vtop vtop sg13_lv_pmos w=1408u l=0.2u ng=352
xsourcebot vbot ibias vdd vdd sg13_lv_pmos w=616u l=0.5u ng=154
xfollowbot vss refn vbot vbot sg13_lv_pmos w=1408u l=0.2u ng=352

* n-well to substrate, estimate
xwellp voutp vss cparasitic c=150f
xwelln voutn vss cparasitic c=150f
xwelltop vtop vss cparasitic c=150f
xwellbot vbot vss cparasitic c=150f

.ends input_buffer
