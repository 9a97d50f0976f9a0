.subckt rxpre inp inn outp outn ibias vdd vss
.ends rxpre
