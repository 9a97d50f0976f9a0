dly deskew line at 32 codes, stepped up and down with the divider running

vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vbench vb 0 {vdd}

* clock from 50 ohm through two kit inverters, 2% short of 50% duty at ckin
vck ck 0 pulse(0 {vdd} 0.5n 50p 50p 430p 1n)
rck ck ck1 50
xd1n ck2 ck1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p ck2 ck1 vb vb sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xd2n ckin ck2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p ckin ck2 vb vb sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38

* code bits through 50 ohm
* Code 0 is held for 50 ns while the duty loops settle. The code then climbs to 31 one
* step every 6.125 ns, holds 12 ns, and falls back to 0 one step every 4.125 ns. Both
* are faster than the logic's one step a word clock, and each step lands 125 ps later in
* the clock phase than the last. The bits arrive 12.5 ps apart, bit 0 first going up and
* bit 4 first going down.
* code sources, written by benches/deskew_codes.py
vcode0 cs0 0 pwl(
+ 0.0000n 0 56.1250n 0 56.1750n {vdd} 62.2500n {vdd} 62.3000n 0 68.3750n 0 68.4250n {vdd} 74.5000n {vdd}
+ 74.5500n 0 80.6250n 0 80.6750n {vdd} 86.7500n {vdd} 86.8000n 0 92.8750n 0 92.9250n {vdd} 99.0000n {vdd}
+ 99.0500n 0 105.1250n 0 105.1750n {vdd} 111.2500n {vdd} 111.3000n 0 117.3750n 0 117.4250n {vdd} 123.5000n {vdd}
+ 123.5500n 0 129.6250n 0 129.6750n {vdd} 135.7500n {vdd} 135.8000n 0 141.8750n 0 141.9250n {vdd} 148.0000n {vdd}
+ 148.0500n 0 154.1250n 0 154.1750n {vdd} 160.2500n {vdd} 160.3000n 0 166.3750n 0 166.4250n {vdd} 172.5000n {vdd}
+ 172.5500n 0 178.6250n 0 178.6750n {vdd} 184.7500n {vdd} 184.8000n 0 190.8750n 0 190.9250n {vdd} 197.0000n {vdd}
+ 197.0500n 0 203.1250n 0 203.1750n {vdd} 209.2500n {vdd} 209.3000n 0 215.3750n 0 215.4250n {vdd} 221.5000n {vdd}
+ 221.5500n 0 227.6250n 0 227.6750n {vdd} 233.7500n {vdd} 233.8000n 0 239.8750n 0 239.9250n {vdd} 252.0500n {vdd}
+ 252.1000n 0 256.1750n 0 256.2250n {vdd} 260.3000n {vdd} 260.3500n 0 264.4250n 0 264.4750n {vdd} 268.5500n {vdd}
+ 268.6000n 0 272.6750n 0 272.7250n {vdd} 276.8000n {vdd} 276.8500n 0 280.9250n 0 280.9750n {vdd} 285.0500n {vdd}
+ 285.1000n 0 289.1750n 0 289.2250n {vdd} 293.3000n {vdd} 293.3500n 0 297.4250n 0 297.4750n {vdd} 301.5500n {vdd}
+ 301.6000n 0 305.6750n 0 305.7250n {vdd} 309.8000n {vdd} 309.8500n 0 313.9250n 0 313.9750n {vdd} 318.0500n {vdd}
+ 318.1000n 0 322.1750n 0 322.2250n {vdd} 326.3000n {vdd} 326.3500n 0 330.4250n 0 330.4750n {vdd} 334.5500n {vdd}
+ 334.6000n 0 338.6750n 0 338.7250n {vdd} 342.8000n {vdd} 342.8500n 0 346.9250n 0 346.9750n {vdd} 351.0500n {vdd}
+ 351.1000n 0 355.1750n 0 355.2250n {vdd} 359.3000n {vdd} 359.3500n 0 363.4250n 0 363.4750n {vdd} 367.5500n {vdd}
+ 367.6000n 0 371.6750n 0 371.7250n {vdd} 375.8000n {vdd} 375.8500n 0
+ )
vcode1 cs1 0 pwl(
+ 0.0000n 0 62.2625n 0 62.3125n {vdd} 74.5125n {vdd} 74.5625n 0 86.7625n 0 86.8125n {vdd} 99.0125n {vdd}
+ 99.0625n 0 111.2625n 0 111.3125n {vdd} 123.5125n {vdd} 123.5625n 0 135.7625n 0 135.8125n {vdd} 148.0125n {vdd}
+ 148.0625n 0 160.2625n 0 160.3125n {vdd} 172.5125n {vdd} 172.5625n 0 184.7625n 0 184.8125n {vdd} 197.0125n {vdd}
+ 197.0625n 0 209.2625n 0 209.3125n {vdd} 221.5125n {vdd} 221.5625n 0 233.7625n 0 233.8125n {vdd} 256.1625n {vdd}
+ 256.2125n 0 264.4125n 0 264.4625n {vdd} 272.6625n {vdd} 272.7125n 0 280.9125n 0 280.9625n {vdd} 289.1625n {vdd}
+ 289.2125n 0 297.4125n 0 297.4625n {vdd} 305.6625n {vdd} 305.7125n 0 313.9125n 0 313.9625n {vdd} 322.1625n {vdd}
+ 322.2125n 0 330.4125n 0 330.4625n {vdd} 338.6625n {vdd} 338.7125n 0 346.9125n 0 346.9625n {vdd} 355.1625n {vdd}
+ 355.2125n 0 363.4125n 0 363.4625n {vdd} 371.6625n {vdd} 371.7125n 0
+ )
vcode2 cs2 0 pwl(
+ 0.0000n 0 74.5250n 0 74.5750n {vdd} 99.0250n {vdd} 99.0750n 0 123.5250n 0 123.5750n {vdd} 148.0250n {vdd}
+ 148.0750n 0 172.5250n 0 172.5750n {vdd} 197.0250n {vdd} 197.0750n 0 221.5250n 0 221.5750n {vdd} 264.4000n {vdd}
+ 264.4500n 0 280.9000n 0 280.9500n {vdd} 297.4000n {vdd} 297.4500n 0 313.9000n 0 313.9500n {vdd} 330.4000n {vdd}
+ 330.4500n 0 346.9000n 0 346.9500n {vdd} 363.4000n {vdd} 363.4500n 0
+ )
vcode3 cs3 0 pwl(
+ 0.0000n 0 99.0375n 0 99.0875n {vdd} 148.0375n {vdd} 148.0875n 0 197.0375n 0 197.0875n {vdd} 280.8875n {vdd}
+ 280.9375n 0 313.8875n 0 313.9375n {vdd} 346.8875n {vdd} 346.9375n 0
+ )
vcode4 cs4 0 pwl(
+ 0.0000n 0 148.0500n 0 148.1000n {vdd} 313.8750n {vdd} 313.9250n 0
+ )
* end of code sources
rcode0 cs0 code0 50
rcode1 cs1 code1 50
rcode2 cs2 code2 50
rcode3 cs3 code3 50
rcode4 cs4 code4 50

xdut ckin code4 code3 code2 code1 code0 clk clkb vdd 0 dly

* lane loads: a slicer and the divider on each clock, 100 um of wire each
vinp inp_src 0 1.15
vinn inn_src 0 1.05
rinp inp_src inp 50
rinn inn_src inn 50
xslce inp inn clk se seb vb 0 slicer
xslco inp inn clkb so sob vb 0 slicer
cwa clk 0 20f
cwb clkb 0 20f
vrst rst_src 0 pwl(0 0 10.2n 0 10.25n {vdd})
rrst rst_src rstn 50
xdiv clk clkb rstn ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob vdd_div 0 rxdiv
* demux clock pins and 50 um of wire on every divider output
cw2e ck2e 0 15f
cw2eb ck2eb 0 15f
cw4e ck4e 0 19f
cw4eb ck4eb 0 19f
cw2o ck2o 0 15f
cw2ob ck2ob 0 15f
cw4o ck4o 0 19f
cw4ob ck4ob 0 19f

.control
save v(vdd) v(ckin) v(clk) v(clkb) v(ck4e) v(ck4o) i(vsup)
tran 10p 388n 0 25p
let vth = v(vdd)[0] / 2
let broken = 0

* delay at each code on the way up, for the first ckin edges 0.6 ns after its step
* Each delay is the mean of the rising and the falling edge's, because the duty loops
* move the two edges of clk apart and that is no deskew step. The output edge is looked
* for from 0.4 ns before the last code's delay, so no turn of the period is lost.
let nok = 0
let delay = vector(32)
let tfirst_in = -1
let tfirst_out = -1
let tfirst_fin = -1
let tfirst_fout = -1
meas tran tfirst_in when v(ckin)=$&vth rise=1
meas tran tfirst_out when v(clk)=$&vth rise=1 td=$&tfirst_in
meas tran tfirst_fin when v(ckin)=$&vth fall=1 td=$&tfirst_in
meas tran tfirst_fout when v(clk)=$&vth fall=1 td=$&tfirst_fin
let last = tfirst_out - tfirst_in
let last_fall = tfirst_fout - tfirst_fin
let k = 0
while k lt 32
  let tw = 50e-9 + 6.125e-9 * k + 0.6e-9
  if k = 0
    let tw = 50e-9 - 6.125e-9 + 0.6e-9
  end
  let tin = -1
  let tout = -1
  let tfin = -1
  let tfout = -1
  meas tran tin when v(ckin)=$&vth rise=1 td=$&tw
  meas tran tfin when v(ckin)=$&vth fall=1 td=$&tin
  let tlook = tin + last - 0.4e-9
  meas tran tout when v(clk)=$&vth rise=1 td=$&tlook
  let tlook = tfin + last_fall - 0.4e-9
  meas tran tfout when v(clk)=$&vth fall=1 td=$&tlook
  let good = (tin gt tw) & (tfin gt tin) & (tout gt tin) & (tfout gt tfin)
  if good & (tfirst_in gt 0) & (tfirst_out gt tfirst_in) & (tfirst_fin gt 0) & (tfirst_fout gt tfirst_fin)
    let last = tout - tin
    let last_fall = tfout - tfin
    let delay[k] = (last + last_fall) / 2
    let nok = nok + 1
  end
  let k = k + 1
end
let step = vector(31)
let k = 0
while k lt 31
  let step[k] = delay[k + 1] - delay[k]
  let k = k + 1
end
let range = delay[31] - delay[0]

* duty of clk and clkb over eight periods at code 0, at code 31 and at code 0 again
let worst = 0
let windows = 0
compose starts values 41.6e-9 240.6e-9 376.6e-9
foreach w 0 1 2
  let t0 = starts[$w]
  foreach net clk clkb
    let r1 = -1
    let r9 = -1
    let high = 0
    let n = 0
    meas tran r1 when v($net)=$&vth rise=1 td=$&t0
    let r = r1
    while (n lt 8) & (r gt 0)
      let f = -1
      let rn = -1
      meas tran f when v($net)=$&vth fall=1 td=$&r
      meas tran rn when v($net)=$&vth rise=1 td=$&f
      if (f gt r) & (rn gt f)
        let high = high + (f - r)
        let r9 = rn
        let r = rn
        let n = n + 1
      else
        let r = -1
      end
    end
    if n = 8
      let error = abs(high / (r9 - r1) - 0.5) * 100
      let worst = max(worst, error)
      let windows = windows + 1
    end
  end
end

* input duty and skew at code 0
let in_rise = -1
let in_fall = -1
let in_next = -1
meas tran in_rise when v(ckin)=$&vth rise=1 td=42n
meas tran in_fall when v(ckin)=$&vth fall=1 td=$&in_rise
meas tran in_next when v(ckin)=$&vth rise=1 td=$&in_fall
let trise = -1
let tfall = -1
let tbfall = -1
let tbrise = -1
meas tran trise when v(clk)=$&vth rise=1 td=45n
meas tran tfall when v(clk)=$&vth fall=1 td=$&trise
let tb = trise - 0.3e-9
meas tran tbfall when v(clkb)=$&vth fall=1 td=$&tb
let tb = tfall - 0.3e-9
meas tran tbrise when v(clkb)=$&vth rise=1 td=$&tb
let skew1 = tbfall - trise
let skew2 = tbrise - tfall
let skew = skew1
if abs(skew2) gt abs(skew1)
  let skew = skew2
end
let edges = (in_rise gt 0) * (in_fall gt in_rise) * (in_next gt in_fall) * (trise gt 0) * (tfall gt trise) * (tbfall gt 0) * (tbrise gt 0)
meas tran isup avg i(vsup) from=56n to=376n
let power = -isup * v(vdd)[0]

* shortest and longest clk pulse while the code moves
let t = 50e-9
let tprev = 0
let wmin = 1
let wmax = 0
let npulse = 0
while t lt 386e-9
  let tc = 0
  meas tran tc when v(clk)=$&vth cross=1 td=$&t
  if tc le t
    let t = 1
  else
    if tprev gt 0
      let wmin = min(wmin, tc - tprev)
      let wmax = max(wmax, tc - tprev)
      let npulse = npulse + 1
    end
    let tprev = tc
    let t = tc + 1e-12
  end
end

* divider counts: each ck4 period must span four clock periods, so a period off by whole
* clock periods counts that many lost or extra edges
let lost = 0
let periods = 0
foreach net ck4e ck4o
  let last = -1
  let count = 0
  meas tran last when v($net)=$&vth rise=1 td=20n
  while (count lt 90) & (last gt 0)
    let gate = last + 2e-9
    let next = -1
    meas tran next when v($net)=$&vth rise=1 td=$&gate
    if next lt 0
      let last = -1
    else
      let lost = lost + floor(abs(next - last - 4e-9) / 1e-9 + 0.5)
      let last = next
      let count = count + 1
    end
  end
  let periods = periods + count
end

* print only figures whose measures held
if nok = 32
  let range_ui = range / 500e-12
  let step_max_ps = vecmax(step) * 1e12
  let step_min_ps = vecmin(step) * 1e12
  let lsb_ps = range / 31 * 1e12
  let delay0_ps = delay[0] * 1e12
  let delay16_ps = delay[16] * 1e12
  let delay31_ps = delay[31] * 1e12
  echo "range_ui = $&range_ui"
  echo "step_max_ps = $&step_max_ps"
  echo "step_min_ps = $&step_min_ps"
  echo "lsb_ps = $&lsb_ps"
  echo "delay0_ps = $&delay0_ps"
  echo "delay16_ps = $&delay16_ps"
  echo "delay31_ps = $&delay31_ps"
end
echo "codes = $&nok"
if windows = 6
  echo "duty_error_pct = $&worst"
end
if edges gt 0
  let input_duty_pct = (in_fall - in_rise) / (in_next - in_rise) * 100
  let skew_ps = skew * 1e12
  let power_mw = power * 1e3
  echo "input_duty_pct = $&input_duty_pct"
  echo "skew_ps = $&skew_ps"
  echo "power_mw = $&power_mw"
end
if npulse gt 600
  let min_pulse_ps = wmin * 1e12
  let max_pulse_ps = wmax * 1e12
  echo "min_pulse_ps = $&min_pulse_ps"
  echo "max_pulse_ps = $&max_pulse_ps"
end
if periods = 180
  echo "lost_counts = $&lost"
end
.endc
.end
