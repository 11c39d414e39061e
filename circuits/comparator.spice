.subckt comparator inp inn refp refn clkc outp outn vdd vss

* signal and reference pairs
* 0.36 um2 each for 13 mV offset sigma, l 0.2 for gm/id 9 at the ss common mode
xsignal_p drainp inp vss vss sg13_lv_nmos w=1.8u l=0.2u ng=1
xsignal_n drainn inn vss vss sg13_lv_nmos w=1.8u l=0.2u ng=1
xreference_p drainn refp vss vss sg13_lv_nmos w=1.8u l=0.2u ng=1
xreference_n drainp refn vss vss sg13_lv_nmos w=1.8u l=0.2u ng=1

* clocked switches
xclock_p sourcep clkc drainp vss sg13_lv_nmos w=2u l=0.13u ng=1 ; low drop under the latch current
xclock_n sourcen clkc drainn vss sg13_lv_nmos w=2u l=0.13u ng=1 ; low drop under the latch current

* latch
xlatch_np outn outp sourcep vss sg13_lv_nmos w=2u l=0.2u ng=1 ; l 0.2 sits 60 mV lower in vth at ss
xlatch_nn outp outn sourcen vss sg13_lv_nmos w=2u l=0.2u ng=1 ; l 0.2 sits 60 mV lower in vth at ss
xlatch_pp outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; lifts the mid-rail stall at ss, -40 C
xlatch_pn outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; lifts the mid-rail stall at ss, -40 C

* reset and equalise
xreset_p outp clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; back within 10% in 0.4 ns
xreset_n outn clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; back within 10% in 0.4 ns
xequalise outp clkc outn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; clears the last decision

.ends comparator
