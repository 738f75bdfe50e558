* Ideal binary comparator path with a set offset
.subckt cmpgate clk en_t en_b en_p clk_t clk_b pre_en vdd vss
Bclk clk_b vss V = v(clk, vss)
Bt clk_t vss V = 0
Bp pre_en vss V = v(en_p, vss)
.ends cmpgate

.subckt bpre inp inn outp outn en ibias vdd vss
Ep outp vss inp vss 1
En outn vss inn vss 1
Rbias ibias vss 1meg
.ends bpre

.subckt blatch inp inn clk outp outn vdd vss
Bout outp vss V = (v(inp) - v(inn) > stub_offset) ? v(vdd, vss) : 0
Bbar outn vss V = (v(inp) - v(inn) > stub_offset) ? 0 : v(vdd, vss)
.ends blatch
