.subckt txser d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck2b ck4 ck4b dp dn vdd vss
.ends txser
