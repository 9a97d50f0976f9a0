dlyring period at codes 0, 16 and 31, every code, and the stopped current

vsup vdd 0 {vdd}
vbench vb 0 {vdd}

* enable from 50 ohm: on at 2 ns, off at 590 ns
ven en_src 0 pwl(0 0 2n 0 2.05n {vdd} 590n {vdd} 590.05n 0)
ren en_src en 50

* code bits through 50 ohm
* Code 0 is held to 110 ns, then the code climbs one step every 10 ns, holding 16 from
* 260 to 340 ns and 31 from 480 ns.
* code sources, written by benches/deskew_codes.py
vcode0 cs0 0 pwl(
+ 0.0000n 0 110.0000n 0 110.0500n {vdd} 120.0000n {vdd} 120.0500n 0 130.0000n 0 130.0500n {vdd} 140.0000n {vdd}
+ 140.0500n 0 150.0000n 0 150.0500n {vdd} 160.0000n {vdd} 160.0500n 0 170.0000n 0 170.0500n {vdd} 180.0000n {vdd}
+ 180.0500n 0 190.0000n 0 190.0500n {vdd} 200.0000n {vdd} 200.0500n 0 210.0000n 0 210.0500n {vdd} 220.0000n {vdd}
+ 220.0500n 0 230.0000n 0 230.0500n {vdd} 240.0000n {vdd} 240.0500n 0 250.0000n 0 250.0500n {vdd} 260.0000n {vdd}
+ 260.0500n 0 340.0000n 0 340.0500n {vdd} 350.0000n {vdd} 350.0500n 0 360.0000n 0 360.0500n {vdd} 370.0000n {vdd}
+ 370.0500n 0 380.0000n 0 380.0500n {vdd} 390.0000n {vdd} 390.0500n 0 400.0000n 0 400.0500n {vdd} 410.0000n {vdd}
+ 410.0500n 0 420.0000n 0 420.0500n {vdd} 430.0000n {vdd} 430.0500n 0 440.0000n 0 440.0500n {vdd} 450.0000n {vdd}
+ 450.0500n 0 460.0000n 0 460.0500n {vdd} 470.0000n {vdd} 470.0500n 0 480.0000n 0 480.0500n {vdd}
+ )
vcode1 cs1 0 pwl(
+ 0.0000n 0 120.0125n 0 120.0625n {vdd} 140.0125n {vdd} 140.0625n 0 160.0125n 0 160.0625n {vdd} 180.0125n {vdd}
+ 180.0625n 0 200.0125n 0 200.0625n {vdd} 220.0125n {vdd} 220.0625n 0 240.0125n 0 240.0625n {vdd} 260.0125n {vdd}
+ 260.0625n 0 350.0125n 0 350.0625n {vdd} 370.0125n {vdd} 370.0625n 0 390.0125n 0 390.0625n {vdd} 410.0125n {vdd}
+ 410.0625n 0 430.0125n 0 430.0625n {vdd} 450.0125n {vdd} 450.0625n 0 470.0125n 0 470.0625n {vdd}
+ )
vcode2 cs2 0 pwl(
+ 0.0000n 0 140.0250n 0 140.0750n {vdd} 180.0250n {vdd} 180.0750n 0 220.0250n 0 220.0750n {vdd} 260.0250n {vdd}
+ 260.0750n 0 370.0250n 0 370.0750n {vdd} 410.0250n {vdd} 410.0750n 0 450.0250n 0 450.0750n {vdd}
+ )
vcode3 cs3 0 pwl(
+ 0.0000n 0 180.0375n 0 180.0875n {vdd} 260.0375n {vdd} 260.0875n 0 410.0375n 0 410.0875n {vdd}
+ )
vcode4 cs4 0 pwl(
+ 0.0000n 0 260.0500n 0 260.1000n {vdd}
+ )
* end of code sources
rcode0 cs0 code0 50
rcode1 cs1 code1 50
rcode2 cs2 code2 50
rcode3 cs3 code3 50
rcode4 cs4 code4 50

xdut en code4 code3 code2 code1 code0 ringout vdd 0 dlyring

* counter clock pin in the logic and 100 um of wire
xlogp logic_in ringout vb vb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlogn logic_in ringout 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwire ringout 0 20f

.control
save v(vdd) v(ringout) v(xdut.ring) i(vsup)
tran 10p 630n 0 25p
let vth = v(vdd)[0] / 2

* ring period from two ringout periods late in each hold
compose starts values 50n 280n 510n
let period = vector(3)
let found = 0
foreach k 0 1 2
  let t0 = starts[$k]
  let r1 = -1
  let r3 = -1
  meas tran r1 when v(ringout)=$&vth rise=1 td=$&t0
  meas tran r3 when v(ringout)=$&vth rise=3 td=$&t0
  if (r1 gt t0) & (r3 gt r1)
    let period[$k] = (r3 - r1) / 8
    let found = found + 1
  end
end

* one pulse in flight: the ring node's period at code 0 against ringout's
let q1 = -1
let q9 = -1
meas tran q1 when v(xdut.ring)=$&vth rise=1 td=50n
meas tran q9 when v(xdut.ring)=$&vth rise=9 td=50n

* the ring must toggle within every code's window
let running = 0
let k = 0
while k lt 32
  if k = 0
    let t0 = 100e-9
  else
    if k lt 17
      let t0 = 100e-9 + 10e-9 * k
    else
      let t0 = 340e-9 + 10e-9 * (k - 17)
    end
  end
  let tw = t0 + 1e-9
  let edge = -1
  meas tran edge when v(xdut.ring)=$&vth rise=1 td=$&tw
  if (edge gt tw) & (edge lt t0 + 10e-9)
    let running = running + 1
  end
  let k = k + 1
end

* supply current once stopped
meas tran istop avg i(vsup) from=610n to=630n
meas tran irun avg i(vsup) from=280n to=340n

if found = 3
  let period0_ps = period[0] * 1e12
  let period16_ps = period[1] * 1e12
  let period31_ps = period[2] * 1e12
  let code_ps = (period[2] - period[0]) / 62 * 1e12
  let ringout0_mhz = 1e-6 / (4 * period[0])
  let ringout31_mhz = 1e-6 / (4 * period[2])
  echo "period0_ps = $&period0_ps"
  echo "period16_ps = $&period16_ps"
  echo "period31_ps = $&period31_ps"
  echo "code_ps = $&code_ps"
  echo "ringout0_mhz = $&ringout0_mhz"
  echo "ringout31_mhz = $&ringout31_mhz"
  if (q1 gt 0) & (q9 gt q1)
    let divide_ratio = period[0] * 4 / ((q9 - q1) / 8)
    echo "divide_ratio = $&divide_ratio"
  end
end
echo "codes_running = $&running"
let stopped_ua = -istop * 1e6
let running_ua = -irun * 1e6
echo "stopped_ua = $&stopped_ua"
echo "running_ua = $&running_ua"
.endc
.end
