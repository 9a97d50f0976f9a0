txdrv driver bench: pads, receiver pads and rxterm, with the edge pulse on and off
.param sel1=1 sel0=1 pceon=1

* supplies and reference
vsup vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ib vdd_drv ibias dc 50u

* static controls
vsel1 sel1_in 0 {sel1*vdd}
rsel1 sel1_in isel1 50
vsel0 sel0_in 0 {sel0*vdd}
rsel0 sel0_in isel0 50
vpce pce_in 0 {pceon*vdd}
rpce pce_in pce 50
ven en_in 0 {vdd}
ren en_in en 50

* dp holds 1 for 10 ns and 0 for 10 ns, then toggles at 2 gb/s
vdata data 0 pwl(
+ 0n 0 9.975n 0 10.025n {vdd} 19.975n {vdd} 20.025n 0 20.475n 0 20.525n {vdd} 20.975n {vdd}
+ 21.025n 0 21.475n 0 21.525n {vdd} 21.975n {vdd} 22.025n 0 22.475n 0 22.525n {vdd}
+ 22.975n {vdd} 23.025n 0 23.475n 0 23.525n {vdd} 23.975n {vdd} 24.025n 0 24.475n 0
+ 24.525n {vdd} 24.975n {vdd} 25.025n 0 25.475n 0 25.525n {vdd} 25.975n {vdd} 26.025n 0
+ 26.475n 0 26.525n {vdd} 26.975n {vdd} 27.025n 0 27.475n 0 27.525n {vdd} 27.975n {vdd}
+ 28.025n 0 28.475n 0 28.525n {vdd} 28.975n {vdd} 29.025n 0 29.475n 0 29.525n {vdd}
+ 29.975n {vdd} 30.025n 0 30.475n 0 30.525n {vdd} 30.975n {vdd} 31.025n 0 31.475n 0
+ 31.525n {vdd})
vdatab datab 0 pwl(
+ 0n {vdd} 9.975n {vdd} 10.025n 0 19.975n 0 20.025n {vdd} 20.475n {vdd} 20.525n 0 20.975n 0
+ 21.025n {vdd} 21.475n {vdd} 21.525n 0 21.975n 0 22.025n {vdd} 22.475n {vdd} 22.525n 0
+ 22.975n 0 23.025n {vdd} 23.475n {vdd} 23.525n 0 23.975n 0 24.025n {vdd} 24.475n {vdd}
+ 24.525n 0 24.975n 0 25.025n {vdd} 25.475n {vdd} 25.525n 0 25.975n 0 26.025n {vdd}
+ 26.475n {vdd} 26.525n 0 26.975n 0 27.025n {vdd} 27.475n {vdd} 27.525n 0 27.975n 0
+ 28.025n {vdd} 28.475n {vdd} 28.525n 0 28.975n 0 29.025n {vdd} 29.475n {vdd} 29.525n 0
+ 29.975n 0 30.025n {vdd} 30.475n {vdd} 30.525n 0 30.975n 0 31.025n {vdd} 31.475n {vdd}
+ 31.525n 0)
rdata data data_pre 50
rdatab datab datab_pre 50

* serializer stand-in until txser lands: a pre-driver's last inverters, about 50 ps into 150 ff
xpren dp_pre data_pre 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprep dp_pre data_pre vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpren_b dn_pre datab_pre 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprep_b dn_pre datab_pre vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
vmdp dp_pre dp 0
vmdn dn_pre dn 0

xdut dp dn isel1 isel0 pce en ibias drv_padp drv_padn vdd_drv 0 txdrv

* common-mode injection at the pads for the loop gain, 0 v in the transient
vbreakp drv_padp padp dc 0 ac 1
vbreakn drv_padn padn dc 0 ac 1

* pad and esd capacitance, driver and receiver
cpadp_tx padp 0 200f
cpadn_tx padn 0 200f
cpadp_rx padp 0 200f
cpadn_rx padn 0 200f
xterm padp padn ct 0 rxterm

* the long route's extra common-mode load, switched in for the 10 pf loop run
croute ct 0 1e-18
* ac ground on the sense node, to take the driver's port admittance with the loop open
cloop xdut.sense loop_ground 1e-18
vloop loop_ground 0 0

.control
let vddv = @vsup[dc]
let half = vddv / 2

* 3 ma, pulse on
tran 2p 32n
let vdiff = v(padp) - v(padn)
let vcm = (v(padp) + v(padn)) / 2
let vodhi = -9
let vodlo = 9
let vcmhi = -9
let vcmlo = -9
meas tran vodhi avg vdiff from=9.5n to=10n > /dev/null
meas tran vodlo avg vdiff from=19.5n to=20n > /dev/null
meas tran vcmhi avg vcm from=9.5n to=10n > /dev/null
meas tran vcmlo avg vcm from=19.5n to=20n > /dev/null
if vodhi > 0.05 and vodlo < -0.05 and vcmhi > 0 and vcmlo > 0
  let a = 1000 * vodhi
  let b = -1000 * vodlo
  echo "vod_3ma_mv = $&a"
  echo "vod_3ma_mv = $&b"
  echo "vcm_3ma_v = $&vcmhi"
  echo "vcm_3ma_v = $&vcmlo"
end

let step = vodhi - vodlo
let th20 = vodhi - 0.2 * step
let th80 = vodhi - 0.8 * step
let tf20 = -1
let tf80 = -1
let tr20 = -1
let tr80 = -1
meas tran tf20 when vdiff=$&th20 fall=1 td=9.8n > /dev/null
meas tran tf80 when vdiff=$&th80 fall=1 td=9.8n > /dev/null
meas tran tr80 when vdiff=$&th80 rise=1 td=19.8n > /dev/null
meas tran tr20 when vdiff=$&th20 rise=1 td=19.8n > /dev/null
if tf20 > 9.8n and tf80 > tf20 and tr80 > 19.8n and tr20 > tr80
  let a = (tf80 - tf20) * 1e12
  let b = (tr20 - tr80) * 1e12
  echo "edge_pce_on_ps = $&a"
  echo "edge_pce_on_ps = $&b"
end

let pn1 = -1
let pn2 = -1
let pp1 = -1
let pp2 = -1
meas tran pn1 when v(xdut.pulse_n)=$&half rise=1 td=24n > /dev/null
meas tran pn2 when v(xdut.pulse_n)=$&half fall=1 td=24n > /dev/null
meas tran pp1 when v(xdut.pulse_p)=$&half fall=1 td=24n > /dev/null
meas tran pp2 when v(xdut.pulse_p)=$&half rise=1 td=24n > /dev/null
if pn1 > 24n and pn2 > pn1 and pp1 > 24n and pp2 > pp1
  let a = (pn2 - pn1) * 1e12
  let b = (pp2 - pp1) * 1e12
  echo "pulse_ps = $&a"
  echo "pulse_ps = $&b"
end

* headroom is taken only while the bottom pulse switch is on
let firing = v(xdut.pulse_n) gt half
let idle = 1 - firing
if vecmax(firing) > 0.5
  let spantop = vddv - v(xdut.top) + 10 * idle
  let spanbot = v(xdut.bot) + 10 * idle
  let a = vecmin(spantop)
  let b = vecmin(spanbot)
  echo "headroom_top_v = $&a"
  echo "headroom_bot_v = $&b"
end

let idrv = 1
meas tran idrv avg i(vdrv) from=24n to=32n > /dev/null
if idrv < 0
  let a = -1000 * idrv * vddv
  echo "power_3ma_mw = $&a"
end

let qdp = -1
let qdn = -1
meas tran qdp integ i(vmdp) from=19.9n to=20.4n > /dev/null
meas tran qdn integ i(vmdn) from=9.9n to=10.4n > /dev/null
if qdp > 0 and qdn > 0
  let a = 1e15 * qdp / vddv
  let b = 1e15 * qdn / vddv
  echo "cin_dp_ff = $&a"
  echo "cin_dn_ff = $&b"
end

* common-mode loop at 3 ma, 2.8 pf then 10 pf
* the loop is broken at the amplifier inputs: ypass is the port admittance with the sense node at ac ground,
* corrected by the sense resistors' current so that they load the pads as in the closed loop, and
* loop gain = (ydrv - ypass) / (yload + ypass), with the driver's own output conductance counted as load
foreach cload 1e-18 7.2p
  alter croute = $cload
  alter cloop = 1e-18
  ac dec 20 1k 10g
  set free = $curplot
  let cmdrv = (v(drv_padp) + v(drv_padn)) / 2
  let ydrv = -(i(vbreakp) + i(vbreakn)) / cmdrv
  let yload = (i(vbreakp) + i(vbreakn)) / ((v(padp) + v(padn)) / 2)
  let sensed = v(xdut.sense) / cmdrv
  alter cloop = 1
  ac dec 20 1k 10g
  let cmdrv = (v(drv_padp) + v(drv_padn)) / 2
  let ysense = {$free}.sensed * i(vloop) / cmdrv
  let ypass = -(i(vbreakp) + i(vbreakn)) / cmdrv - ysense
  let gain = ({$free}.ydrv - ypass) / ({$free}.yload + ypass)
  let gmag = mag(gain)
  let gph = 180 / pi * cph(gain)
  let fc = -1
  let phc = 1
  meas ac fc when gmag=1 fall=1 > /dev/null
  if fc > 0
    meas ac phc find gph at=$&fc > /dev/null
  end
  if phc < 0 and phc > -360
    let pm = 180 + phc
    if @croute[capacitance] < 1p
      echo "pm_2p8_deg = $&pm"
    else
      echo "pm_10_deg = $&pm"
    end
  end
end

* pulse off
alterparam pceon=0
reset
tran 2p 20.6n
let vdiff = v(padp) - v(padn)
let vodhi = -9
let vodlo = 9
meas tran vodhi avg vdiff from=9.5n to=10n > /dev/null
meas tran vodlo avg vdiff from=19.5n to=20n > /dev/null
let step = vodhi - vodlo
let th20 = vodhi - 0.2 * step
let th80 = vodhi - 0.8 * step
let tf20 = -1
let tf80 = -1
let tr20 = -1
let tr80 = -1
meas tran tf20 when vdiff=$&th20 fall=1 td=9.8n > /dev/null
meas tran tf80 when vdiff=$&th80 fall=1 td=9.8n > /dev/null
meas tran tr80 when vdiff=$&th80 rise=1 td=19.8n > /dev/null
meas tran tr20 when vdiff=$&th20 rise=1 td=19.8n > /dev/null
if vodhi > 0.05 and vodlo < -0.05 and tf20 > 9.8n and tf80 > tf20 and tr80 > 19.8n and tr20 > tr80
  let a = (tf80 - tf20) * 1e12
  let b = (tr20 - tr80) * 1e12
  echo "edge_pce_off_ps = $&a"
  echo "edge_pce_off_ps = $&b"
end

* 1.2 ma, pulse on
alterparam pceon=1
alterparam sel0=0
reset
tran 2p 20.2n
let vdiff = v(padp) - v(padn)
let vcm = (v(padp) + v(padn)) / 2
let vodhi = -9
let vodlo = 9
let vcmhi = -9
let vcmlo = -9
meas tran vodhi avg vdiff from=9.5n to=10n > /dev/null
meas tran vodlo avg vdiff from=19.5n to=20n > /dev/null
meas tran vcmhi avg vcm from=9.5n to=10n > /dev/null
meas tran vcmlo avg vcm from=19.5n to=20n > /dev/null
if vodhi > 0.02 and vodlo < -0.02 and vcmhi > 0 and vcmlo > 0
  let a = 1000 * vodhi
  let b = -1000 * vodlo
  echo "vod_1p2ma_mv = $&a"
  echo "vod_1p2ma_mv = $&b"
  echo "vcm_1p2ma_v = $&vcmhi"
  echo "vcm_1p2ma_v = $&vcmlo"
end

* common-mode loop at 1.2 ma
foreach cload 1e-18 7.2p
  alter croute = $cload
  alter cloop = 1e-18
  ac dec 20 1k 10g
  set free = $curplot
  let cmdrv = (v(drv_padp) + v(drv_padn)) / 2
  let ydrv = -(i(vbreakp) + i(vbreakn)) / cmdrv
  let yload = (i(vbreakp) + i(vbreakn)) / ((v(padp) + v(padn)) / 2)
  let sensed = v(xdut.sense) / cmdrv
  alter cloop = 1
  ac dec 20 1k 10g
  let cmdrv = (v(drv_padp) + v(drv_padn)) / 2
  let ysense = {$free}.sensed * i(vloop) / cmdrv
  let ypass = -(i(vbreakp) + i(vbreakn)) / cmdrv - ysense
  let gain = ({$free}.ydrv - ypass) / ({$free}.yload + ypass)
  let gmag = mag(gain)
  let gph = 180 / pi * cph(gain)
  let fc = -1
  let phc = 1
  meas ac fc when gmag=1 fall=1 > /dev/null
  if fc > 0
    meas ac phc find gph at=$&fc > /dev/null
  end
  if phc < 0 and phc > -360
    let pm = 180 + phc
    if @croute[capacitance] < 1p
      echo "pm_2p8_deg = $&pm"
    else
      echo "pm_10_deg = $&pm"
    end
  end
end
.endc
.end
