.subckt clkrx inp inn ibias ckout vdd vss
.ends clkrx
