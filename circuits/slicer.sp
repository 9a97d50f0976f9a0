.subckt slicer inp inn clk q qb vdd vss
* input pair and tail
* 8 um for 300 ps at ss with the input common mode down to 1.0 V
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 3 um2 a side, 3.3 mV of offset sigma
xinp drainp inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn drainn inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58

* kickback cancellation
* each device is a gate capacitor from one drain to the opposite input. it follows the pair's own gate-drain charge as the drains fall into triode, so the differential part of the kickback cancels.
* a third of the pair's gate area left the least kickback
xcancelp drainp inn drainp vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcanceln drainn inp drainn vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.3 ad=1.015 as=1.015 pd=7.58 ps=7.58

* regenerative latch
* lvt saves 20 ps at ss, and the pair adds 2.6 mV of offset sigma
xlatchnp setb resetb drainp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatchnn resetb setb drainn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* narrow to keep setb and resetb light
xlatchpp setb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatchpn resetb setb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* precharge
* within 5 mV of vdd by the next edge at ss
xprechargesetb setb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprechargeresetb resetb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wider for the pair and cancellation capacitance on the drains
xprechargep drainp clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprechargen drainn clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* set-reset latch, q side
* the set and reset inputs sit at the bottom of the pull-down stacks, where their channels are on whatever the held state. at the top, their gate capacitance followed the held state and gave 6 mV of hysteresis.
* lifts q with its demux input and 50 um route
xsetp q setb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* with the feedback device, pulls q down one stage after qb rises
xsetn qstack setb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* lvt saves 7 ps on the falling edge of q at ss
xholdqn q qb qstack vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* only holds q high
xholdqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch, qb side
* same as the q side, so setb and resetb carry equal loads
xresetp qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xresetn qbstack resetb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* narrow so that qb rises quickly against it
xholdqbn qb q qbstack vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* only holds qb high
xholdqbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
ctail tail vss 2f
cdrainp drainp vss 2f
cdrainn drainn vss 2f
csetb setb vss 2f
cresetb resetb vss 2f
cqstack qstack vss 2f
cqbstack qbstack vss 2f
.ends slicer
