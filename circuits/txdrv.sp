.subckt txdrv dp dn isel1 isel0 pce en ibias padp padn vdd vss
.ends txdrv
