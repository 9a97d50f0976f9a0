rxdiv divide ratio, delays, duty, lost counts and power
.param edge=50p tck=1n tfast={1n/1.5}

* supplies
vdiv vdd_div 0 {vdd}
vfast vdd_fast 0 {vdd}
vbench vdd_bench 0 {vdd}

* lane clock at 1 GHz, stepped by 42 ps ten times up and ten times down
* Each step falls in the middle of a high or low phase, as a code change of the deskew
* line stretches or cuts the pulse in flight; the clamped sine gives 50 ps edges.
bck ck_drive 0 v = vdd/2 * (1 - max(-1, min(1, tck/(pi*edge) * sin(2*pi*(time - pwl(time,
+ 0,0, 64.25n,0, 64.251n,42p, 70.75n,42p, 70.751n,84p, 76.25n,84p, 76.251n,126p,
+ 82.75n,126p, 82.751n,168p, 88.25n,168p, 88.251n,210p, 94.75n,210p, 94.751n,252p,
+ 100.25n,252p, 100.251n,294p, 106.75n,294p, 106.751n,336p, 112.25n,336p, 112.251n,378p,
+ 118.75n,378p, 118.751n,420p, 124.25n,420p, 124.251n,378p, 130.75n,378p, 130.751n,336p,
+ 136.25n,336p, 136.251n,294p, 142.75n,294p, 142.751n,252p, 148.25n,252p, 148.251n,210p,
+ 154.75n,210p, 154.751n,168p, 160.25n,168p, 160.251n,126p, 166.75n,126p, 166.751n,84p,
+ 172.25n,84p, 172.251n,42p, 178.75n,42p, 178.751n,0, 1,0)) / tck))))
bckb ckb_drive 0 v = vdd - v(ck_drive)
rck ck_drive ck_in 50
rckb ckb_drive ckb_in 50

* same at 1.5 GHz
bfck fck_drive 0 v = vdd/2 * (1 - max(-1, min(1, tfast/(pi*edge) * sin(2*pi*(time - pwl(time,
+ 0,0, 64.1667n,0, 64.1677n,42p, 70.5n,42p, 70.501n,84p, 76.1667n,84p, 76.1677n,126p,
+ 82.5n,126p, 82.501n,168p, 88.1667n,168p, 88.1677n,210p, 94.5n,210p, 94.501n,252p,
+ 100.1667n,252p, 100.1677n,294p, 106.5n,294p, 106.501n,336p, 112.1667n,336p, 112.1677n,378p,
+ 118.5n,378p, 118.501n,420p, 124.1667n,420p, 124.1677n,378p, 130.5n,378p, 130.501n,336p,
+ 136.1667n,336p, 136.1677n,294p, 142.5n,294p, 142.501n,252p, 148.1667n,252p, 148.1677n,210p,
+ 154.5n,210p, 154.501n,168p, 160.1667n,168p, 160.1677n,126p, 166.5n,126p, 166.501n,84p,
+ 172.1667n,84p, 172.1677n,42p, 178.5n,42p, 178.501n,0, 1,0)) / tfast))))
bfckb fckb_drive 0 v = vdd - v(fck_drive)
rfck fck_drive fck_in 50
rfckb fckb_drive fckb_in 50

* reset released in the middle of a high phase of ck
vrst rstn_drive 0 pwl(0 0 10.225n 0 10.275n {vdd})
rrst rstn_drive rstn 50
vfrst frstn_drive 0 pwl(0 0 6.8083n 0 6.8583n {vdd})
rfrst frstn_drive frstn 50

* local clock buffers, as the deskew line's
xckp ck ck_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xckn ck ck_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckbp ckb ckb_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xckbn ckb ckb_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfckp fck fck_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfckn fck fck_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfckbp fckb fckb_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfckbn fckb fckb_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cck ck 0 10f
cckb ckb 0 10f
cfck fck 0 10f
cfckb fckb 0 10f

* dividers
xdiv ck ckb rstn ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob vdd_div 0 rxdiv
xfast fck fckb frstn fck2e fck2eb fck4e fck4eb fck2o fck2ob fck4o fck4ob vdd_fast 0 rxdiv

* loads: both demuxes, 50 um of wire to each clock pin, and the lane logic's clock pin
* (an inverter of about 10 fF) at the end of 200 um of wire on ck4e
xdeme 0 ck2e ck2eb ck4e ck4eb qe3 qe2 qe1 qe0 vdd_bench 0 rxdemux
xdemo 0 ck2o ck2ob ck4o ck4ob qo3 qo2 qo1 qo0 vdd_bench 0 rxdemux
xlogp logic_in ck4e vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xlogn logic_in ck4e 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
cw2e ck2e 0 10f
cw2eb ck2eb 0 10f
cw4e ck4e 0 50f
cw4eb ck4eb 0 10f
cw2o ck2o 0 10f
cw2ob ck2ob 0 10f
cw4o ck4o 0 10f
cw4ob ck4ob 0 10f
xfdeme 0 fck2e fck2eb fck4e fck4eb fqe3 fqe2 fqe1 fqe0 vdd_bench 0 rxdemux
xfdemo 0 fck2o fck2ob fck4o fck4ob fqo3 fqo2 fqo1 fqo0 vdd_bench 0 rxdemux
xflogp flogic_in fck4e vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xflogn flogic_in fck4e 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
cfw2e fck2e 0 10f
cfw2eb fck2eb 0 10f
cfw4e fck4e 0 50f
cfw4eb fck4eb 0 10f
cfw2o fck2o 0 10f
cfw2ob fck2ob 0 10f
cfw4o fck4o 0 10f
cfw4ob fck4ob 0 10f

.control
tran 2p 190n 0 10p
meas tran supply find v(vdd_div) at=1n
let mid = supply / 2
let tck = 1n
let tfast = 1n / 1.5
let broken = 0

* reset levels 6 ns into reset
let lows = 0
let highs = 0
foreach pin ck2e ck4e ck2o ck4o fck2e fck4e fck2o fck4o
  meas tran level find v($pin) at=6n
  if level lt 0.1 * supply
    let lows = lows + 1
  end
end
foreach pin ck2eb ck4eb ck2ob ck4ob fck2eb fck4eb fck2ob fck4ob
  meas tran level find v($pin) at=6n
  if level gt 0.9 * supply
    let highs = highs + 1
  end
end
let reset_ok = (lows eq 8) & (highs eq 8)

* first edges after release, counted in ck edges from the release
let release = -1
let first_fall = -1
let first_rise = -1
let first_ck2e = -1
let first_ck2o = -1
meas tran release when v(rstn)=$&mid rise=1
meas tran first_fall when v(ck)=$&mid fall=1 td=$&release
meas tran first_rise when v(ck)=$&mid rise=1 td=$&release
meas tran first_ck2e when v(ck2e)=$&mid rise=1 td=$&release
meas tran first_ck2o when v(ck2o)=$&mid rise=1 td=$&release
if (release lt 0) | (first_fall lt 0) | (first_rise lt 0) | (first_ck2e lt 0) | (first_ck2o lt 0)
  let broken = 1
end
let start_edge_e = floor((first_ck2e - first_fall) / tck) + 1
let start_edge_o = floor((first_ck2o - first_rise) / tck) + 1

* delays from the ck edge before each output edge, the mean of a rising and a falling one
let ck2e_delay = 0
let ck2o_delay = 0
let ck4e_delay = 0
foreach pin ck2e ck4e
  foreach edge rise fall
    let out = -1
    let clock = -1
    meas tran out when v($pin)=$&mid $edge=1 td=30n
    let gate = out - tck
    meas tran clock when v(ck)=$&mid fall=1 td=$&gate
    let {$pin}_delay = {$pin}_delay + (out - clock) / 2
    if (out lt 0) | (clock lt 0)
      let broken = 1
    end
  end
end
foreach edge rise fall
  let out = -1
  let clock = -1
  meas tran out when v(ck2o)=$&mid $edge=1 td=30n
  let gate = out - tck
  meas tran clock when v(ck)=$&mid rise=1 td=$&gate
  let ck2o_delay = ck2o_delay + (out - clock) / 2
  if (out lt 0) | (clock lt 0)
    let broken = 1
  end
end

* duty cycles at 1 GHz
let up = -1
let down = -1
let next = -1
meas tran up when v(ck2e)=$&mid rise=1 td=30n
meas tran down when v(ck2e)=$&mid fall=1 td=$&up
meas tran next when v(ck2e)=$&mid rise=1 td=$&down
let ck2e_duty = (down - up) / (next - up)
if (up lt 0) | (down lt 0) | (next lt 0)
  let broken = 1
end
let up = -1
let down = -1
let next = -1
meas tran up when v(ck4e)=$&mid rise=1 td=30n
meas tran down when v(ck4e)=$&mid fall=1 td=$&up
meas tran next when v(ck4e)=$&mid rise=1 td=$&down
let ck4e_duty = (down - up) / (next - up)
if (up lt 0) | (down lt 0) | (next lt 0)
  let broken = 1
end

meas tran current avg i(vdiv) from=20n to=60n
let power = -current * supply

* 1.5 GHz: ratio and duty cycle of every output, odd set after the even set
let fast_ok = 1
foreach pin fck2e fck2o fck4e fck4o
  let up = -1
  let down = -1
  let next = -1
  meas tran up when v($pin)=$&mid rise=1 td=30n
  meas tran down when v($pin)=$&mid fall=1 td=$&up
  meas tran next when v($pin)=$&mid rise=1 td=$&down
  let duty = (down - up) / (next - up)
  let ratio = (next - up) / tfast
  if (up lt 0) | (down lt 0) | (next lt 0) | (duty lt 0.4) | (duty gt 0.6)
    let fast_ok = 0
  end
  if (abs(ratio - 2) gt 0.05) & (abs(ratio - 4) gt 0.05)
    let fast_ok = 0
  end
  let {$pin}_ratio = ratio
  let {$pin}_rise = up
end
if (abs(fck2e_ratio - 2) gt 0.05) | (abs(fck2o_ratio - 2) gt 0.05)
  let fast_ok = 0
end
if (abs(fck4e_ratio - 4) gt 0.05) | (abs(fck4o_ratio - 4) gt 0.05)
  let fast_ok = 0
end
let lag = fck2o_rise - fck2e_rise
if (lag lt 0) | (lag gt tfast)
  let fast_ok = 0
end

* ck4e periods across the steps; each period off by whole ck periods counts as lost
let lost_slow = -1
let lost_fast = -1
foreach net 1 2
  if $net eq 1
    let period = tck
    let periods = 30
  else
    let period = tfast
    let periods = 46
  end
  let lost = 0
  let count = 0
  let last = -1
  if $net eq 1
    meas tran last when v(ck4e)=$&mid rise=1 td=62n
  else
    meas tran last when v(fck4e)=$&mid rise=1 td=62n
  end
  while (count lt periods) & (last gt 0)
    let gate = last + 2 * period
    let next = -1
    if $net eq 1
      meas tran next when v(ck4e)=$&mid rise=1 td=$&gate
    else
      meas tran next when v(fck4e)=$&mid rise=1 td=$&gate
    end
    if next lt 0
      let last = -1
    else
      let lost = lost + floor(abs(next - last - 4 * period) / period + 0.5)
      let last = next
      let count = count + 1
    end
  end
  if count lt periods
    let broken = 1
  end
  if $net eq 1
    let lost_slow = lost
  else
    let lost_fast = lost
  end
end
if lost_fast gt 0
  let fast_ok = 0
end

if broken eq 0
  echo "max_freq_ok = $&fast_ok"
  echo "reset_ok = $&reset_ok"
  echo "start_edge_e = $&start_edge_e"
  echo "start_edge_o = $&start_edge_o"
  let value = ck2e_delay * 1e12
  echo "ck_to_ck2e_ps = $&value"
  let value = ck2o_delay * 1e12
  echo "ck_to_ck2o_ps = $&value"
  let value = ck4e_delay * 1e12
  echo "ck_to_ck4e_ps = $&value"
  let value = ck2e_duty * 100
  echo "ck2e_duty_pct = $&value"
  let value = ck4e_duty * 100
  echo "ck4e_duty_pct = $&value"
  echo "lost_counts = $&lost_slow"
  echo "lost_counts_fast = $&lost_fast"
  let value = power * 1e6
  echo "power_uw = $&value"
end
.endc
.end
