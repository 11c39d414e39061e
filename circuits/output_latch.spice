.subckt output_latch outp outn en q vdd vss

* sense gates
* one nand on each comparator output; the reset side takes en and the set side a tied input
* in the same place, so both outputs see the same load
xsense_pp reset_pulse outp vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; trips below the common-mode dip
xsense_pe reset_pulse en vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xsense_np reset_pulse outp reset_middle vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; trips below the common-mode dip
xsense_ne reset_middle en vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xsense_pn set_pulse outn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; trips below the common-mode dip
xsense_pt set_pulse vdd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xsense_nn set_pulse outn set_middle vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; trips below the common-mode dip
xsense_nt set_middle vdd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* latch
* the pulses pull one side low against a weak cross-coupled pair; en low holds the reset pulse high
xset state set_pulse vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; overrides the keeper pmos
xreset state_b reset_pulse vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; overrides the keeper pmos
xkeep_n state state_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkeep_p state state_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; lifts the state node after a reset pulse, the slower edge of q; still overridden by the 1 um pulse nmos
xkeep_nb state_b state vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkeep_pb state_b state vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; lifts the state node after a reset pulse, the slower edge of q; still overridden by the 1 um pulse nmos

* output
* the state_b side carries an equal inverter so that both latch nodes see the same load
xq_n q state vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 15 fF of wire and the decoder pin
xq_p q state vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; 15 fF of wire and the decoder pin
xqb_n qb state_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xqb_p qb state_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

.ends output_latch
