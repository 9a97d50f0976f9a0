rx receiver, PRBS7 at 80 mVppd and 2 Gb/s from rxterm to rxdemux, clocked through dly and rxdiv
.param vcm = 0.9
.param target = 79.5m
.param dedge = 100p
* far-tap edges of the spine (48, 58 and 40 ps from 20 to 80% at tt, ss and ff)
.param ckedge = {vdd < 1.75 ? 97p : vdd > 1.85 ? 67p : 80p}
.include $ROOT/circuits/lane_rx.sp

* supplies and bias
vrx vdd_rx 0 {vdd}
vbench vdd_bench 0 {vdd}
vref vdd_ref 0 {vdd}
iib vdd_ref ibias dc 50u

* dly's duty loops start at their levels for code 16
* tune and tuneb are held until the clock has run at clk for a few periods, the sense filters
* at vdd/2 until it reaches them. Let go from their diode clamps instead, the loops still held
* the clk edge 8 ps from its settled place at 29 ns at ss, -40 C. The levels are from runs
* that held code 16 for 60 ns; temper is unknown to .param, so the B sources take the level
* between those at -40 and 125 C.
.param tune_cold = {vdd < 1.75 ? 0.45 : vdd > 1.85 ? 0.71 : 0.60}
.param tune_hot = {vdd < 1.75 ? 0.49 : vdd > 1.85 ? 0.60 : 0.58}
.param tuneb_cold = {vdd < 1.75 ? 0.13 : vdd > 1.85 ? 0.50 : 0.27}
.param tuneb_hot = {vdd < 1.75 ? 0.76 : vdd > 1.85 ? 0.91 : 0.84}
vhold hold 0 pwl(0 1 7n 1 7.1n 0)
vsense sense 0 pwl(0 1 4.5n 1 4.6n 0)
bhold_tune 0 xrx.xdly.tune i = v(hold) * 10m * ({tune_cold} + ({tune_hot} - {tune_cold}) * (temper + 40) / 165 - v(xrx.xdly.tune))
bhold_tuneb 0 xrx.xdly.tuneb i = v(hold) * 10m * ({tuneb_cold} + ({tuneb_hot} - {tuneb_cold}) * (temper + 40) / 165 - v(xrx.xdly.tuneb))
bhold_sclk 0 xrx.xdly.sclk i = v(sense) * 10m * ({vdd} / 2 - v(xrx.xdly.sclk))
bhold_sclkb 0 xrx.xdly.sclkb i = v(sense) * 10m * ({vdd} / 2 - v(xrx.xdly.sclkb))

* spine clock at the far tap, 1 GHz, ckin rising on every whole nanosecond
vck ck_src 0 pulse(0 {vdd} {1n - ckedge / 2} {ckedge} {ckedge} {500p - ckedge} 1n)
rck ck_src ckin 50
cckin ckin 0 20f

* DIV_SYNC flop on the spine clock, clock to q about 300 ps; the release time is set below
vrstn rstn_src 0 pwl(0 0 1n 0)
rrstn rstn_src rstn 50

* deskew code, set below
vcode4 code4_src 0 dc {vdd}
vcode3 code3_src 0 dc 0
vcode2 code2_src 0 dc 0
vcode1 code1_src 0 dc 0
vcode0 code0_src 0 dc 0
rcode4 code4_src code4 50
rcode3 code3_src code3 50
rcode2 code2_src code2 50
rcode1 code1_src code1 50
rcode0 code0_src code0 50

* data through 50 ohm a side and the pads' 200 fF; the PRBS7 waveform is set below
vdp padp_src 0 pwl(0 {vcm + 10m} 1n {vcm + 10m})
vdn padn_src 0 pwl(0 {vcm - 10m} 1n {vcm - 10m})
rdp padp_src padp 50
rdn padn_src padn 50
cpadp padp 0 200f
cpadn padn 0 200f

xrx padp padn ckin code4 code3 code2 code1 code0 rstn ibias qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 ck4e ck4o
+ vdd_rx vdd_rx vdd_rx vdd_rx vdd_rx 0 lane_rx

* lane logic: every q into a flop pin (a 0.84/1.68 um inverter and 7 fF), ck4e into the
* clock pin at the end of 200 um
xlogp logic_ck ck4e vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xlogn logic_ck ck4e 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
cwck4e ck4e 0 40f
xqe0p qe0_flop qe0 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqe0n qe0_flop qe0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqe0 qe0 0 7f
xqe1p qe1_flop qe1 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqe1n qe1_flop qe1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqe1 qe1 0 7f
xqe2p qe2_flop qe2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqe2n qe2_flop qe2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqe2 qe2 0 7f
xqe3p qe3_flop qe3 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqe3n qe3_flop qe3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqe3 qe3 0 7f
xqo0p qo0_flop qo0 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqo0n qo0_flop qo0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqo0 qo0 0 7f
xqo1p qo1_flop qo1 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqo1n qo1_flop qo1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqo1 qo1 0 7f
xqo2p qo2_flop qo2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqo2n qo2_flop qo2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqo2 qo2 0 7f
xqo3p qo3_flop qo3 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqo3n qo3_flop qo3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqo3 qo3 0 7f
cwck4o ck4o 0 4f

* KLU cut factor and solve from 63 to 18 s at ss, 125 C, with the same 7,376 time points and figures
.options klu

.csparam vdd = {vdd}
.csparam target = {target}
.csparam dedge = {dedge}
.csparam mismatch = {MC_MM_SWITCH}

.control
set filetype=binary
let ui = 500p
let start = 1n
let mid = vdd / 2
let broken = 0

* timeline: phase at code 16, phase at code 24, final code, reset release, 16 words
* The first look comes 3 ns after the duty loops are let go. A mismatch sample's loops settle
* up to 0.5 V away from the nominal levels, so a sample looks 10 ns later: at 20 ns its clk
* edge was 6 and 13 ps from where it stood at 60 ns, against 13 and 14 ps at 29 ns when the
* loops started at their clamps (seeds 3 and 6, tt).
let later = mismatch * 10n
let first_look = 10n + later
let first_stop = 12.2n + later
let second_look = 16n + later
let second_stop = 18.1n + later
let release = 22.3n + later
let stop = 95n + later

* pad amplitude: the termination's division from the operating point sets the source
op
setplot const
let ratio = (op1.v(padp) - op1.v(padn)) / (op1.v(padp_src) - op1.v(padn_src))
if (ratio lt 0.3) | (ratio gt 0.7)
  let broken = 1
end
let half = target / (4 * ratio)
let vcm = (op1.v(padp_src) + op1.v(padn_src)) / 2
let source_mvppd = 4000 * half

* bits sent, s[n] = s[n-7] xor s[n-6] from seven ones
let count = 240
let bits = vector(count + 7) * 0 + 1
let n = 7
while n lt count + 7
  let a = bits[n - 7]
  let b = bits[n - 6]
  let bits[n] = a + b - 2 * a * b
  let n = n + 1
end

* source waveforms, bit n from start + n ui, linear edges centred on the boundaries
let wave_p = vector(4 * count + 2)
let wave_n = vector(4 * count + 2)
let level = 2 * bits[7] - 1
let wave_p[1] = vcm + level * half
let wave_n[1] = vcm - level * half
let points = 1
let n = 1
while n lt count
  let new = 2 * bits[n + 7] - 1
  if new ne level
    let wave_p[2 * points] = start + n * ui - dedge / 2
    let wave_p[2 * points + 1] = vcm + level * half
    let wave_n[2 * points] = start + n * ui - dedge / 2
    let wave_n[2 * points + 1] = vcm - level * half
    let points = points + 1
    let wave_p[2 * points] = start + n * ui + dedge / 2
    let wave_p[2 * points + 1] = vcm + new * half
    let wave_n[2 * points] = start + n * ui + dedge / 2
    let wave_n[2 * points + 1] = vcm - new * half
    let points = points + 1
    let level = new
  end
  let n = n + 1
end
let last = 2 * points - 1
let wave_p = wave_p[0, last]
let wave_n = wave_n[0, last]
alter @vdp[pwl] = [ $&wave_p ]
alter @vdn[pwl] = [ $&wave_n ]
let release_start = release - 50p
let release_end = release + 50p
alter @vrstn[pwl] = [ 0 0 $&release_start 0 $&release_end $&vdd ]

* phase of clk after the data crossing at the slicer input, at codes 16 and 24
stop when time > $&first_stop
tran 20p $&stop 0 20p
let clock_edge = vector(2)
let look = first_look
let step = 0
while step lt 2
  if step eq 1
    alter vcode3 dc=$&vdd
    delete all
    stop when time > $&second_stop
    resume
    let look = second_look
  end
  let edge_a = -1
  let edge_b = -1
  meas tran edge_a when v(xrx.clk)=$&mid rise=1 td=$&look
  meas tran edge_b when v(xrx.clk)=$&mid rise=2 td=$&look
  if (edge_a lt 0) | (edge_b lt 0)
    let broken = 1
  end
  let clock_edge[step] = (edge_a + edge_b) / 2
  let step = step + 1
end

* data crossings at the slicer input against the source's, eight transitions from 3.5 ns
let source_diff = v(padp_src) - v(padn_src)
let input_diff = v(xrx.outp) - v(xrx.outn)
let delay_sum = 0
let crossing = 3.5n
let k = 0
while k lt 8
  let source_cross = -1
  let input_cross = -1
  meas tran source_cross when source_diff=0 cross=1 td=$&crossing
  meas tran input_cross when input_diff=0 cross=1 td=$&source_cross
  if (source_cross lt 0) | (input_cross lt 0) | (input_cross - source_cross gt ui)
    let broken = 1
  end
  let delay_sum = delay_sum + input_cross - source_cross
  let crossing = source_cross + 10p
  let k = k + 1
end
let input_delay = delay_sum / 8

* phases of clk modulo one UI
* clkb is left out because dly's duty loop moves it for about 40 ns after a code step,
* while clk settles within a few edges; once settled clkb is half a period after clk.
let phase = vector(2)
let step = 0
while step lt 2
  let x = clock_edge[step] - start - input_delay
  let phase[step] = x - ui * floor(x / ui)
  let step = step + 1
end

* eight codes move the phase by under one UI at every corner
let x = phase[1] - phase[0]
let lsb = (x - ui * floor(x / ui)) / 8
if (lsb lt 10p) | (lsb gt 50p)
  let broken = 1
end
let x = ui / 2 - phase[0] + ui / 2
let shift = x - ui * floor(x / ui) - ui / 2
let code = 16 + floor(shift / lsb + 0.5)
if code lt 0
  let code = 0
end
if code gt 31
  let code = 31
end

* final code, then the reset release and the compared words
foreach bit 4 3 2 1 0
  let weight = 2 ^ $bit
  let value = floor(code / weight) - 2 * floor(code / (2 * weight))
  let level = value * vdd
  alter vcode$bit dc=$&level
end
delete all
resume

if broken eq 0
  echo "deskew_code = $&code"
  let value = lsb * 1e12
  echo "code_step_ps = $&value"
  echo "source_mvppd = $&source_mvppd"
  write rx.raw v(padp) v(padn) v(padp_src) v(padn_src) v(ckin) v(rstn) v(xrx.outp) v(xrx.outn) v(xrx.clk) v(xrx.clkb) v(xrx.se) v(xrx.so) v(xrx.ck2e) v(xrx.ck2o) v(ck4e) v(ck4o) v(qe0) v(qe1) v(qe2) v(qe3) v(qo0) v(qo1) v(qo2) v(qo3)
else
  echo "rx: the code search or the source calibration failed"
end
.endc
.end
