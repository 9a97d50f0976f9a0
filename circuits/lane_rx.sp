.subckt lane_rx padp padn ckin code4 code3 code2 code1 code0 rstn ibias
+ qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 ck4e ck4o
+ vdd_pre vdd_slc vdd_dmx vdd_div vdd_dly vss
xterm padp padn ct vss rxterm
xpre padp padn outp outn ibias vdd_pre vss rxpre
xslce outp outn clk se seb vdd_slc vss slicer
xslco outp outn clkb so sob vdd_slc vss slicer
xdly ckin code4 code3 code2 code1 code0 clk clkb vdd_dly vss dly
xdiv clk clkb rstn ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob vdd_div vss rxdiv
xdmxe se ck2e ck2eb ck4e ck4eb qe3 qe2 qe1 qe0 vdd_dmx vss rxdemux
xdmxo so ck2o ck2ob ck4o ck4ob qo3 qo2 qo1 qo0 vdd_dmx vss rxdemux

* routed nets at 0.2 fF/um
coutp outp vss 20f
coutn outn vss 20f
cclk clk vss 20f
cclkb clkb vss 20f
cse se vss 10f
cso so vss 10f
cseb seb vss 4f
csob sob vss 4f
cck2e ck2e vss 10f
cck2eb ck2eb vss 10f
cck4e ck4e vss 10f
cck4eb ck4eb vss 10f
cck2o ck2o vss 10f
cck2ob ck2ob vss 10f
cck4o ck4o vss 10f
cck4ob ck4ob vss 10f
.ends lane_rx
