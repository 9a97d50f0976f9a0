txdrv driver bench: txser and txdrv into pads and rxterm, the edge pulse on and off, and the long route

* supplies and references
vsup vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}
ib vdd_drv ibias dc 50u

* static controls, pce and sel0 set by alter between runs
vsel1 sel1_in 0 {vdd}
rsel1 sel1_in isel1 50
vsel0 sel0_in 0 {vdd}
rsel0 sel0_in isel0 50
vpce pce_in 0 {vdd}
rpce pce_in pce 50
ven en_in 0 {vdd}
ren en_in en 50

* host clocks, rising together every 4 ns
* the clock and byte sources have 100 ohm, the drive behind the recorded edge figures, which came from
* two serializers on shared 50 ohm sources
vck1 ck1source 0 pulse(0 {vdd} 0.975n 50p 50p 0.45n 1n)
vck1b ck1bsource 0 pulse({vdd} 0 0.975n 50p 50p 0.45n 1n)
rck1 ck1source ck1 100
rck1b ck1bsource ck1b 100
vck2 ck2source 0 pulse(0 {vdd} 1.975n 50p 50p 0.95n 2n)
vck2b ck2bsource 0 pulse({vdd} 0 1.975n 50p 50p 0.95n 2n)
rck2 ck2source ck2 100
rck2b ck2bsource ck2b 100
vck4 ck4source 0 pulse(0 {vdd} 3.975n 50p 50p 1.95n 4n)
vck4b ck4bsource 0 pulse({vdd} 0 3.975n 50p 50p 1.95n 4n)
rck4 ck4source ck4 100
rck4b ck4bsource ck4b 100

* bytes 400 ps after each ck4 edge: three bytes of ones, two of zeros, one of ones,
* 64 PRBS7 bits (x^7 + x^6 + 1, seed all ones) and two bytes of 1010
* the serializer's state before its first byte is not defined, so dp is high from 7.8 ns at the latest,
* falls at 15.8 ns, rises at 23.8 ns, carries the PRBS from 27.8 to 59.8 ns and then toggles
vd0 d0source 0 pwl(0 {vdd} 12.375n {vdd} 12.425n 0 20.375n 0 20.425n {vdd} 24.375n {vdd} 24.425n 0 36.375n 0
+ 36.425n {vdd} 40.375n {vdd} 40.425n 0 44.375n 0 44.425n {vdd} 48.375n {vdd} 48.425n 0
+ 56.375n 0 56.425n {vdd})
rd0 d0source d0 100
vd1 d1source 0 pwl(0 {vdd} 12.375n {vdd} 12.425n 0 20.375n 0 20.425n {vdd} 24.375n {vdd} 24.425n 0 36.375n 0
+ 36.425n {vdd} 40.375n {vdd} 40.425n 0 44.375n 0 44.425n {vdd} 52.375n {vdd} 52.425n 0)
rd1 d1source d1 100
vd2 d2source 0 pwl(0 {vdd} 12.375n {vdd} 12.425n 0 20.375n 0 20.425n {vdd} 24.375n {vdd} 24.425n 0 32.375n 0
+ 32.425n {vdd} 52.375n {vdd} 52.425n 0 56.375n 0 56.425n {vdd})
rd2 d2source d2 100
vd3 d3source 0 pwl(0 {vdd} 12.375n {vdd} 12.425n 0 20.375n 0 20.425n {vdd} 24.375n {vdd} 24.425n 0 36.375n 0
+ 36.425n {vdd} 40.375n {vdd} 40.425n 0 48.375n 0 48.425n {vdd} 52.375n {vdd} 52.425n 0)
rd3 d3source d3 100
vd4 d4source 0 pwl(0 {vdd} 12.375n {vdd} 12.425n 0 20.375n 0 20.425n {vdd} 24.375n {vdd} 24.425n 0 28.375n 0
+ 28.425n {vdd} 36.375n {vdd} 36.425n 0 40.375n 0 40.425n {vdd})
rd4 d4source d4 100
vd5 d5source 0 pwl(0 {vdd} 12.375n {vdd} 12.425n 0 20.375n 0 20.425n {vdd} 24.375n {vdd} 24.425n 0 28.375n 0
+ 28.425n {vdd} 32.375n {vdd} 32.425n 0 40.375n 0 40.425n {vdd} 44.375n {vdd} 44.425n 0
+ 48.375n 0 48.425n {vdd} 56.375n {vdd} 56.425n 0)
rd5 d5source d5 100
vd6 d6source 0 pwl(0 {vdd} 12.375n {vdd} 12.425n 0 20.375n 0 20.425n {vdd} 28.375n {vdd} 28.425n 0 36.375n 0
+ 36.425n {vdd} 40.375n {vdd} 40.425n 0 44.375n 0 44.425n {vdd} 48.375n {vdd} 48.425n 0
+ 52.375n 0 52.425n {vdd})
rd6 d6source d6 100
vd7 d7source 0 pwl(0 {vdd} 12.375n {vdd} 12.425n 0 20.375n 0 20.425n {vdd} 24.375n {vdd} 24.425n 0 48.375n 0
+ 48.425n {vdd} 52.375n {vdd} 52.425n 0)
rd7 d7source d7 100

* one serializer and driver, into the pads or into the long route, and the other load left on 1 gohm
xser d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck2b ck4 ck4b dp_ser dn_ser vdd 0 txser
vmdp dp_ser dp 0
vmdn dn_ser dn 0
xdut dp dn isel1 isel0 pce en ibias outp outn vdd_drv 0 txdrv
rpadp outp drv_padp 1m
rpadn outn drv_padn 1m
rroutep outp near_p 1g
rrouten outn near_n 1g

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

* cp taken out for one long-route run: its switch gate is held at vss through 1 ohm
rcphold xdut.cp_on cp_hold 1g
vcphold cp_hold 0 0

* pulse switch and cp replicas
* the extracted driver keeps no device names, so each current is read from a copy of its device
* in the bench, held at the driver's nets by unit-gain sources so that it loads nothing
* under mismatch samples a copy draws its own mismatch and no longer carries its device's current
etopdrain top_replica 0 xdut.top 0 1
etopgate steer_a_replica 0 xdut.steer_a 0 1
etopsource top_pulse_replica 0 xdut.top_pulse 0 1
xtopreplica top_replica steer_a_replica top_pulse_replica top_pulse_replica sky130_fd_pr__pfet_01v8
+ w=6.5 l=0.15 m=10 ad=1.885 as=1.885 pd=13.58 ps=13.58
ebotdrain bot_replica 0 xdut.bot 0 1
ebotgate steer_b_replica 0 xdut.steer_b 0 1
ebotsource bot_pulse_replica 0 xdut.bot_pulse 0 1
xbotreplica bot_replica steer_b_replica bot_pulse_replica 0 sky130_fd_pr__nfet_01v8_lvt
+ w=8 l=0.15 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
ecplow cp_low_replica 0 xdut.cp_low 0 1
xcpreplica top_replica cp_low_replica sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* the long route and its own rxterm
.include $ROOT/channel/long.sp
xroute near_p near_n far_p far_n route_long
xterml far_p far_n ct_long 0 rxterm

.control
let vddv = @vsup[dc]
let half = vddv / 2
let ui = 500p
let eyeon = -1
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0

* 3 ma, the same bytes: the long route with the pulse on, off, and on with cp out, then the pads with it on and off
* each run ends after its last measure: the far eye, the second pulse in the 1010 section, the rising edge
* each run after the first starts from a reset, so that its operating point is solved afresh: one solved
* from the last run's state with the other load put the driver's outputs outside the rails
* every plot is dropped before each run, so that a run that fails to start leaves no old vectors to measure
* the step limit is 10 ps, not the 5 ps print step, so that one temperature runs in under 10 minutes
* against 5 ps steps it moves the 20-80% edges by under 1 ps, in the same way with the pulse on and off
foreach run 1 2 3 4 5
  if $run > 1
    reset
  end
  destroy all
  * replica currents are saved again after each reset, which drops them
  save all @m.xtopreplica.msky130_fd_pr__pfet_01v8[id] @m.xbotreplica.msky130_fd_pr__nfet_01v8_lvt[id] @c.xcpreplica.c1[i]
  let padload = 0
  let pulseon = 1
  let cpout = 0
  let stop = 59.8n
  if $run = 2
    let pulseon = 0
  end
  if $run = 3
    let cpout = 1
  end
  if $run = 4
    let padload = 1
    let stop = 63.5n
  end
  if $run = 5
    let padload = 1
    let pulseon = 0
    let stop = 24.3n
  end
  if padload = 0
    alter rpadp = 1g
    alter rpadn = 1g
    alter rroutep = 1m
    alter rrouten = 1m
  end
  alter vpce dc = pulseon * vddv
  if cpout = 1
    alter rcphold = 1
  end
  if pulseon = 1
    set edgename = edge_pce_on_ps
    set eyename = far_eye_pce_on_mv
    if cpout = 1
      set eyename = far_eye_cp_out_mv
    end
  else
    set edgename = edge_pce_off_ps
    set eyename = far_eye_pce_off_mv
  end
  tran 5p $&stop 0 10p
  let tend = 0
  let tend = vecmax(time)

  if padload = 1
    let vdiff = v(padp) - v(padn)
    let vcm = (v(padp) + v(padn)) / 2
    let vodhi = -9
    let vodlo = 9
    let vcmhi = -9
    let vcmlo = -9
    meas tran vodhi avg vdiff from=15n to=15.6n > /dev/null
    meas tran vodlo avg vdiff from=23n to=23.6n > /dev/null
    meas tran vcmhi avg vcm from=15n to=15.6n > /dev/null
    meas tran vcmlo avg vcm from=23n to=23.6n > /dev/null

    let iport = -1
    meas tran iport avg i(vbreakp) from=15n to=15.6n > /dev/null
    if pulseon = 1
      if vodhi > 0.05 and vodlo < -0.05 and vcmhi > 0 and vcmlo > 0 and tend > stop - 0.1n
        let a = 1000 * vodhi
        let b = -1000 * vodlo
        echo "vod_3ma_mv = $&a"
        echo "vod_3ma_mv = $&b"
        echo "vcm_3ma_v = $&vcmhi"
        echo "vcm_3ma_v = $&vcmlo"
      end
    end

    let step = vodhi - vodlo
    let th20 = vodhi - 0.2 * step
    let th80 = vodhi - 0.8 * step
    let tf20 = -1
    let tf80 = -1
    let tr20 = -1
    let tr80 = -1
    meas tran tf20 when vdiff=$&th20 fall=1 td=15.6n > /dev/null
    meas tran tf80 when vdiff=$&th80 fall=1 td=15.6n > /dev/null
    meas tran tr80 when vdiff=$&th80 rise=1 td=23.6n > /dev/null
    meas tran tr20 when vdiff=$&th20 rise=1 td=23.6n > /dev/null
    if vodhi > 0.05 and vodlo < -0.05 and tf20 > 15.6n and tf80 > tf20 and tr80 > 23.6n and tr20 > tr80 and tend > stop - 0.1n
      let a = (tf80 - tf20) * 1e12
      let b = (tr20 - tr80) * 1e12
      echo "$edgename = $&a"
      echo "$edgename = $&b"
    end
  end

  if padload = 1 and pulseon = 1
    * common mode over the PRBS, from 10 ns, which takes in both isolated edges
    let vcmmin = -1
    let vcmmax = -1
    meas tran vcmmin min vcm from=10n to=59.7n > /dev/null
    meas tran vcmmax max vcm from=10n to=59.7n > /dev/null
    if vcmmin > 0 and vcmmax >= vcmmin and tend > stop - 0.1n
      echo "vcm_prbs_min_v = $&vcmmin"
      echo "vcm_prbs_max_v = $&vcmmax"
    end

    * conduction time of the pulse, from the crossings of the steering gates, which split the pulse current equally
    let steer = v(xdut.steer_b) - v(xdut.steer_a)
    let on1 = -1
    let off1 = -1
    let on2 = -1
    let off2 = -1
    meas tran on1 when steer=0 rise=1 td=62n > /dev/null
    if on1 > 62n
      meas tran off1 when steer=0 fall=1 td=$&on1 > /dev/null
      meas tran on2 when steer=0 rise=2 td=62n > /dev/null
    end
    if on2 > off1 and off1 > on1
      meas tran off2 when steer=0 fall=1 td=$&on2 > /dev/null
    end
    if on1 > 62n and off1 > on1 and on2 > off1 and off2 > on2 and tend > stop - 0.1n
      let a = (off1 - on1) * 1e12
      let b = (off2 - on2) * 1e12
      echo "pulse_ps = $&a"
      echo "pulse_ps = $&b"
    end
  end

  * each leg's current, cp's discharge and the pads at two isolated edges and two edges of the 1010 section
  * a window reaches 250 ps either side of the near-pad crossing, which holds a whole pulse
  * cp's charge is taken over the near-pad transition, from 20% to 80% of the settled step
  if padload = 1 and pulseon = 1 and tend > stop - 0.1n
    let itop = abs(@m.xtopreplica.msky130_fd_pr__pfet_01v8[id])
    let ibot = abs(@m.xbotreplica.msky130_fd_pr__nfet_01v8_lvt[id])
    let icp = @c.xcpreplica.c1[i]
    let ddata = v(dp) - v(dn)
    let leadmin = 9
    let imbmax = -1
    * start far above any charge that an edge can give, so that the least is never clipped
    let cpisolated = 1e9
    let cpalternating = 1e9
    let peaktop = -1
    let peakbot = -1
    let found = 0
    foreach edge 1 2 3 4
      let tfrom = 62n
      let nth = $edge - 2
      if $edge = 1
        let tfrom = 15.6n
        let nth = 1
      end
      if $edge = 2
        let tfrom = 23.6n
        let nth = 1
      end
      let tx = -1
      meas tran tx when vdiff=0 cross=$&nth td=$&tfrom > /dev/null
      let ta = tx - 0.25n
      let tb = tx + 0.25n
      let tc = tx - 0.4n
      let pktop = -1
      let pkbot = -1
      let qtop = -1
      let qbot = -1
      let ttop = -1
      let tbot = -1
      let tdata = -1
      let vbefore = 0
      let t80 = -1
      let qcp = 1
      if tx > tfrom
        meas tran pktop max itop from=$&ta to=$&tb > /dev/null
        meas tran pkbot max ibot from=$&ta to=$&tb > /dev/null
        meas tran qtop integ itop from=$&ta to=$&tb > /dev/null
        meas tran qbot integ ibot from=$&ta to=$&tb > /dev/null
        meas tran tdata when ddata=0 cross=1 td=$&tc > /dev/null
      end
      if pktop > 1e-4 and pkbot > 1e-4
        let halftop = pktop / 2
        let halfbot = pkbot / 2
        meas tran ttop when itop=$&halftop rise=1 td=$&ta > /dev/null
        meas tran tbot when ibot=$&halfbot rise=1 td=$&ta > /dev/null
      end
      let t20 = -1
      if tdata > tc and tdata < tx
        meas tran vbefore find vdiff at=$&tdata > /dev/null
        if vbefore > 0
          meas tran t20 when vdiff=$&th20 fall=1 td=$&tdata > /dev/null
          meas tran t80 when vdiff=$&th80 fall=1 td=$&tdata > /dev/null
        end
        if vbefore < 0
          meas tran t20 when vdiff=$&th80 rise=1 td=$&tdata > /dev/null
          meas tran t80 when vdiff=$&th20 rise=1 td=$&tdata > /dev/null
        end
      end
      if t20 > tdata and t20 < tx and t80 > tx and t80 < tb
        meas tran qcp integ icp from=$&t20 to=$&t80 > /dev/null
      end
      if ttop > ta and tbot > ta and ttop < tb and tbot < tb and qtop > 0 and qbot > 0 and t80 > tx and t80 < tb and qcp < 1
        let lead = tx - ttop
        if tx - tbot < lead
          let lead = tx - tbot
        end
        if lead < leadmin
          let leadmin = lead
        end
        let imbalance = 200 * abs(qtop - qbot) / (qtop + qbot)
        if imbalance > imbmax
          let imbmax = imbalance
        end
        let delivered = -1e15 * qcp
        if $edge < 3
          if delivered < cpisolated
            let cpisolated = delivered
          end
        else
          if delivered < cpalternating
            let cpalternating = delivered
          end
          let peaktop = pktop
          let peakbot = pkbot
        end
        let found = found + 1
      end
    end
    if found = 4 and iport > 0
      let a = leadmin * 1e12
      echo "pulse_lead_ps = $&a"
      echo "pulse_imbalance_pct = $&imbmax"
      echo "cp_charge_fc = $&cpisolated"
      echo "cp_charge_fc = $&cpalternating"
      let a = peaktop / iport
      let b = peakbot / iport
      echo "ia_peak_ratio = $&a"
      echo "ia_peak_ratio = $&b"
    end
  end

  * headroom of each pulse source over its own pulses in the prbs, into 100 ohm and into the long route
  * a pulse is the time while the steering pair sends more than half the current into the bridge
  if pulseon = 1 and tend > stop - 0.1n
    let fire = v(xdut.steer_b) gt v(xdut.steer_a)
    let idle = 1 - fire
    let spantop = vddv - v(xdut.top_pulse)
    let spanbot = v(xdut.bot_pulse)
    let weighttop = spantop * fire
    let weightbot = spanbot * fire
    let span = -1
    let sumtop = -1
    let sumbot = -1
    meas tran span integ fire from=28n to=59.7n > /dev/null
    meas tran sumtop integ weighttop from=28n to=59.7n > /dev/null
    meas tran sumbot integ weightbot from=28n to=59.7n > /dev/null
    let spantop = spantop + 10 * idle
    let spanbot = spanbot + 10 * idle
    let lowtop = 9
    let lowbot = 9
    meas tran lowtop min spantop from=28n to=59.7n > /dev/null
    meas tran lowbot min spanbot from=28n to=59.7n > /dev/null
    if span > 1n and sumtop > 0 and sumbot > 0 and lowtop < 5 and lowbot < 5
      let meantop = sumtop / span
      let meanbot = sumbot / span
      if padload = 1
        echo "pulse_headroom_top_v = $&lowtop"
        echo "pulse_headroom_top_mean_v = $&meantop"
        echo "pulse_headroom_bot_v = $&lowbot"
        echo "pulse_headroom_bot_mean_v = $&meanbot"
      else
        echo "pulse_headroom_top_long_v = $&lowtop"
        echo "pulse_headroom_top_mean_long_v = $&meantop"
        echo "pulse_headroom_bot_long_v = $&lowbot"
        echo "pulse_headroom_bot_mean_long_v = $&meanbot"
      end
    end
  end

  if padload = 1 and pulseon = 1
    * main source and sink over the same pulses, into 100 ohm
    let firing = v(xdut.steer_b) gt v(xdut.steer_a)
    let idle = 1 - firing
    if vecmax(firing) > 0.5 and tend > stop - 0.1n
      let spantop = vddv - v(xdut.top) + 10 * idle
      let spanbot = v(xdut.bot) + 10 * idle
      let a = vecmin(spantop)
      let b = vecmin(spanbot)
      echo "headroom_top_v = $&a"
      echo "headroom_bot_v = $&b"
    end

    * power over the PRBS
    let idrv = 1
    meas tran idrv avg i(vdrv) from=28n to=59.7n > /dev/null
    if idrv < 0 and tend > stop - 0.1n
      let a = -1000 * idrv * vddv
      echo "power_3ma_mw = $&a"
    end

    * charge into dp as it rises, and into dn as it rises
    let qdp = -1
    let qdn = -1
    meas tran qdp integ i(vmdp) from=23.6n to=24.1n > /dev/null
    meas tran qdn integ i(vmdn) from=15.6n to=16.1n > /dev/null
    if qdp > 0 and qdn > 0 and tend > stop - 0.1n
      let a = 1e15 * qdp / vddv
      let b = 1e15 * qdn / vddv
      echo "cin_dp_ff = $&a"
      echo "cin_dn_ff = $&b"
    end
  end

  * far-pad eye over bits 2 to 61 of the PRBS, at the best of 100 phases 10 ps apart
  * linearize moves to a new plot, so the whole section waits on a complete run
  if padload = 0 and tend > stop - 0.1n
    let vfar = v(far_p) - v(far_n)
    linearize vfar
    let best = -9
    let o = 0
    while o lt 100
      let t0 = 27.9n + o * 10p
      let onemin = 9
      let zeromax = -9
      let k = 2
      while k lt 62
        let idx = floor((t0 + k * ui) / 5p + 0.5)
        let level = vfar[$&idx]
        if bits[k] gt 0.5
          if level lt onemin
            let onemin = level
          end
        else
          if level gt zeromax
            let zeromax = level
          end
        end
        let k = k + 1
      end
      if onemin - zeromax gt best
        let best = onemin - zeromax
      end
      let o = o + 1
    end
    if best > -9
      let a = 1000 * best
      echo "$eyename = $&a"
      if pulseon = 1
        if cpout = 0
          let const.eyeon = a
        else
          if const.eyeon > 0
            let gain = const.eyeon - a
            echo "cp_gain_mv = $&gain"
          end
        end
      else
        if const.eyeon > 0
          let gain = const.eyeon - a
          echo "pce_gain_mv = $&gain"
        end
      end
    end
  end
end

* 1.2 ma, pulse on, to the end of the low hold, into the pads
* only settled levels are taken here, so the step limit is 20 ps
reset
alter vsel0 dc = 0
destroy all
tran 5p 23.7n 0 20p
let tend = 0
let tend = vecmax(time)
let vdiff = v(padp) - v(padn)
let vcm = (v(padp) + v(padn)) / 2
let vodhi = -9
let vodlo = 9
let vcmhi = -9
let vcmlo = -9
meas tran vodhi avg vdiff from=15n to=15.6n > /dev/null
meas tran vodlo avg vdiff from=23n to=23.6n > /dev/null
meas tran vcmhi avg vcm from=15n to=15.6n > /dev/null
meas tran vcmlo avg vcm from=23n to=23.6n > /dev/null
if vodhi > 0.02 and vodlo < -0.02 and vcmhi > 0 and vcmlo > 0 and tend > 23.6n
  let a = 1000 * vodhi
  let b = -1000 * vodlo
  echo "vod_1p2ma_mv = $&a"
  echo "vod_1p2ma_mv = $&b"
  echo "vcm_1p2ma_v = $&vcmhi"
  echo "vcm_1p2ma_v = $&vcmlo"
end

* common-mode loop, pulse on, at 3 ma and then 1.2 ma, 2.8 pf then 10 pf each
* the loop is broken at the amplifier inputs: ypass is the port admittance with the sense node at ac ground,
* corrected by the sense resistors' current so that they load the pads as in the closed loop, and
* loop gain = (ydrv - ypass) / (yload + ypass), with the driver's own output conductance counted as load
foreach setting 1 0
  alter vsel0 dc = $setting * vddv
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
end
.endc
.end
