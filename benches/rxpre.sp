rxpre gain, bandwidth, noise and output common mode over the input common mode, loaded by two clocked slicers
.param amp=5m
vsup vdd 0 {vdd}
vslc vddslc 0 {vdd}
ib vdd ibias dc 50u

* pads driven through 50 ohm a side
* einn mirrors vinp, so one source drives both pads and serves as the noise input
vcm cm 0 dc 0.9
vinp srcp cm dc 0 ac 0.5 sin(0 {amp} 1.4g)
einn srcn cm srcp cm -1
rsrcp srcp padp 50
rsrcn srcn padn 50
xterm padp padn ct 0 rxterm

xdut padp padn outp outn ibias vdd 0 rxpre

* 1 GHz clocks from 50 ohm through the local buffer estimate
* the dc values hold one slicer evaluating and the other precharging for .op, .ac and .noise
vclk clksrc 0 dc 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
vclkb clkbsrc 0 dc {vdd} pulse({vdd} 0 0.475n 50p 50p 450p 1n)
rclk clksrc clkin 50
rclkb clkbsrc clkbin 50
xclk1n clkmid clkin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1p clkmid clkin vddslc vddslc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2n clk clkmid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk2p clk clkmid vddslc vddslc sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclkb1n clkbmid clkbin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkb1p clkbmid clkbin vddslc vddslc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkb2n clkb clkbmid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclkb2p clkb clkbmid vddslc vddslc sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cclkmid clkmid 0 2f
cclkbmid clkbmid 0 2f

* both slicers, with the demux input estimate on q
xslce outp outn clk se seb vddslc 0 slicer
xslco outp outn clkb so sob vddslc 0 slicer
xdmxen dmxe se 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmxep dmxe se vddslc vddslc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmxon dmxo so 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmxop dmxo so vddslc vddslc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdmxe dmxe 0 2f
cdmxo dmxo 0 2f

* routed nets of the lane at 0.2 fF/um
coutp outp 0 20f
coutn outn 0 20f
cclk clk 0 20f
cclkb clkb 0 20f
cse se 0 10f
cso so 0 10f
cseb seb 0 4f
csob sob 0 4f

.control
let points = 13
let gains = vector(points) * 0 - 1
let bandwidths = vector(points) * 0 - 1
let noises = vector(points) * 0 - 1
let powers = vector(points) * 0 - 1
let capacitances = vector(points) * 0 - 1
let gains_test = vector(points) * 0 + 1e3
let fine_gains = vector(61) * 0 - 1
let m = 0
let valid = 1
let supply = 0
let state = 0
let worst = 0
let k = 0
op
let supply = v(vdd)

* sweep of the input common mode, each point with the odd slicer evaluating and then the even one
while k < points
  destroy all
  let vcm_now = 0.3 + 0.1 * k
  alter vcm dc = vcm_now
  let state = 0
  while state < 2
    destroy all
    if state = 0
      alter vclk dc = 0
      alter vclkb dc = $&supply
    else
      alter vclk dc = $&supply
      alter vclkb dc = 0
    end

    op
    let vocm = (v(outp) + v(outn)) / 2
    let power = -i(vsup) * v(vdd) * 1000
    if power > powers[k]
      let powers[k] = power
    end
    echo "vocm_v = $&vocm"

    * evaluating slicer's drains near vss, precharging slicer's drains near vdd
    if state = 0
      let drainslow = v(xslco.drainp) + v(xslco.drainn)
      let drainshigh = v(xslce.drainp) + v(xslce.drainn)
    else
      let drainslow = v(xslce.drainp) + v(xslce.drainn)
      let drainshigh = v(xslco.drainp) + v(xslco.drainn)
    end
    if drainslow > 0.2 * supply | drainshigh < 1.8 * supply
      echo "slicers not in their held states at $&vcm_now V"
      let valid = 0
    end

    ac dec 40 1meg 20g
    let gain = abs((v(outp) - v(outn)) / (v(padp) - v(padn)))
    let gain_lf = gain[0]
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
    if bw <= 0
      echo "no -3 dB point at $&vcm_now V"
      let valid = 0
    end
    if state = 0 | gain_lf < gains[k]
      let gains[k] = gain_lf
    end
    if state = 0 | bw_ghz < bandwidths[k]
      let bandwidths[k] = bw_ghz
    end

    * gain at the transient's test frequency
    let j = 1
    while j < length(gain)
      if freq[j] >= 1.4e9
        let step = log(1.4e9 / freq[j - 1]) / log(freq[j] / freq[j - 1])
        let gain_test = gain[j - 1] + step * (gain[j] - gain[j - 1])
        if gain_test < gains_test[k]
          let gains_test[k] = gain_test
        end
        break
      end
      let j = j + 1
    end

    * pad capacitance at 1 GHz, less the termination's conductance
    let admittance = (v(srcp) - v(padp)) / 50 / v(padp)
    let cin = imag(admittance[120]) / (2 * pi * freq[120]) * 1e15
    if cin > capacitances[k]
      let capacitances[k] = cin
    end

    let inoise_total = -1
    noise v(outp,outn) vinp dec 20 1meg 5g
    if inoise_total < 0
      echo "no noise result at $&vcm_now V"
      let valid = 0
    end
    if inoise_total * 1e6 > noises[k]
      let noises[k] = inoise_total * 1e6
    end
    let state = state + 1
  end
  let gain_now = gains[k]
  let bw_now = bandwidths[k]
  echo "gain_vv = $&gain_now"
  if valid > 0
    echo "bw_ghz = $&bw_now"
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

* clocked check at the common mode of least bandwidth
* a 1.4 GHz tone is projected over 5 ns, seven of its periods and five clock periods, so the kickback at the clock's harmonics drops out
let worst = 0
let k = 1
while k < points
  if bandwidths[k] < bandwidths[worst]
    let worst = k
  end
  let k = k + 1
end
destroy all
let vcm_now = 0.3 + 0.1 * worst
alter vcm dc = vcm_now
alter vclk dc = 0
alter vclkb dc = $&supply
tran 2p 9n 4n 2p
linearize v(outp) v(outn) v(padp) v(padn) v(se) v(so)
let tone_sin = sin(2 * pi * 1.4e9 * time)
let tone_cos = cos(2 * pi * 1.4e9 * time)
let out_diff = v(outp) - v(outn)
let pad_diff = v(padp) - v(padn)
let out_amp = 2 * sqrt(mean(out_diff * tone_sin) ^ 2 + mean(out_diff * tone_cos) ^ 2)
let pad_amp = 2 * sqrt(mean(pad_diff * tone_sin) ^ 2 + mean(pad_diff * tone_cos) ^ 2)
let clocked_gain = out_amp / pad_amp
let held_gain = gains_test[worst]
let clocked_ratio = clocked_gain / held_gain
let clocked_rolloff = clocked_gain / gains[worst]
let swing_e = vecmax(v(se)) - vecmin(v(se))
let swing_o = vecmax(v(so)) - vecmin(v(so))
echo "clocked_cm_v = $&vcm_now"
if pad_amp > 1e-3 & swing_e > 0.8 * supply & swing_o > 0.8 * supply
  echo "clocked_gain_1g4_vv = $&clocked_gain"
  echo "held_gain_1g4_vv = $&held_gain"
  echo "clocked_to_held = $&clocked_ratio"
  echo "clocked_rolloff_1g4 = $&clocked_rolloff"
else
  echo "clocked check did not run: pad $&pad_amp V, slicer swings $&swing_e and $&swing_o V"
end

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
