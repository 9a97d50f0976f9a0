.subckt dly ckin code4 code3 code2 code1 code0 clk clkb vdd vss

* input stage
* restoring-stage size, about 2 fF at ckin
xnin s0 ckin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpin s0 ckin vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* code buffers
* minimum inverter, about 1.2 fF a code pin
xncode0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcode0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncode1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcode1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncode2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcode2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncode3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcode3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncode4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcode4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one driver finger for every four loads, so the five switch gates see about the same edge
xndrive0 sw0 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdrive0 sw0 codeb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndrive1 sw1 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdrive1 sw1 codeb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndrive2 sw2 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpdrive2 sw2 codeb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xndrive3 sw3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xpdrive3 sw3 codeb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xndrive4 sw4 codeb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xpdrive4 sw4 codeb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8

* A load unit is a 0.42 x 0.8 um gate capacitor whose channel is switched to vss, about half
* an LSB on one stage. Both stages of a pair carry the same units. Every bit is spread along
* the line (bit 4 two units a stage, bit 3 one, bit 2 every second pair, bit 1 pairs 3 and 7,
* bit 0 pair 5), so a code step moves an edge already in the line by one LSB at most.
* An idle unit's channel is held at vdd by a PMOS. Left floating, it kept a charge that
* followed the duty cycle and the line amplified duty error.

* pair 1 (first half), bits 4 3
* stage 1
xn1 s1 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 s1 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap1_4 ch1_4 s1 ch1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw1_4 ch1_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark1_4 ch1_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap1_3 ch1_3 s1 ch1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1_3 ch1_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark1_3 ch1_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap2_4 ch2_4 s2 ch2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw2_4 ch2_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark2_4 ch2_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap2_3 ch2_3 s2 ch2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw2_3 ch2_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark2_3 ch2_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair 2 (first half), bits 4 3 2
* stage 3
xn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap3_4 ch3_4 s3 ch3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw3_4 ch3_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark3_4 ch3_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap3_3 ch3_3 s3 ch3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw3_3 ch3_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark3_3 ch3_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap3_2 ch3_2 s3 ch3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw3_2 ch3_2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark3_2 ch3_2 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 4
xn4 s4 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp4 s4 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap4_4 ch4_4 s4 ch4_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw4_4 ch4_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark4_4 ch4_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap4_3 ch4_3 s4 ch4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw4_3 ch4_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark4_3 ch4_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap4_2 ch4_2 s4 ch4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw4_2 ch4_2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark4_2 ch4_2 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair 3 (first half), bits 4 3 1
* stage 5
xn5 s5 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp5 s5 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap5_4 ch5_4 s5 ch5_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw5_4 ch5_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark5_4 ch5_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap5_3 ch5_3 s5 ch5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw5_3 ch5_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark5_3 ch5_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap5_1 ch5_1 s5 ch5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw5_1 ch5_1 sw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark5_1 ch5_1 sw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 6
xn6 s6 s5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp6 s6 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap6_4 ch6_4 s6 ch6_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw6_4 ch6_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark6_4 ch6_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap6_3 ch6_3 s6 ch6_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw6_3 ch6_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark6_3 ch6_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap6_1 ch6_1 s6 ch6_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw6_1 ch6_1 sw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark6_1 ch6_1 sw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair 4 (first half), bits 4 3 2
* stage 7
xn7 s7 s6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp7 s7 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap7_4 ch7_4 s7 ch7_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw7_4 ch7_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark7_4 ch7_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap7_3 ch7_3 s7 ch7_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw7_3 ch7_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark7_3 ch7_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap7_2 ch7_2 s7 ch7_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw7_2 ch7_2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark7_2 ch7_2 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 8
xn8 s8 s7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp8 s8 s7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap8_4 ch8_4 s8 ch8_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw8_4 ch8_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark8_4 ch8_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap8_3 ch8_3 s8 ch8_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw8_3 ch8_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark8_3 ch8_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap8_2 ch8_2 s8 ch8_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw8_2 ch8_2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark8_2 ch8_2 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* middle restore
* three stages, so the second half runs inverted and cancels the first half's distortion
xnmid1 mid1 s8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpmid1 mid1 s8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnmid2 mid2 mid1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpmid2 mid2 mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnmid3 mid3 mid2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpmid3 mid3 mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* pair 5 (second half), bits 4 3 0
* stage 9
xn9 s9 mid3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp9 s9 mid3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap9_4 ch9_4 s9 ch9_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw9_4 ch9_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark9_4 ch9_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap9_3 ch9_3 s9 ch9_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw9_3 ch9_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark9_3 ch9_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap9_0 ch9_0 s9 ch9_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw9_0 ch9_0 sw0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark9_0 ch9_0 sw0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 10
xn10 s10 s9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp10 s10 s9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap10_4 ch10_4 s10 ch10_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw10_4 ch10_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark10_4 ch10_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap10_3 ch10_3 s10 ch10_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw10_3 ch10_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark10_3 ch10_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap10_0 ch10_0 s10 ch10_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw10_0 ch10_0 sw0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark10_0 ch10_0 sw0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair 6 (second half), bits 4 3 2
* stage 11
xn11 s11 s10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp11 s11 s10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap11_4 ch11_4 s11 ch11_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw11_4 ch11_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark11_4 ch11_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap11_3 ch11_3 s11 ch11_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw11_3 ch11_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark11_3 ch11_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap11_2 ch11_2 s11 ch11_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw11_2 ch11_2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark11_2 ch11_2 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 12
xn12 s12 s11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp12 s12 s11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap12_4 ch12_4 s12 ch12_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw12_4 ch12_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark12_4 ch12_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap12_3 ch12_3 s12 ch12_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw12_3 ch12_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark12_3 ch12_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap12_2 ch12_2 s12 ch12_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw12_2 ch12_2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark12_2 ch12_2 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair 7 (second half), bits 4 3 1
* stage 13
xn13 s13 s12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp13 s13 s12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap13_4 ch13_4 s13 ch13_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw13_4 ch13_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark13_4 ch13_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap13_3 ch13_3 s13 ch13_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw13_3 ch13_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark13_3 ch13_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap13_1 ch13_1 s13 ch13_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw13_1 ch13_1 sw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark13_1 ch13_1 sw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 14
xn14 s14 s13 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp14 s14 s13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap14_4 ch14_4 s14 ch14_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw14_4 ch14_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark14_4 ch14_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap14_3 ch14_3 s14 ch14_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw14_3 ch14_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark14_3 ch14_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap14_1 ch14_1 s14 ch14_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw14_1 ch14_1 sw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark14_1 ch14_1 sw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair 8 (second half), bits 4 3 2
* stage 15
xn15 s15 s14 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp15 s15 s14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap15_4 ch15_4 s15 ch15_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw15_4 ch15_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark15_4 ch15_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap15_3 ch15_3 s15 ch15_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw15_3 ch15_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark15_3 ch15_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap15_2 ch15_2 s15 ch15_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw15_2 ch15_2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark15_2 ch15_2 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 16
xn16 s16 s15 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp16 s16 s15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcap16_4 ch16_4 s16 ch16_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xsw16_4 ch16_4 sw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xpark16_4 ch16_4 sw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcap16_3 ch16_3 s16 ch16_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw16_3 ch16_3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark16_3 ch16_3 sw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap16_2 ch16_2 s16 ch16_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw16_2 ch16_2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark16_2 ch16_2 sw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* end restore
* copies the middle restore and the input stage, so their distortion cancels
xnend1 end1 s16 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpend1 end1 s16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnend2 end2 end1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpend2 end2 end1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnend3 end3 end2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpend3 end3 end2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnend4 line end3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpend4 line end3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* duty correction stage
* A fixed inverter in parallel with one whose pull-down and pull-up are steered by tune.
* The fixed half keeps the clock alive at either end of tune; the 0.5 um steering gates
* also carry most of the integrator capacitance.
xnadj adj line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpadj adj line vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnadjsw adj line adjn vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnadjctl adjn tune vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpadjsw adj line adjp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpadjctl adjp tune vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* 1 um gate load slows adj, so a tune step moves the edge further
xcadj vss adj vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* restore to the line's stage size
xnfix fixed adj vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpfix fixed adj vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* phase split
* true1 is a second steered stage on tuneb, so clkb's duty is set apart from clk's
xntrue1 true1 fixed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptrue1 true1 fixed vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xntrue1sw true1 fixed truen vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xntrue1ctl truen tuneb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xptrue1sw true1 fixed truep vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xptrue1ctl truep tuneb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* true2, comp2 and the pass gate sized for equal delay of both sides at tt
xntrue2 true2 true1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xptrue2 true2 true1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
xnpass comp1 vdd fixed vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppass comp1 vss fixed vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xncomp2 comp2 comp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpcomp2 comp2 comp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
* cross-coupled pair aligns the two sides' crossings
xnhold1 comp2 true2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphold1 comp2 true2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xnhold2 true2 comp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphold2 true2 comp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* output drivers
* slicer clock input, rxdiv clock pin and 100 um of wire on each
xnclk clk comp2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpclk clk comp2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.3 l=0.15 ad=2.117 as=2.117 pd=15.18 ps=15.18
xnclkb clkb true2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpclkb clkb true2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.3 l=0.15 ad=2.117 as=2.117 pd=15.18 ps=15.18
* output cross-coupled pair, a third of the driver
xnlock1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplock1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xnlock2 clk clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplock2 clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* duty sense
* about 2 ns rc on each output against vdd/2 from two equal resistors (9 uA)
xrclk clk sclk vss sky130_fd_pr__res_high_po w=0.35 l=55
xcclk vss sclk vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrclkb clkb sclkb vss sky130_fd_pr__res_high_po w=0.35 l=55
xcclkb vss sclkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrhalfup vdd half vss sky130_fd_pr__res_high_po w=0.35 l=110
xrhalfdown half vss vss sky130_fd_pr__res_high_po w=0.35 l=110
xchalf vss half vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator for clk
* Mirror-loaded pair with a triode tail, 4 to 13 uA over corners. The diode clamp holds
* tune within about 0.8 V of the mirror while the clock is stopped, which shortens the
* settling after the clock starts (25 ns at tt, up to 60 ns at ss).
xatail atail vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapair1 amirror half atail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xapair2 tune sclk atail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaload1 amirror amirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xaload2 tune amirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xaclamp tune tune amirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xacint vss tune vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator for clkb
xbtail btail vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpair1 bmirror sclkb btail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpair2 tuneb half btail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbload1 bmirror bmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbload2 tuneb bmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbclamp tuneb tuneb bmirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbcint vss tuneb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw_s0 s0 vss 2f
cw_codeb0 codeb0 vss 2f
cw_codeb1 codeb1 vss 2f
cw_codeb2 codeb2 vss 2f
cw_codeb3 codeb3 vss 2f
cw_codeb4 codeb4 vss 2f
cw_sw0 sw0 vss 2f
cw_sw1 sw1 vss 2f
cw_sw2 sw2 vss 2f
cw_sw3 sw3 vss 2f
cw_sw4 sw4 vss 2f
cw_s1 s1 vss 2f
cw_ch1_4 ch1_4 vss 2f
cw_ch1_3 ch1_3 vss 2f
cw_s2 s2 vss 2f
cw_ch2_4 ch2_4 vss 2f
cw_ch2_3 ch2_3 vss 2f
cw_s3 s3 vss 2f
cw_ch3_4 ch3_4 vss 2f
cw_ch3_3 ch3_3 vss 2f
cw_ch3_2 ch3_2 vss 2f
cw_s4 s4 vss 2f
cw_ch4_4 ch4_4 vss 2f
cw_ch4_3 ch4_3 vss 2f
cw_ch4_2 ch4_2 vss 2f
cw_s5 s5 vss 2f
cw_ch5_4 ch5_4 vss 2f
cw_ch5_3 ch5_3 vss 2f
cw_ch5_1 ch5_1 vss 2f
cw_s6 s6 vss 2f
cw_ch6_4 ch6_4 vss 2f
cw_ch6_3 ch6_3 vss 2f
cw_ch6_1 ch6_1 vss 2f
cw_s7 s7 vss 2f
cw_ch7_4 ch7_4 vss 2f
cw_ch7_3 ch7_3 vss 2f
cw_ch7_2 ch7_2 vss 2f
cw_s8 s8 vss 2f
cw_ch8_4 ch8_4 vss 2f
cw_ch8_3 ch8_3 vss 2f
cw_ch8_2 ch8_2 vss 2f
cw_mid1 mid1 vss 2f
cw_mid2 mid2 vss 2f
cw_mid3 mid3 vss 2f
cw_s9 s9 vss 2f
cw_ch9_4 ch9_4 vss 2f
cw_ch9_3 ch9_3 vss 2f
cw_ch9_0 ch9_0 vss 2f
cw_s10 s10 vss 2f
cw_ch10_4 ch10_4 vss 2f
cw_ch10_3 ch10_3 vss 2f
cw_ch10_0 ch10_0 vss 2f
cw_s11 s11 vss 2f
cw_ch11_4 ch11_4 vss 2f
cw_ch11_3 ch11_3 vss 2f
cw_ch11_2 ch11_2 vss 2f
cw_s12 s12 vss 2f
cw_ch12_4 ch12_4 vss 2f
cw_ch12_3 ch12_3 vss 2f
cw_ch12_2 ch12_2 vss 2f
cw_s13 s13 vss 2f
cw_ch13_4 ch13_4 vss 2f
cw_ch13_3 ch13_3 vss 2f
cw_ch13_1 ch13_1 vss 2f
cw_s14 s14 vss 2f
cw_ch14_4 ch14_4 vss 2f
cw_ch14_3 ch14_3 vss 2f
cw_ch14_1 ch14_1 vss 2f
cw_s15 s15 vss 2f
cw_ch15_4 ch15_4 vss 2f
cw_ch15_3 ch15_3 vss 2f
cw_ch15_2 ch15_2 vss 2f
cw_s16 s16 vss 2f
cw_ch16_4 ch16_4 vss 2f
cw_ch16_3 ch16_3 vss 2f
cw_ch16_2 ch16_2 vss 2f
cw_end1 end1 vss 2f
cw_end2 end2 vss 2f
cw_end3 end3 vss 2f
cw_line line vss 2f
cw_true1 true1 vss 2f
cw_true2 true2 vss 2f
cw_comp1 comp1 vss 2f
cw_comp2 comp2 vss 2f


cw_adj adj vss 2f
cw_adjn adjn vss 2f
cw_adjp adjp vss 2f
cw_fixed fixed vss 2f
cw_sclk sclk vss 2f
cw_sclkb sclkb vss 2f
cw_atail atail vss 2f
cw_btail btail vss 2f
cw_amirror amirror vss 2f
cw_bmirror bmirror vss 2f
cw_tune tune vss 2f
cw_tuneb tuneb vss 2f
cw_half half vss 2f
cw_truen truen vss 2f
cw_truep truep vss 2f
.ends dly
