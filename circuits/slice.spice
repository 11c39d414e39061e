.subckt slice inp inn refp refn clk en q vdd vss

* drawn cell; its wire loads come from the extracted layout
xcomp inp inn refp refn clkc outp outn vdd vss comparator
xgate clk en clkc vdd vss clock_gate
xlatch outp outn en q vdd vss output_latch

.ends slice
