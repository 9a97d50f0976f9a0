slicer pair on one preamp output: resolve time, kickback, offset, power and input capacitance
.param vcm=1.1 vsmall=20m vlarge=400m vpre=0 vtry=0

* supplies
vdd vdd 0 {vdd}
vddeven vddeven 0 {vdd}

* clocks through the local buffer estimate
vclk clksrc 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
vclkb clkbsrc 0 pulse({vdd} 0 0.975n 50p 50p 450p 1n)
rclk clksrc clkin 50
rclkb clkbsrc clkbin 50
xclk1n clkmid clkin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1p clkmid clkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2n clkeven clkmid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk2p clkeven clkmid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclkb1n clkbmid clkbin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkb1p clkbmid clkbin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkb2n clkodd clkbmid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclkb2p clkodd clkbmid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cclkmid clkmid 0 2f
cclkbmid clkbmid 0 2f
cclkeven clkeven 0 10f
cclkodd clkodd 0 10f

* preamp output: common mode, bit pattern, offset search step, 2 kohm load resistor a side
* the even slicer's bits are + + + - - + + - - + at 20 mV, then -400 mV and +400 mV. each bit starts 250 ps before its even edge and also serves the odd slicer 500 ps later.
vcmp cmp 0 dc {vcm} ac 1
vcmn cmn 0 dc {vcm}
vpatp patp cmp pwl(0 {vsmall/2} 3.725n {vsmall/2} 3.775n {-vsmall/2} 5.725n {-vsmall/2} 5.775n {vsmall/2} 7.725n {vsmall/2} 7.775n {-vsmall/2} 9.725n {-vsmall/2} 9.775n {vsmall/2} 10.725n {vsmall/2} 10.775n {-vlarge/2} 11.725n {-vlarge/2} 11.775n {vlarge/2})
vpatn patn cmn pwl(0 {-vsmall/2} 3.725n {-vsmall/2} 3.775n {vsmall/2} 5.725n {vsmall/2} 5.775n {-vsmall/2} 7.725n {-vsmall/2} 7.775n {vsmall/2} 9.725n {vsmall/2} 9.775n {-vsmall/2} 10.725n {-vsmall/2} 10.775n {vlarge/2} 11.725n {vlarge/2} 11.775n {-vlarge/2})
vtryp srcp patp pwl(0 {vpre/2} 1.425n {vpre/2} 1.475n {vtry/2})
vtryn srcn patn pwl(0 {-vpre/2} 1.425n {-vpre/2} 1.475n {-vtry/2})
rsrcp srcp drvp 50
rsrcn srcn drvn 50
xloadp drvp inp 0 sky130_fd_pr__res_high_po w=1.41 l=7.5
xloadn drvn inn 0 sky130_fd_pr__res_high_po w=1.41 l=7.5
cinp inp 0 10f
cinn inn 0 10f

* even and odd slicers
vsenseeven inp inpeven dc 0
vsenseodd inp inpodd dc 0
vsenseclk clkeven clkevenpin dc 0
xeven inpeven inn clkevenpin qeven qbeven vddeven 0 slicer
xodd inpodd inn clkodd qodd qbodd vdd 0 slicer

* demux input estimate and 50 um route on q, stub on qb
xdemuxevenn demuxeven qeven 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdemuxevenp demuxeven qeven vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdemuxoddn demuxodd qodd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdemuxoddp demuxodd qodd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdemuxeven demuxeven 0 2f
cdemuxodd demuxodd 0 2f
cqeven qeven 0 10f
cqodd qodd 0 10f
cqbeven qbeven 0 2f
cqbodd qbodd 0 2f

.control
set noaskquit
let vsup = 0
let vmid = 0
let want = 0 * vector(13)
let edge = 0 * vector(13)
let tcq = 0 * vector(13)
let tcqb = 0 * vector(13)
let errors = 0
let bad = 0
let k = 0
let threshold = 0 * vector(2)
let found = 0 * vector(2)
let drainshigh = 0
let drainslow = 0
let lo = 0
let hi = 0
let mid = 0
let decision = 0
let pass = 0

* input capacitance, even slicer in precharge, odd slicer in evaluation
* the odd slicer's latch may settle at its balanced point here, which leaves the input pair in the same deep triode as a decision.
op
let drainshigh = v(xeven.drainp) + v(xeven.drainn) - 1.8 * v(vdd)
let drainslow = 0.2 * v(vdd) - v(xodd.drainp) - v(xodd.drainn)
ac lin 1 1g 1g
let cprecharge = imag(i(vsenseeven) / v(inp)) / (2 * pi * 1e9) * 1e15
let cevaluation = imag(i(vsenseodd) / v(inp)) / (2 * pi * 1e9) * 1e15
if drainshigh gt 0 & drainslow gt 0
  echo "input_cap_ff = $&cevaluation"
  echo "input_cap_precharge_ff = $&cprecharge"
end

* bit pattern
tran 2p 12.7n
let vsup = v(vdd)[0]
let vmid = vsup / 2
let vlow = 0.2 * vsup
let vhigh = 0.8 * vsup
let want[1] = 1
let want[2] = 1
let want[3] = 1
let want[6] = 1
let want[7] = 1
let want[10] = 1
let want[12] = 1

* every decision of both slicers
let k = 1
while k lt 13
  let tstart = k * 1e-9
  let tclk = 0
  let qcheck = -10
  let qbcheck = -10
  meas tran tclk when v(clkeven)=$&vmid rise=1 td=$&tstart > /dev/null
  let edge[k] = tclk
  let tcheck = (k + 0.65) * 1e-9
  meas tran qcheck find v(qeven) at=$&tcheck > /dev/null
  meas tran qbcheck find v(qbeven) at=$&tcheck > /dev/null
  let high = qcheck gt vmid
  let lowb = qbcheck lt vmid
  if qcheck lt -5 | qbcheck lt -5
    let errors = errors + 1
  end
  let wanted = want[k]
  if high ne wanted
    let errors = errors + 1
  end
  if lowb ne wanted
    let errors = errors + 1
  end
  if k lt 12
    let tcheck = (k + 1.15) * 1e-9
    let qoddcheck = -10
    meas tran qoddcheck find v(qodd) at=$&tcheck > /dev/null
    let high = qoddcheck gt vmid
    if qoddcheck lt -5 | high ne wanted
      let errors = errors + 1
    end
  end
  let k = k + 1
end
echo "decision_errors = $&errors"

* clk to q and qb at each change of q
foreach n 4 6 8 10 11 12
  let tstart = edge[$n]
  let wanted = want[$n]
  let tq = 0
  let tqb = 0
  if wanted eq 1
    meas tran tq when v(qeven)=$&vmid rise=1 td=$&tstart > /dev/null
    meas tran tqb when v(qbeven)=$&vmid fall=1 td=$&tstart > /dev/null
  else
    meas tran tq when v(qeven)=$&vmid fall=1 td=$&tstart > /dev/null
    meas tran tqb when v(qbeven)=$&vmid rise=1 td=$&tstart > /dev/null
  end
  let tcq[$n] = (tq - tstart) * 1e12
  let tcqb[$n] = (tqb - tstart) * 1e12
  if tcq[$n] le 0 | tcq[$n] ge 800 | tcqb[$n] le 0 | tcqb[$n] ge 800
    let bad = bad + 1
  end
end
let small = vector(4)
let small[0] = tcq[4]
let small[1] = tcq[6]
let small[2] = tcq[8]
let small[3] = tcq[10]
let resolve = vecmax(small)
let small[0] = tcqb[4]
let small[1] = tcqb[6]
let small[2] = tcqb[8]
let small[3] = tcqb[10]
let resolveqb = vecmax(small)
let fast = tcq[11]
if tcq[12] lt fast
  let fast = tcq[12]
end
let valid = 1000 - resolve + fast
let qfall = tcq[4]
let qrise = tcq[6]
if errors eq 0 & bad eq 0
  echo "resolve_ps = $&resolve"
  echo "resolve_fall_ps = $&qfall"
  echo "resolve_rise_ps = $&qrise"
  echo "resolve_qb_ps = $&resolveqb"
  echo "clk_to_q_min_ps = $&fast"
  echo "q_valid_ps = $&valid"
end

* clock edge at the slicer
let clkrise = 0
meas tran clkrise trig v(clkeven) val=$&vlow rise=2 targ v(clkeven) val=$&vhigh rise=2 > /dev/null
let clkedge = clkrise * 1e12
if clkedge gt 0
  echo "clk_edge_ps = $&clkedge"
end

* clk pin capacitance from the charge of one rising edge
let clkcharge = 0
meas tran clkcharge integ i(vsenseclk) from=1.9n to=2.4n > /dev/null
let clkcap = clkcharge / vsup * 1e15
if clkcap gt 0
  echo "clk_cap_ff = $&clkcap"
end

* kickback while the input holds +20 mV over two even and one odd decision
let disturbance = v(inp) - v(inn) - v(srcp) + v(srcn)
let kickhigh = -1
let kicklow = 1
meas tran kickhigh max disturbance from=1.9n to=3.7n > /dev/null
meas tran kicklow min disturbance from=1.9n to=3.7n > /dev/null
let kickback = 1000 * kickhigh
if -kicklow gt kickhigh
  let kickback = -1000 * kicklow
end
if kickhigh gt -1 & kicklow lt 1
  echo "kickback_mv = $&kickback"
end

* power over eight cycles with four changes of q
let ieven = 1
meas tran ieven avg i(vddeven) from=2.9n to=10.9n > /dev/null
let power = -ieven * vsup * 1e6
if power gt 0
  echo "power_uw = $&power"
end

* offset: bisect the threshold of the even slicer after a low and after a high decision
alterparam vsmall = 0
alterparam vlarge = 0
foreach side 0 1
  if $side eq 0
    alterparam vpre = -0.1
  else
    alterparam vpre = 0.1
  end
  let lo = -0.05
  let hi = 0.05
  let pass = 0
  foreach limit -0.05 0.05
    alterparam vtry = $limit
    reset
    tran 5p 2.7n
    let decision = v(qeven)[length(v(qeven)) - 1] - v(qbeven)[length(v(qbeven)) - 1]
    if decision gt 0 & $limit gt 0
      let pass = pass + 1
    end
    if decision lt 0 & $limit lt 0
      let pass = pass + 1
    end
  end
  let k = 0
  while k lt 14
    let mid = (lo + hi) / 2
    alterparam vtry = $&mid
    reset
    tran 5p 2.7n
    let decision = v(qeven)[length(v(qeven)) - 1] - v(qbeven)[length(v(qbeven)) - 1]
    if decision gt 0
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let threshold[$side] = 500 * (lo + hi)
  let found[$side] = pass
end
let offset = (threshold[0] + threshold[1]) / 2
let hysteresis = (threshold[0] - threshold[1]) / 2
if found[0] eq 2 & found[1] eq 2
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
end
.endc
.end
