.subckt rxdemux d ck2 ck2b ck4 ck4b q3 q2 q1 q0 vdd vss
.ends rxdemux
