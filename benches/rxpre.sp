rxpre gain, bandwidth, noise and output common mode over the input common mode
vsup vdd 0 {vdd}
ib vdd ibias dc 50u

* pads driven through 50 ohm a side
* einn mirrors vinp, so one source drives both pads and serves as the noise input
vcm cm 0 dc 0.9
vinp srcp cm dc 0 ac 0.5
einn srcn cm srcp cm -1
rsrcp srcp padp 50
rsrcn srcn padn 50
xterm padp padn ct 0 rxterm

xdut padp padn outp outn ibias vdd 0 rxpre

* two slicer input devices and 100 um of wire on each output
xslicep1 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xslicep2 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xslicen1 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xslicen2 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwirep outp 0 20f
cwiren outn 0 20f

.control
let points = 13
let gains = vector(points) * 0 - 1
let bandwidths = vector(points) * 0 - 1
let noises = vector(points) * 0 - 1
let powers = vector(points) * 0 - 1
let capacitances = vector(points) * 0 - 1
let fine_gains = vector(61) * 0 - 1
let m = 0
let valid = 1

* sweep of the input common mode
let k = 0
while k < points
  destroy all
  let vcm_now = 0.3 + 0.1 * k
  alter vcm dc = vcm_now

  op
  let vocm = (v(outp) + v(outn)) / 2
  let powers[k] = -i(vsup) * v(vdd) * 1000
  echo "vocm_v = $&vocm"

  ac dec 40 1meg 20g
  let gain = abs((v(outp) - v(outn)) / (v(padp) - v(padn)))
  let gain_lf = gain[0]
  let gains[k] = gain_lf
  let corner = gain_lf / sqrt(2)
  let freq = real(frequency)
  let bw = -1
  let j = 1
  while j < length(gain)
    if gain[j] < corner
      let step = (gain[j - 1] - corner) / (gain[j - 1] - gain[j])
      let bw = freq[j - 1] * (freq[j] / freq[j - 1]) ^ step
      break
    end
    let j = j + 1
  end
  let bw_ghz = bw / 1e9
  let bandwidths[k] = bw_ghz
  echo "gain_vv = $&gain_lf"
  if bw > 0
    echo "bw_ghz = $&bw_ghz"
  else
    echo "no -3 dB point at $&vcm_now V"
    let valid = 0
  end

  * pad capacitance at 1 GHz, less the termination's conductance
  let admittance = (v(srcp) - v(padp)) / 50 / v(padp)
  let capacitances[k] = imag(admittance[120]) / (2 * pi * freq[120]) * 1e15

  let inoise_total = -1
  noise v(outp,outn) vinp dec 20 1meg 5g
  let noises[k] = inoise_total * 1e6
  if inoise_total < 0
    echo "no noise result at $&vcm_now V"
    let valid = 0
  end
  let k = k + 1
end

* worst of the sweep
let gain_min = vecmin(gains)
let bw_min = vecmin(bandwidths)
let noise_max = vecmax(noises)
let power_max = vecmax(powers)
let cin_max = vecmax(capacitances)
echo "gain_min_vv = $&gain_min"
if valid > 0
  echo "bw_min_ghz = $&bw_min"
  echo "noise_uv = $&noise_max"
end
echo "power_mw = $&power_max"
echo "cin_ff = $&cin_max"

* gain on a 20 mV grid, so no dip hides between the points above
while m < 61
  destroy all
  let vcm_now = 0.3 + 0.02 * m
  alter vcm dc = vcm_now
  ac lin 1 1meg 1meg
  let fine_gains[m] = abs((v(outp) - v(outn)) / (v(padp) - v(padn)))
  let m = m + 1
end
let fine_min = vecmin(fine_gains)
echo "gain_fine_min_vv = $&fine_min"

* each pair works where its tail keeps half of its full current, found on a 10 mV sweep
destroy all
save all @m.xdut.xmtailp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmtailn.msky130_fd_pr__nfet_01v8[id]
dc vcm 0.3 1.5 0.01
let share_p = abs(@m.xdut.xmtailp.msky130_fd_pr__pfet_01v8[id])
let share_n = abs(@m.xdut.xmtailn.msky130_fd_pr__nfet_01v8[id])
let share_p = share_p / vecmax(share_p)
let share_n = share_n / vecmax(share_n)
let share_sum = share_p + share_n
let volts = v(cm)
let p_top = volts[length(volts) - 1]
let j = 1
while j < length(volts)
  if share_p[j] < 0.5
    let step = (share_p[j - 1] - 0.5) / (share_p[j - 1] - share_p[j])
    let p_top = volts[j - 1] + step * (volts[j] - volts[j - 1])
    break
  end
  let j = j + 1
end
let n_bottom = volts[0]
let j = 1
while j < length(volts)
  if share_n[j] > 0.5
    if share_n[j - 1] < 0.5
      let step = (0.5 - share_n[j - 1]) / (share_n[j] - share_n[j - 1])
      let n_bottom = volts[j - 1] + step * (volts[j] - volts[j - 1])
    end
    break
  end
  let j = j + 1
end
let share_min = vecmin(share_sum)
echo "tail_share_min = $&share_min"
let overlap = p_top - n_bottom
echo "pmos_pair_top_v = $&p_top"
echo "nmos_pair_bottom_v = $&n_bottom"
echo "pair_overlap_v = $&overlap"
.endc
.end
