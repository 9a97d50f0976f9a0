txser PRBS7 bytes, then the clock-lane pattern, into the driver switch load

vsupply supply 0 {vdd}
vload loadsupply 0 {vdd}

* host clocks, rising together every 4 ns
vck1 ck1source 0 pulse(0 {vdd} 0.975n 50p 50p 0.45n 1n)
vck1b ck1bsource 0 pulse({vdd} 0 0.975n 50p 50p 0.45n 1n)
rck1 ck1source ck1 50
rck1b ck1bsource ck1b 50
vck2 ck2source 0 pulse(0 {vdd} 1.975n 50p 50p 0.95n 2n)
vck2b ck2bsource 0 pulse({vdd} 0 1.975n 50p 50p 0.95n 2n)
rck2 ck2source ck2 50
rck2b ck2bsource ck2b 50
vck4 ck4source 0 pulse(0 {vdd} 3.975n 50p 50p 1.95n 4n)
vck4b ck4bsource 0 pulse({vdd} 0 3.975n 50p 50p 1.95n 4n)
rck4 ck4source ck4 50
rck4b ck4bsource ck4b 50

* 20 PRBS7 bytes, then 5 bytes of 10101010, each 400 ps after ck4 rises
vd0 d0source 0 pwl(0 0 12.375n 0 12.425n {vdd} 16.375n {vdd} 16.425n 0 20.375n 0 20.425n {vdd}
+ 24.375n {vdd} 24.425n 0 36.375n 0 36.425n {vdd} 52.375n {vdd} 52.425n 0
+ 60.375n 0 60.425n {vdd} 64.375n {vdd} 64.425n 0 76.375n 0 76.425n {vdd})
rd0 d0source d0 50
vd1 d1source 0 pwl(0 0 12.375n 0 12.425n {vdd} 16.375n {vdd} 16.425n 0 20.375n 0 20.425n {vdd}
+ 28.375n {vdd} 28.425n 0 36.375n 0 36.425n {vdd} 48.375n {vdd} 48.425n 0
+ 52.375n 0 52.425n {vdd} 56.375n {vdd} 56.425n 0 60.375n 0 60.425n {vdd}
+ 64.375n {vdd} 64.425n 0 72.375n 0 72.425n {vdd} 80.375n {vdd} 80.425n 0)
rd1 d1source d1 50
vd2 d2source 0 pwl(0 0 8.375n 0 8.425n {vdd} 28.375n {vdd} 28.425n 0 32.375n 0 32.425n {vdd}
+ 36.375n {vdd} 36.425n 0 52.375n 0 52.425n {vdd} 64.375n {vdd} 64.425n 0
+ 76.375n 0 76.425n {vdd})
rd2 d2source d2 50
vd3 d3source 0 pwl(0 0 12.375n 0 12.425n {vdd} 16.375n {vdd} 16.425n 0 24.375n 0 24.425n {vdd}
+ 28.375n {vdd} 28.425n 0 36.375n 0 36.425n {vdd} 44.375n {vdd} 44.425n 0
+ 48.375n 0 48.425n {vdd} 56.375n {vdd} 56.425n 0 60.375n 0 60.425n {vdd}
+ 64.375n {vdd} 64.425n 0 68.375n 0 68.425n {vdd} 76.375n {vdd} 76.425n 0)
rd3 d3source d3 50
vd4 d4source 0 pwl(0 0 4.375n 0 4.425n {vdd} 12.375n {vdd} 12.425n 0 16.375n 0 16.425n {vdd}
+ 32.375n {vdd} 32.425n 0 36.375n 0 36.425n {vdd} 44.375n {vdd} 44.425n 0
+ 56.375n 0 56.425n {vdd} 64.375n {vdd} 64.425n 0 68.375n 0 68.425n {vdd}
+ 72.375n {vdd} 72.425n 0 80.375n 0 80.425n {vdd})
rd4 d4source d4 50
vd5 d5source 0 pwl(0 0 4.375n 0 4.425n {vdd} 8.375n {vdd} 8.425n 0 16.375n 0 16.425n {vdd}
+ 20.375n {vdd} 20.425n 0 24.375n 0 24.425n {vdd} 36.375n {vdd} 36.425n 0
+ 40.375n 0 40.425n {vdd} 52.375n {vdd} 52.425n 0 60.375n 0 60.425n {vdd}
+ 68.375n {vdd} 68.425n 0 76.375n 0 76.425n {vdd} 80.375n {vdd} 80.425n 0)
rd5 d5source d5 50
vd6 d6source 0 pwl(0 {vdd} 4.375n {vdd} 4.425n 0 12.375n 0 12.425n {vdd} 16.375n {vdd} 16.425n 0
+ 20.375n 0 20.425n {vdd} 24.375n {vdd} 24.425n 0 28.375n 0 28.425n {vdd}
+ 32.375n {vdd} 32.425n 0 36.375n 0 36.425n {vdd} 64.375n {vdd} 64.425n 0
+ 80.375n 0 80.425n {vdd})
rd6 d6source d6 50
vd7 d7source 0 pwl(0 0 24.375n 0 24.425n {vdd} 28.375n {vdd} 28.425n 0 48.375n 0 48.425n {vdd}
+ 56.375n {vdd} 56.425n 0 72.375n 0 72.425n {vdd} 76.375n {vdd} 76.425n 0)
rd7 d7source d7 50

xdut d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck2b ck4 ck4b dp dn supply 0 txser

* switch bridge gates, and a second pair for the pulse logic and the
* switches' Miller charge, about 150 fF with 10 fF of route
vprobedp dp dpload 0
xswitchpdp loadsupply dpload loadsupply loadsupply sky130_fd_pr__pfet_01v8 w=55 l=0.15
+ ad=15.95 as=15.95 pd=110.58 ps=110.58
xswitchndp 0 dpload 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpulsepdp loadsupply dpload loadsupply loadsupply sky130_fd_pr__pfet_01v8 w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xpulsendp 0 dpload 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
croutedp dpload 0 10f
vprobedn dn dnload 0
xswitchpdn loadsupply dnload loadsupply loadsupply sky130_fd_pr__pfet_01v8 w=55 l=0.15
+ ad=15.95 as=15.95 pd=110.58 ps=110.58
xswitchndn 0 dnload 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpulsepdn loadsupply dnload loadsupply loadsupply sky130_fd_pr__pfet_01v8 w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xpulsendn 0 dnload 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
croutedn dnload 0 10f

.control
save v(dp) v(dn) v(supply) i(vsupply) i(vprobedp)
tran 5p 104n

let vsupply = v(supply)[0]
let vmid = vsupply / 2
let vlow = 0.2 * vsupply
let vhigh = 0.8 * vsupply
let ui = 500p

* UI grid from the first crossing after start-up
let tfirst = 0
meas tran tfirst when v(dp)=$&vmid cross=1 td=20n
let phase = tfirst - ui * floor(tfirst / ui)

* dp at the centre of every UI
let nsample = floor((104n - phase - ui / 2) / ui)
let sampled = vector(nsample) * 0
let k = 0
while k lt nsample
  let ts = k * ui + phase + ui / 2
  meas tran level find v(dp) at=$&ts
  let sampled[k] = level gt vmid
  let k = k + 1
end

* latency in whole UIs with the fewest errors over the PRBS bits
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let last = 160 - 1
let bits = last - 16 + 1
let best = -1
let besterrors = bits + 1
let m = 0
while m le 16
  let lo = 16 + m
  let hi = last + m
  let errors = mean(abs(sampled[$&lo,$&hi] - sent[16,$&last])) * bits
  if errors lt besterrors
    let besterrors = errors
    let best = m
  end
  let m = m + 1
end

* crossing offsets and edges at every PRBS transition
let broken = 0
let evensum = 0
let evencount = 0
let oddsum = 0
let oddcount = 0
let riseworst = 0
let fallworst = 0
let k = 16 + best + 1
let kend = last + best
while k le kend
  let before = sampled[k - 1]
  let after = sampled[k]
  if before ne after
    let ta = (k - 1) * ui + phase + ui / 2
    let tb = k * ui + phase + ui / 2
    let tcross = -1
    let tlow = -1
    let thigh = -1
    meas tran tcross when v(dp)=$&vmid cross=1 from=$&ta to=$&tb
    meas tran tlow when v(dp)=$&vlow cross=1 from=$&ta to=$&tb
    meas tran thigh when v(dp)=$&vhigh cross=1 from=$&ta to=$&tb
    if tcross lt 0 or tlow lt 0 or thigh lt 0
      let broken = 1
    end
    let offset = tcross - (k * ui + phase)
    let edge = abs(thigh - tlow)
    if after gt 0
      if edge gt riseworst
        let riseworst = edge
      end
    else
      if edge gt fallworst
        let fallworst = edge
      end
    end
    let n = k - best
    if n - 2 * floor(n / 2) eq 0
      let evensum = evensum + offset
      let evencount = evencount + 1
    else
      let oddsum = oddsum + offset
      let oddcount = oddcount + 1
    end
  end
  let k = k + 1
end
if evencount eq 0 or oddcount eq 0
  let broken = 1
end
if broken eq 0
  let latency = (best * ui + phase + (evensum + oddsum) / (evencount + oddcount)) * 1e12
  let dutyerror = 2 * (oddsum / oddcount - evensum / evencount) * 1e12
  let riseps = riseworst * 1e12
  let fallps = fallworst * 1e12
end

* supply power over whole bytes of PRBS
meas tran current avg i(vsupply) from=20n to=80n
let power = -current * vsupply * 1e3

* clock-lane pattern: duty, dp and dn crossings, power and load charge
let tstart = 88n + phase + ui / 2
let clockbroken = 0
let highsum = 0
let risesum = 0
let fallsum = 0
let cycles = 10
let c = 1
while c le cycles
  let prise = -1
  let pfall = -1
  let nfall = -1
  let nrise = -1
  meas tran prise when v(dp)=$&vmid rise=$&c td=$&tstart
  meas tran pfall when v(dp)=$&vmid fall=$&c td=$&tstart
  meas tran nfall when v(dn)=$&vmid fall=$&c td=$&tstart
  meas tran nrise when v(dn)=$&vmid rise=$&c td=$&tstart
  if prise lt 0 or pfall lt 0 or nfall lt 0 or nrise lt 0
    let clockbroken = 1
  end
  if c eq 1
    let prisefirst = prise
  end
  let high = pfall - prise
  if high lt 0
    let high = high + 2 * ui
  end
  let highsum = highsum + high
  let risesum = risesum + nfall - prise
  let fallsum = fallsum + nrise - pfall
  let c = c + 1
end
if clockbroken eq 0
  let period = (prise - prisefirst) / (cycles - 1)
  let duty = highsum / cycles / period * 100
  let skew = abs(risesum) / cycles * 1e12
  if abs(fallsum) / cycles * 1e12 gt skew
    let skew = abs(fallsum) / cycles * 1e12
  end
end
meas tran clockcurrent avg i(vsupply) from=88n to=104n
let clockpower = -clockcurrent * vsupply * 1e3
if clockbroken eq 0
  let qa = prise - ui / 2
  let qb = prise + ui / 2
  meas tran charge integ i(vprobedp) from=$&qa to=$&qb
  let loadff = charge / vsupply * 1e15
end

echo "bits = $&bits"
echo "bit_errors = $&besterrors"
echo "power_mw = $&power"
if broken eq 0
  echo "latency_ps = $&latency"
  echo "rise_ps = $&riseps"
  echo "fall_ps = $&fallps"
  echo "duty_error_ps = $&dutyerror"
end
if clockbroken eq 0
  echo "clock_duty_pct = $&duty"
  echo "crossing_skew_ps = $&skew"
  echo "clock_power_mw = $&clockpower"
  echo "load_ff = $&loadff"
end
.endc
.end

