.subckt rxpre inp inn outp outn ibias vdd vss

* bias mirrors
* reference diode at 2.5 uA/um, the density of every nmos mirror below
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=4
* 25 uA into the pmos tail diode
xmbtail pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=2
* 1.25 uA/um like the pmos tail
xmbtaild pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=2
* 25 uA into the top source diode
xmbtop ptop ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=2
* 5 uA/um like the top sources
xmbtopd ptop ptop vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos cascode gate
* 0.5 V at 25 uA, the drop left across the top sources
xrbcp vdd cpsrc vss sky130_fd_pr__res_high_po w=0.69 l=41.3
* replica of the pmos cascodes at their 6 uA/um
xmbcpd pcas pcas cpsrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 25 uA leg
xmbcp pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=2

* nmos cascode gate
* 25 uA leg
xmbcn ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=2
* replica of the nmos cascodes at their 18 uA/um
xmbcnd ncas ncas cnsrc vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4 as=0.4 pd=3.34 ps=3.34
* 0.5 V at 25 uA holds the fold nodes near 0.5 V
xrbcn cnsrc vss vss sky130_fd_pr__res_high_po w=0.69 l=41.3

* pmos pair, low common mode, wells on the tail to avoid body effect
* 1.125 mA at 1.25 uA/um, so the tail needs under 0.15 V
xmtailp tailp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=90
* 1.76 uA/um keeps vsg near 0.95 V at ss and -40 C, and gm/id near 12 when hot
xminpp foldn inp tailp tailp sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=32
xminpn foldp inn tailp tailp sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=32

* nmos pair, high common mode
* 0.65 mA at 2.5 uA/um
xmtailn tailn ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=52
* lvt at 1.9 uA/um reaches half its tail current at 0.66 V at ss and -40 C
xminnp topn inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=17
xminnn topp inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=17

* top sources and pmos cascodes
* 0.7 mA at 5 uA/um, a high overdrive that keeps their noise low
xmtopp topp ptop vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=28
xmtopn topn ptop vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=28
* 0.38 mA left at high common mode keeps their gm well above the nmos pair's output conductance
xmcasp foldp pcas topp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=14
xmcasn foldn pcas topn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=14

* sinks, nmos cascodes and loads
* up to 1.5 mA with 0.45 V across them
xmsinkp foldp sink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=13
xmsinkn foldn sink vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=13
* about 0.5 mA each at 20 uA/um, narrow because their drains load the outputs
xmcnp outp ncas foldp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=5
xmcnn outn ncas foldn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=5
* 1.39 kohm to vdd and 3.1 kohm across, 0.73 kohm a side for 1.5 GHz at ss with both slicers
* the resistor across carries no bias current, which saves 0.9 mA against 0.73 kohm to vdd
xrloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=4.83
xrloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=4.83

* output common-mode loop
* the midpoint of the resistor across the outputs is the sense node
xrsensep outp sense vss sky130_fd_pr__res_high_po w=1.41 l=5.54
xrsensen outn sense vss sky130_fd_pr__res_high_po w=1.41 l=5.54
* 0.61 of vdd, 1.10 V at 1.8 V
xrreftop vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=30
xrrefbot ref vss vss sky130_fd_pr__res_high_po w=0.35 l=48
* 12.5 uA a side
xmcmts cms ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcmtr cmr ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* degeneration puts the loop crossing between 29 and 60 MHz
xrcmdeg cms cmr vss sky130_fd_pr__res_high_po w=0.35 l=40
* small pair, its offset moves only the common mode
xmcms cmd sense cms vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=2
xmcmr sink ref cmr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=2
* 1.25 uA/um for headroom above the sense pair
xmcmd cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcmm sink cmd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.8 pF with the sink gates sets the dominant pole, 78 degrees of margin or more
xccm sink vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wiring estimate
cwpbias pbias vss 2f
cwptop ptop vss 2f
cwcpsrc cpsrc vss 2f
cwpcas pcas vss 2f
cwncas ncas vss 2f
cwcnsrc cnsrc vss 2f
cwtailp tailp vss 2f
cwtailn tailn vss 2f
cwfoldp foldp vss 2f
cwfoldn foldn vss 2f
cwtopp topp vss 2f
cwtopn topn vss 2f
cwsense sense vss 2f
cwref ref vss 2f
cwcms cms vss 2f
cwcmr cmr vss 2f
cwcmd cmd vss 2f
cwsink sink vss 2f
.ends rxpre
