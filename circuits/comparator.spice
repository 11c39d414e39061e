.subckt comparator inp inn refp refn clkc outp outn vdd vss

* signal and reference pairs, each device drawn as two halves
* 0.48 um2 a device for an input-pair offset of 11 mV; kick and tap charge grow with the area
xsignal_pa drainp inp vss vss sg13_lv_nmos w=1.1u l=0.22u ng=1
xsignal_pb drainp inp vss vss sg13_lv_nmos w=1.1u l=0.22u ng=1
xsignal_na drainn inn vss vss sg13_lv_nmos w=1.1u l=0.22u ng=1
xsignal_nb drainn inn vss vss sg13_lv_nmos w=1.1u l=0.22u ng=1
xreference_pa drainn refp vss vss sg13_lv_nmos w=1.1u l=0.22u ng=1
xreference_pb drainn refp vss vss sg13_lv_nmos w=1.1u l=0.22u ng=1
xreference_na drainp refn vss vss sg13_lv_nmos w=1.1u l=0.22u ng=1
xreference_nb drainp refn vss vss sg13_lv_nmos w=1.1u l=0.22u ng=1

* clocked switches
* their mismatch sets the early current split, 3.8 mV of offset at 2u/0.13u
xclock_p sourcep clkc drainp vss sg13_lv_nmos w=3u l=0.17u ng=2
xclock_n sourcen clkc drainn vss sg13_lv_nmos w=3u l=0.17u ng=2

* latch
xlatch_np outn outp sourcep vss sg13_lv_nmos w=3u l=0.27u ng=2 ; short l keeps vth low at ss, area for 2.3 mV
xlatch_nn outp outn sourcen vss sg13_lv_nmos w=3u l=0.27u ng=2 ; short l keeps vth low at ss, area for 2.3 mV
xlatch_pp outn outp vdd vdd sg13_lv_pmos w=3u l=0.17u ng=2 ; lifts the mid-rail stall at ss, -40 C
xlatch_pn outp outn vdd vdd sg13_lv_pmos w=3u l=0.17u ng=2 ; lifts the mid-rail stall at ss, -40 C

* reset and equalise
xreset_p outp clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; back within 10% in 0.4 ns
xreset_n outn clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; back within 10% in 0.4 ns
xequalise outp clkc outn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; clears the last decision
xpull_p sourcep clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; back to vdd from vss in the 0.7 ns reset at slow; an equaliser passes too little there
xpull_n sourcen clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; back to vdd from vss in the 0.7 ns reset at slow; an equaliser passes too little there

.ends comparator
