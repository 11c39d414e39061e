.subckt clock_gate clk en clkc vdd vss

* nand of clock and enable
* en sits next to the output and clk next to vss, so a disabled gate moves no inner charge
xnand_en clkb en middle vss sg13_lv_nmos w=1u l=0.13u ng=1 ; static pin, wide to shorten the stack
xnand_clk middle clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; about 1 fF clock input with the pmos
xnand_pen clkb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnand_pclk clkb clk vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ; only starts the reset, kept small for the clock input

* driver for the clocked devices
xdrive_n clkc clkb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; about 11 fF, falls to start the reset
xdrive_p clkc clkb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 ; about 11 fF, rises to start the decision

.ends clock_gate
