* Ideal ternary comparator with a set offset
.subckt tcmp inp inn clk outp outn vdd vss
Bout outp vss V = (v(inp) - v(inn) > stub_offset) ? v(vdd, vss) : 0
Bbar outn vss V = (v(inp) - v(inn) > stub_offset) ? 0 : v(vdd, vss)
.ends tcmp
