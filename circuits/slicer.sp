.subckt slicer inp inn clk q qb vdd vss
.ends slicer
