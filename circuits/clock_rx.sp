.subckt clock_rx padp padn ibias_pre ibias_clk ckout vdd vss
xterm padp padn ct vss rxterm
xpre padp padn outp outn ibias_pre vdd vss rxpre
xclk outp outn ibias_clk ckout vdd vss clkrx
* 100 um from preamp to converter
coutp outp vss 20f
coutn outn vss 20f
.ends clock_rx
