rxdemux bit order, setup margin and power, clocked by rxdiv
* Slicer outputs change dlead after their clock edge (370 ps at ss, 150 ps otherwise).
* The launch offset takes out the data buffers' delay less the clock buffer's, per corner.
.param dlead = {vdd < 1.75 ? 370p : 150p}
.param launch = {dlead - (vdd < 1.75 ? 45p : vdd > 1.85 ? 29p : 35p)}

* supplies
vdiv vdd_div 0 {vdd}
vdmx vdd_dmx 0 {vdd}
vbench vdd_bench 0 {vdd}

* lane clock, 1 GHz, ck rising on every whole nanosecond
vck ck_drive 0 pulse({vdd} 0 975p 50p 50p 450p 1n)
vckb ckb_drive 0 pulse(0 {vdd} 975p 50p 50p 450p 1n)
rck ck_drive ck_in 50
rckb ckb_drive ckb_in 50
xckp ck ck_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xckn ck ck_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckbp ckb ckb_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xckbn ckb ckb_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cck ck 0 10f
cckb ckb 0 10f

* reset released in the middle of a high phase of ck
vrst rstn_drive 0 pwl(0 0 10.225n 0 10.275n {vdd})
rrst rstn_drive rstn 50

* PRBS7 bits, serial bit n sampled at n x 500 ps: even bits by the slicer on ck, odd
* bits by the slicer on ckb
vde de_drive 0 pwl(
+ 0 {vdd} 3.975n {vdd} 4.025n 0 9.975n 0 10.025n {vdd} 10.975n {vdd} 11.025n 0 15.975n 0
+ 16.025n {vdd} 17.975n {vdd} 18.025n 0 21.975n 0 22.025n {vdd} 22.975n {vdd} 23.025n 0
+ 23.975n 0 24.025n {vdd} 24.975n {vdd} 25.025n 0 27.975n 0 28.025n {vdd} 31.975n {vdd}
+ 32.025n 0 33.975n 0 34.025n {vdd} 34.975n {vdd} 35.025n 0 37.975n 0 38.025n {vdd} 38.975n {vdd}
+ 39.025n 0 39.975n 0 40.025n {vdd} 41.975n {vdd} 42.025n 0 43.975n 0 44.025n {vdd} 46.975n {vdd}
+ 47.025n 0 47.975n 0 48.025n {vdd} 48.975n {vdd} 49.025n 0 49.975n 0 50.025n {vdd} 50.975n {vdd}
+ 51.025n 0 52.975n 0 53.025n {vdd} 57.975n {vdd} 58.025n 0 58.975n 0 59.025n {vdd} 59.975n {vdd}
+ 60.025n 0 63.975n 0 64.025n {vdd} 66.975n {vdd} 67.025n 0 69.975n 0 70.025n {vdd} 70.975n {vdd}
+ 71.025n 0 72.975n 0 73.025n {vdd} 73.975n {vdd} 74.025n 0 75.975n 0 76.025n {vdd} 77.975n {vdd}
+ 78.025n 0 78.975n 0 79.025n {vdd} 80.975n {vdd} 81.025n 0 81.975n 0 82.025n {vdd} 82.975n {vdd}
+ 83.025n 0 83.975n 0 84.025n {vdd} 85.975n {vdd} 86.025n 0 86.975n 0 87.025n {vdd} 90.975n {vdd}
+ 91.025n 0 91.975n 0 92.025n {vdd} 93.975n {vdd} 94.025n 0 96.975n 0 97.025n {vdd} 98.975n {vdd}
+ 99.025n 0 99.975n 0 100.025n {vdd} 100.975n {vdd} 101.025n 0 102.975n 0 103.025n {vdd}
+ 103.975n {vdd} 104.025n 0 104.975n 0 105.025n {vdd} 107.975n {vdd} 108.025n 0 108.975n 0
+ 109.025n {vdd} 111.975n {vdd} 112.025n 0 113.975n 0 114.025n {vdd} 115.975n {vdd} 116.025n 0
+ 117.975n 0 118.025n {vdd} 118.975n {vdd} 119.025n 0 119.975n 0 120.025n {vdd} 120.975n {vdd}
+ 121.025n 0 121.975n 0 122.025n {vdd} 122.975n {vdd} 123.025n 0 123.975n 0 124.025n {vdd}
+ 130.975n {vdd} 131.025n 0 136.975n 0 137.025n {vdd} 137.975n {vdd} 138.025n 0 142.975n 0
+ 143.025n {vdd} 144.975n {vdd} 145.025n 0 148.975n 0 149.025n {vdd}
+ ) td={launch}
vdo do_drive 0 pwl(
+ 0 {vdd} 3.475n {vdd} 3.525n 0 6.475n 0 6.525n {vdd} 7.475n {vdd} 7.525n 0 9.475n 0 9.525n {vdd}
+ 10.475n {vdd} 10.525n 0 12.475n 0 12.525n {vdd} 14.475n {vdd} 14.525n 0 15.475n 0 15.525n {vdd}
+ 17.475n {vdd} 17.525n 0 18.475n 0 18.525n {vdd} 19.475n {vdd} 19.525n 0 20.475n 0 20.525n {vdd}
+ 22.475n {vdd} 22.525n 0 23.475n 0 23.525n {vdd} 27.475n {vdd} 27.525n 0 28.475n 0 28.525n {vdd}
+ 30.475n {vdd} 30.525n 0 33.475n 0 33.525n {vdd} 35.475n {vdd} 35.525n 0 36.475n 0 36.525n {vdd}
+ 37.475n {vdd} 37.525n 0 39.475n 0 39.525n {vdd} 40.475n {vdd} 40.525n 0 41.475n 0 41.525n {vdd}
+ 44.475n {vdd} 44.525n 0 45.475n 0 45.525n {vdd} 48.475n {vdd} 48.525n 0 50.475n 0 50.525n {vdd}
+ 52.475n {vdd} 52.525n 0 54.475n 0 54.525n {vdd} 55.475n {vdd} 55.525n 0 56.475n 0 56.525n {vdd}
+ 57.475n {vdd} 57.525n 0 58.475n 0 58.525n {vdd} 59.475n {vdd} 59.525n 0 60.475n 0 60.525n {vdd}
+ 67.475n {vdd} 67.525n 0 73.475n 0 73.525n {vdd} 74.475n {vdd} 74.525n 0 79.475n 0 79.525n {vdd}
+ 81.475n {vdd} 81.525n 0 85.475n 0 85.525n {vdd} 86.475n {vdd} 86.525n 0 87.475n 0 87.525n {vdd}
+ 88.475n {vdd} 88.525n 0 91.475n 0 91.525n {vdd} 95.475n {vdd} 95.525n 0 97.475n 0 97.525n {vdd}
+ 98.475n {vdd} 98.525n 0 101.475n 0 101.525n {vdd} 102.475n {vdd} 102.525n 0 103.475n 0
+ 103.525n {vdd} 105.475n {vdd} 105.525n 0 107.475n 0 107.525n {vdd} 110.475n {vdd} 110.525n 0
+ 111.475n 0 111.525n {vdd} 112.475n {vdd} 112.525n 0 113.475n 0 113.525n {vdd} 114.475n {vdd}
+ 114.525n 0 116.475n 0 116.525n {vdd} 121.475n {vdd} 121.525n 0 122.475n 0 122.525n {vdd}
+ 123.475n {vdd} 123.525n 0 127.475n 0 127.525n {vdd} 130.475n {vdd} 130.525n 0 133.475n 0
+ 133.525n {vdd} 134.475n {vdd} 134.525n 0 136.475n 0 136.525n {vdd} 137.475n {vdd} 137.525n 0
+ 139.475n 0 139.525n {vdd} 141.475n {vdd} 141.525n 0 142.475n 0 142.525n {vdd} 144.475n {vdd}
+ 144.525n 0 145.475n 0 145.525n {vdd} 146.475n {vdd} 146.525n 0 147.475n 0 147.525n {vdd}
+ 149.475n {vdd} 149.525n 0
+ ) td={launch}
rde de_drive de_in 50
rdo do_drive do_in 50

* slicer output stages
xde1p de_mid de_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xde1n de_mid de_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xde2p de de_mid vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xde2n de de_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdo1p do_mid do_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdo1n do_mid do_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdo2p do do_mid vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdo2n do do_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cde de 0 4f
cdo do 0 4f

* divider and demuxes, 50 um of wire on each clock net
xdiv ck ckb rstn ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob vdd_div 0 rxdiv
xeven de ck2e ck2eb ck4e ck4eb qe3 qe2 qe1 qe0 vdd_dmx 0 rxdemux
xodd do ck2o ck2ob ck4o ck4ob qo3 qo2 qo1 qo0 vdd_dmx 0 rxdemux
cw2e ck2e 0 10f
cw2eb ck2eb 0 10f
cw4e ck4e 0 50f
cw4eb ck4eb 0 10f
cw2o ck2o 0 10f
cw2ob ck2ob 0 10f
cw4o ck4o 0 10f
cw4ob ck4ob 0 10f

* lane logic: 10 fF a flop pin as an inverter of about 3 fF and 7 fF of wire, and its
* clock pin on ck4e (about 10 fF) at the end of 200 um
xlogp logic_in ck4e vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xlogn logic_in ck4e 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xqe0p qe0_load qe0 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqe0n qe0_load qe0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqe0 qe0 0 7f
xqe1p qe1_load qe1 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqe1n qe1_load qe1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqe1 qe1 0 7f
xqe2p qe2_load qe2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqe2n qe2_load qe2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqe2 qe2 0 7f
xqe3p qe3_load qe3 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqe3n qe3_load qe3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqe3 qe3 0 7f
xqo0p qo0_load qo0 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqo0n qo0_load qo0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqo0 qo0 0 7f
xqo1p qo1_load qo1 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqo1n qo1_load qo1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqo1 qo1 0 7f
xqo2p qo2_load qo2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqo2n qo2_load qo2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqo2 qo2 0 7f
xqo3p qo3_load qo3 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqo3n qo3_load qo3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqo3 qo3 0 7f

.control
tran 2p 150n 0 10p
meas tran supply find v(vdd_dmx) at=1n
let mid = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let broken = 0

* bits sent, from the PRBS7 recurrence s[n] = s[n-7] xor s[n-6] with seed 1111111
let sent = vector(300) * 0 + 1
let n = 7
while n lt 300
  let a = sent[n - 7]
  let b = sent[n - 6]
  let sent[n] = a + b - 2 * a * b
  let n = n + 1
end

* word w holds serial bits 20 + 8w to 27 + 8w: q[k] of the even demux carries bit
* 20 + 8w + 2k and q[k] of the odd demux bit 21 + 8w + 2k; both demuxes are sampled on
* the ck4e rising edge, as the lane logic does, 1.3 ns after the odd outputs change
let bit_errors = 0
let bits = 0
let delay_max = 0
let delay_min = 1
let word = 1
while word le 32
  let gate = 15.5n + 4n * word
  let edge = -1
  let change = -1
  meas tran edge when v(ck4e)=$&mid rise=1 td=$&gate
  let gate = gate - 1.5n
  meas tran change when v(ck4e)=$&mid fall=1 td=$&gate
  if (edge lt 0) | (change lt 0)
    let broken = 1
  end
  foreach pin 0 1 2 3
    let level = -1
    meas tran level find v(qe$pin) at=$&edge
    let index = 20 + 8 * word + 2 * $pin
    let got = level gt mid
    if level lt -0.5
      let broken = 1
    end
    if got ne sent[index]
      let bit_errors = bit_errors + 1
    end
    if (word gt 1) & (sent[index] ne sent[index - 8])
      let moved = -1
      meas tran moved when v(qe$pin)=$&mid cross=1 td=$&change
      let delay = moved - change
      if (moved lt 0) | (delay gt 2n)
        let broken = 1
      end
      if delay gt delay_max
        let delay_max = delay
      end
      if delay lt delay_min
        let delay_min = delay
      end
    end
    let bits = bits + 1
  end
  foreach pin 0 1 2 3
    let level = -1
    meas tran level find v(qo$pin) at=$&edge
    let index = 21 + 8 * word + 2 * $pin
    let got = level gt mid
    if level lt -0.5
      let broken = 1
    end
    if got ne sent[index]
      let bit_errors = bit_errors + 1
    end
    let bits = bits + 1
  end
  let word = word + 1
end

* setup and hold at the first latches: d within 10% of its new level against the ck2
* edge that captures it, and d leaving its old level against the edge before
let setup = 1
let hold = 1
let data_delay = 0
let parity = 0
foreach side e o
  let slot = 20
  while slot lt 140
    let n = 2 * slot + parity
    if sent[n] ne sent[n - 2]
      let start = slot * 1n + parity * 0.5n - 0.25n
      let clock = -1
      let settle = -1
      let leave = -1
      let middle = -1
      if parity eq 0
        meas tran clock when v(ck)=$&mid rise=1 td=$&start
      else
        meas tran clock when v(ck)=$&mid fall=1 td=$&start
      end
      if sent[n] eq 1
        meas tran settle when v(d$side)=$&high rise=1 td=$&clock
        meas tran leave when v(d$side)=$&low rise=1 td=$&clock
      else
        meas tran settle when v(d$side)=$&low fall=1 td=$&clock
        meas tran leave when v(d$side)=$&high fall=1 td=$&clock
      end
      meas tran middle when v(d$side)=$&mid cross=1 td=$&clock
      let after = clock + 0.5n
      let before = clock - 0.5n
      let capture = -1
      let previous = -1
      meas tran capture when v(ck2$side)=$&mid cross=1 td=$&after
      meas tran previous when v(ck2$side)=$&mid cross=1 td=$&before
      if (clock lt 0) | (settle lt 0) | (leave lt 0) | (middle lt 0) | (capture lt 0) | (previous lt 0)
        let broken = 1
      end
      if capture - settle lt setup
        let setup = capture - settle
      end
      if leave - previous lt hold
        let hold = leave - previous
      end
      if middle - clock gt data_delay
        let data_delay = middle - clock
      end
    end
    let slot = slot + 1
  end
  let parity = 1
end

meas tran div_current avg i(vdiv) from=40n to=120n
meas tran dmx_current avg i(vdmx) from=40n to=120n

if (broken eq 0) & (bits eq 256)
  echo "bit_errors = $&bit_errors"
  echo "bits = $&bits"
  let value = setup * 1e12
  echo "setup_margin_ps = $&value"
  let value = hold * 1e12
  echo "hold_margin_ps = $&value"
  let value = data_delay * 1e12
  echo "data_delay_ps = $&value"
  let value = delay_max * 1e12
  echo "q_delay_ps = $&value"
  let value = (delay_max - delay_min) * 1e12
  echo "q_spread_ps = $&value"
  let value = -dmx_current * supply * 1e6
  echo "demux_power_uw = $&value"
  let value = -(div_current + dmx_current) * supply * 1e6
  echo "power_uw = $&value"
end
.endc
.end
