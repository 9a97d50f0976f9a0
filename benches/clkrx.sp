clkrx into the clock spine

.param vcm=1.1 vamp=0.2 rs=1.5k

vsup vdd 0 {vdd}
vbench vb 0 {vdd}
ib vdd ibias dc 50u

* preamp output, a 1 GHz sine behind its output resistance
vp sp 0 sin({vcm} {vamp} 1g 0 0 0)
vn sn 0 sin({vcm} {vamp} 1g 0 0 180)
rp sp inp {rs}
rn sn inn {rs}

xdut inp inn ibias spine vdd 0 clkrx

* dly input stage and the line inverter behind it
.subckt dlyinput in vdd vss
xn1 s0 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 s0 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2 s1 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 s1 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
cw s0 vss 2f
.ends dlyinput

* spine on met4, 100 um segments (5 ohm, 20 fF) 0.9 mm each way, a dly at every tap
re1 spine e1 5
ce1 e1 0 20f
xe1 e1 vb 0 dlyinput
re2 e1 e2 5
ce2 e2 0 20f
xe2 e2 vb 0 dlyinput
re3 e2 e3 5
ce3 e3 0 20f
xe3 e3 vb 0 dlyinput
re4 e3 e4 5
ce4 e4 0 20f
xe4 e4 vb 0 dlyinput
re5 e4 e5 5
ce5 e5 0 20f
xe5 e5 vb 0 dlyinput
re6 e5 e6 5
ce6 e6 0 20f
xe6 e6 vb 0 dlyinput
re7 e6 e7 5
ce7 e7 0 20f
xe7 e7 vb 0 dlyinput
re8 e7 e8 5
ce8 e8 0 20f
xe8 e8 vb 0 dlyinput
re9 e8 e9 5
ce9 e9 0 20f
xe9 e9 vb 0 dlyinput
rw1 spine w1 5
cw1 w1 0 20f
xw1 w1 vb 0 dlyinput
rw2 w1 w2 5
cw2 w2 0 20f
xw2 w2 vb 0 dlyinput
rw3 w2 w3 5
cw3 w3 0 20f
xw3 w3 vb 0 dlyinput
rw4 w3 w4 5
cw4 w4 0 20f
xw4 w4 vb 0 dlyinput
rw5 w4 w5 5
cw5 w5 0 20f
xw5 w5 vb 0 dlyinput
rw6 w5 w6 5
cw6 w6 0 20f
xw6 w6 vb 0 dlyinput
rw7 w6 w7 5
cw7 w7 0 20f
xw7 w7 vb 0 dlyinput
rw8 w7 w8 5
cw8 w8 0 20f
xw8 w8 vb 0 dlyinput
rw9 w8 w9 5
cw9 w9 0 20f
xw9 w9 vb 0 dlyinput

.control
* long route at mid, low and high common mode, then the short route's larger swing
compose cmv values 1.1 1.0 1.2 1.1
compose ampv values 0.2 0.2 0.2 0.4
compose rsv values 1500 2000 1000 1000
set worst = 0
set nok = 0
set nominal = 0
foreach k 0 1 2 3
  let c1 = cmv[$k]
  let c2 = ampv[$k]
  let c3 = rsv[$k]
  alterparam vcm = $&c1
  alterparam vamp = $&c2
  alterparam rs = $&c3
  reset
  tran 5p 14n
  let vth = v(vdd)[0] / 2
  let v20 = v(vdd)[0] * 0.2
  let v80 = v(vdd)[0] * 0.8

  * duty at both ends
  let er1 = 0
  let ef1 = 0
  let er2 = 0
  let wr1 = 0
  let wf1 = 0
  let wr2 = 0
  meas tran er1 when v(e9)=$&vth rise=8
  meas tran ef1 when v(e9)=$&vth fall=1 td=$&er1
  meas tran er2 when v(e9)=$&vth rise=1 td=$&ef1
  meas tran wr1 when v(w9)=$&vth rise=8
  meas tran wf1 when v(w9)=$&vth fall=1 td=$&wr1
  meas tran wr2 when v(w9)=$&vth rise=1 td=$&wf1
  let good = (er1 gt 0) * (ef1 gt er1) * (er2 gt ef1) * (wr1 gt 0) * (wf1 gt wr1) * (wr2 gt wf1)
  if good gt 0
    let duty_east = (ef1 - er1) / (er2 - er1) * 100
    let duty_west = (wf1 - wr1) / (wr2 - wr1) * 100
    let dist = max($worst, max(abs(duty_east - 50), abs(duty_west - 50)))
    set worst = "$&dist"
    let count = $nok + 1
    set nok = "$&count"
  end

  * far-end edges, delay and power at the nominal input
  if $k = 0
    let trise = 0
    let tfall = 0
    let tin = 0
    let tout = 0
    let vd = v(inp) - v(inn)
    meas tran trise trig v(e9) val=$&v20 rise=8 targ v(e9) val=$&v80 rise=8
    meas tran tfall trig v(e9) val=$&v80 fall=8 targ v(e9) val=$&v20 fall=8
    meas tran tin when vd=0 rise=8
    meas tran tout when v(e9)=$&vth rise=1 td=$&tin
    meas tran isup avg i(vsup) from=4n to=14n
    let ok = good * (trise gt 0) * (tfall gt 0) * (tin gt 0) * (tout gt tin)
    if ok gt 0
      let edge_ps = max(trise, tfall) * 1e12
      let delay_ps = (tout - tin) * 1e12
      let power_mw = -isup * v(vdd)[0] * 1e3
      set nominal = 1
      set duty_east = "$&duty_east"
      set duty_west = "$&duty_west"
      set edge_ps = "$&edge_ps"
      set delay_ps = "$&delay_ps"
      set power_mw = "$&power_mw"
    end
  end
end

if $nominal = 1
  echo "duty_end_pct = $duty_east"
  echo "duty_end_pct = $duty_west"
  echo "edge_ps = $edge_ps"
  echo "delay_ps = $delay_ps"
  echo "power_mw = $power_mw"
end
if $nok = 4
  echo "duty_error_pct = $worst"
end
.endc
.end
