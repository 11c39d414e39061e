.subckt slice inp inn refp refn clk en q vdd vss

xcomp inp inn refp refn clkc outp outn vdd vss comparator
xgate clk en clkc vdd vss clock_gate
xlatch outp outn en q vdd vss output_latch

* estimated wire loads
xwire_clk clk vss cparasitic c=0.5f ; spine tap to the nand
xwire_clkc clkc vss cparasitic c=2f ; driver to five gates across the comparator
xwire_outp outp vss cparasitic c=1f ; comparator to the sense gates
xwire_outn outn vss cparasitic c=1f ; comparator to the sense gates
xwire_q q vss cparasitic c=0.5f ; output inverter to the slice edge

.ends slice
