.subckt rxdiv ck ckb rstn ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob vdd vss
.ends rxdiv
