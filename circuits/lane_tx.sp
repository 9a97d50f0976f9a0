.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck2b ck4 ck4b isel1 isel0 pce en ibias
+ padp padn vdd_ser vdd_drv vss
xser d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck2b ck4 ck4b dp dn vdd_ser vss txser
xdrv dp dn isel1 isel0 pce en ibias padp padn vdd_drv vss txdrv
* 30 um from serializer to bridge
cdp dp vss 6f
cdn dn vss 6f
.ends lane_tx
