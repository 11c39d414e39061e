* source models of the buffer and ladder around one slice, and clock spine loads

* signal follower output and one signal line
* the line carries its wire, the follower well and the 59 other slices: their signal gates
* (265 fF) and their drawn gate tracks (8.7 fF each on the extracted slice)
.subckt signal_line source line vss rbuffer=70
rbuffer source line {rbuffer}
xwire line vss cparasitic c=90f
xwell line vss cparasitic c=150f
xgates line vss cparasitic c=780f
.ends signal_line

* ladder tap with its decoupling
.subckt ladder_tap source tap vss rtap=2.7k
rtap source tap {rtap}
xdecouple tap vss cap_cmim w=44.7u l=44.7u
xwire tap vss cparasitic c=40f
.ends ladder_tap

* disabled slice clock inputs on one spine branch
.subckt clock_loads13 clk vdd vss
x1 clk vss clkc1 vdd vss clock_gate
x2 clk vss clkc2 vdd vss clock_gate
x3 clk vss clkc3 vdd vss clock_gate
x4 clk vss clkc4 vdd vss clock_gate
x5 clk vss clkc5 vdd vss clock_gate
x6 clk vss clkc6 vdd vss clock_gate
x7 clk vss clkc7 vdd vss clock_gate
x8 clk vss clkc8 vdd vss clock_gate
x9 clk vss clkc9 vdd vss clock_gate
x10 clk vss clkc10 vdd vss clock_gate
x11 clk vss clkc11 vdd vss clock_gate
x12 clk vss clkc12 vdd vss clock_gate
x13 clk vss clkc13 vdd vss clock_gate
.ends clock_loads13

.subckt clock_loads14 clk vdd vss
xloads clk vdd vss clock_loads13
x14 clk vss clkc14 vdd vss clock_gate
.ends clock_loads14

.subckt clock_loads15 clk vdd vss
xloads clk vdd vss clock_loads14
x15 clk vss clkc15 vdd vss clock_gate
.ends clock_loads15

* the three other branches of the spine, each an inv_4 into its wire and 15 disabled
* slice clock inputs, hung on clkb as in flash_core
.subckt spine_branches3 clkb vdd vss
xdrive1 branch1 clkb vdd vss sg13g2_inv_4
xdrive2 branch2 clkb vdd vss sg13g2_inv_4
xdrive3 branch3 clkb vdd vss sg13g2_inv_4
xwire1 branch1 vss cparasitic c=30f
xwire2 branch2 vss cparasitic c=30f
xwire3 branch3 vss cparasitic c=30f
xloads1 branch1 vdd vss clock_loads15
xloads2 branch2 vdd vss clock_loads15
xloads3 branch3 vdd vss clock_loads15
.ends spine_branches3
