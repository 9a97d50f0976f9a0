txdrv alone into the pads and rxterm, |Vod| at 3 mA with the edge pulse on

* supplies and references
vsup vdd 0 {vdd}
ib vdd ibias dc 50u

* static controls, 3 ma with the pulse on
vsel1 sel1_in 0 {vdd}
rsel1 sel1_in isel1 50
vsel0 sel0_in 0 {vdd}
rsel0 sel0_in isel0 50
vpce pce_in 0 {vdd}
rpce pce_in pce 50
ven en_in 0 {vdd}
ren en_in en 50

* complementary data from 100 ohm with 50 ps edges, dp rising at 0.5 ns and falling at 8.5 ns
* each level is taken from 7.2 to 7.8 ns after its edge, the same settling as in the driver bench
vdp dpsource 0 pwl(0 0 0.475n 0 0.525n {vdd} 8.475n {vdd} 8.525n 0)
rdp dpsource dp 100
vdn dnsource 0 pwl(0 {vdd} 0.475n {vdd} 0.525n 0 8.475n 0 8.525n {vdd})
rdn dnsource dn 100

xdut dp dn isel1 isel0 pce en ibias padp padn vdd 0 txdrv

* pad and esd capacitance, driver and receiver
cpadp_tx padp 0 200f
cpadn_tx padn 0 200f
cpadp_rx padp 0 200f
cpadn_rx padn 0 200f

.include $ROOT/circuits/rxterm.sp
xterm padp padn ct 0 rxterm

.control
tran 5p 16.4n 0 20p
let tend = 0
let tend = vecmax(time)
let vdiff = v(padp) - v(padn)
let vcm = (v(padp) + v(padn)) / 2
let vodhi = -9
let vodlo = 9
let vcmhi = -9
let vcmlo = -9
meas tran vodhi avg vdiff from=7.7n to=8.3n > /dev/null
meas tran vodlo avg vdiff from=15.7n to=16.3n > /dev/null
meas tran vcmhi avg vcm from=7.7n to=8.3n > /dev/null
meas tran vcmlo avg vcm from=15.7n to=16.3n > /dev/null
if vodhi > 0.05 and vodlo < -0.05 and vcmhi > 0 and vcmlo > 0 and tend > 16.3n
  let a = 1000 * vodhi
  let b = -1000 * vodlo
  echo "vod_3ma_mv = $&a"
  echo "vod_3ma_mv = $&b"
end
.endc
.end
