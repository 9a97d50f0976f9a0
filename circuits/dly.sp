.subckt dly ckin code4 code3 code2 code1 code0 clk clkb vdd vss
.ends dly
