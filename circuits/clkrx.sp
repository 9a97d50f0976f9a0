.subckt clkrx inp inn ibias ckout vdd vss

* bias
* 50 uA reference diode
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input comparators
* Two mirror-loaded pairs with swapped inputs give two single-ended copies half a period
* apart. The cross-coupled stages below average out their unequal rise and fall.
* cmpp and prep follow inp, cmpn and pren follow inn.
* true side
* 200 uA tail, four times the reference
xtailp tailp ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4
* wide pair keeps the tail out of triode at 1.0 V common mode, ss
xpairp1 mirrorp inp tailp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpairp2 cmpp inn tailp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* mirror load
xloadp1 mirrorp mirrorp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadp2 cmpp mirrorp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* complement side
* 200 uA tail, four times the reference
xtailn tailn ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4
* wide pair keeps the tail out of triode at 1.0 V common mode, ss
xpairn1 mirrorn inn tailn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpairn2 cmpn inp tailn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* mirror load
xloadn1 mirrorn mirrorn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadn2 cmpn mirrorn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first inverters
* small enough that the comparators slew in about 60 ps
xnfirstp firstp cmpp vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpfirstp firstp cmpp vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xnfirstn firstn cmpn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpfirstn firstn cmpn vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
* cross-coupled pair as strong as the inverters, so it sets both crossings
xnholdp1 firstn firstp vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpholdp1 firstn firstp vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xnholdn1 firstp firstn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpholdn1 firstp firstn vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78

* pre-drivers
* fan-out of four from the first inverters
xnprep prep firstp vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpprep prep firstp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3
xnpren pren firstn vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xppren pren firstn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3
* cross-coupled pair, about half the pre-drivers
xnholdp2 pren prep vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpholdp2 pren prep vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 m=2
xnholdn2 prep pren vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpholdn2 prep pren vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 m=2

* spine driver
* 0.4 pF of spine and taps within 80 ps at ss, P/N ratio set for 50% duty at tt
xndrive ckout pren vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=4
xpdrive ckout pren vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 m=8
* matching dummy, so both pre-drivers carry the same load
xndummy dummy prep vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=4
xpdummy dummy prep vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 m=8

* wire estimates
cw_tailp tailp vss 2f
cw_mirrorp mirrorp vss 2f
cw_cmpp cmpp vss 2f
cw_tailn tailn vss 2f
cw_mirrorn mirrorn vss 2f
cw_cmpn cmpn vss 2f
cw_firstp firstp vss 2f
cw_firstn firstn vss 2f
cw_prep prep vss 2f
cw_pren pren vss 2f
cw_dummy dummy vss 2f

.ends clkrx
