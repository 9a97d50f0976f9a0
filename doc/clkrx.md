# clkrx

clkrx turns the preamp's differential 1 GHz clock into a CMOS clock and drives the clock spine. The input is taken by two NMOS comparators with PMOS mirror loads. Their inputs are swapped, so the two single-ended outputs are copies of the same waveform half a period apart, each with the slow mirror-side rise and the fast pull-down fall of a mirror-loaded pair. Each comparator has a 200 uA tail mirrored from the 50 uA reference, and its 6 um input pair keeps the tail out of deep triode at 1.0 V common mode at the slow corner.

Two inverter stages follow on each side, and each stage has a cross-coupled inverter pair between the two sides. The pair forces the rising edge on one side to coincide with the falling edge on the other. Because the two sides are identical and half a period apart, this makes the high time equal to the low time whatever the comparators' rise and fall mismatch. The first pair is as strong as the first inverters (2.5/6.6 um). With a pair a third of that size the duty cycle at the slow corner was 51.3%. The pre-drivers are 9/24 um with a 5/13 um pair. The spine driver (36/88 um) hangs on one side and an identical dummy on the other, so both pre-drivers carry the same load.

The spine is 0.9 mm of met4 each way from the clock lane (0.2 fF/um, 0.05 ohm/um) with a dly input at each 100 um tap, about 0.4 pF in all. Its resistance adds only a few picoseconds, so the far-end edge is set by the driver. The P/N ratio of the driver and the pair sizes were set for a 50% duty cycle at the far end across the three corners.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | preamp outputs, common mode 1.0 to 1.2 V, about 19 fF each (tt, 1 GHz, 1.1 V common mode) |
| ibias | in | 50 uA reference, sunk by a 12/1 um diode-connected NMOS |
| ckout | out | spine clock in phase with inp - inn, designed for the 0.4 pF spine with 18 dly inputs |
| vdd, vss | supply | 1.8 V |

## Results

The testbench drives clkrx from a 1 GHz sine through resistors like the preamp's output resistance and loads it with the spine model (9 RC segments each way, a replica of dly's input stage at each tap). It runs four input cases at each corner: the long route at 1.1, 1.0 and 1.2 V common mode (+/-0.4 V differential through 1.5, 2 and 1 kohm), and the short route at +/-0.8 V through 1 kohm. Duty cycle is taken at vdd/2 at both spine ends. Edge, delay and power are for the first case. Every figure below comes from the schematic, with junction areas and 2 fF on every internal net.

| Figure | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|
| duty_end_pct, east and west ends (%) | 49.91 | 50.19 | 49.92 | clkrx | schematic |
| duty_error_pct, worst over ends and cases (%) | 0.14 | 0.21 | 0.14 | clkrx | schematic |
| edge_ps, far end 20-80%, slower edge | 48 | 58 | 40 | clkrx | schematic |
| delay_ps, input crossing to far end | 402 | 477 | 338 | clkrx | schematic |
| power_mw | 5.2 | 4.8 | 5.8 | clkrx | schematic |

The budget is 50 +/- 1% at the spine ends and an edge under 80 ps at ss.

The bench was run at tt, ss and ff with signoff sim, and at the points below. Not run: mismatch. Mismatch between the two sides will move the duty cycle. An input offset of 5 mV shifts each crossing by about 2 ps on the long route's 2.5 V/ns slope, about 0.2%.

## Crossed corners and supply points

The same testbench was run once, outside CI, at the crossed corners of `benches/crossed.toml` (`signoff sim benches/crossed.toml clkrx --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high`), at tt with 1.89 V and -40 C and with 1.71 V and 125 C (`signoff sim signoff/alavek.toml clkrx --corner tt --at vdd=1.89 --at temp=-40`, and the same with 1.71 and 125), and at ff with 1.89 V at 27 and 125 C (`signoff sim signoff/alavek.toml clkrx --corner ff --at temp=27`, and the same with 125). Every figure comes from the schematic. The block held its budget at every point.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high | tt, 1.89 V, -40 C | tt, 1.71 V, 125 C | ff, 1.89 V, 27 C | ff, 1.89 V, 125 C |
|---|---|---|---|---|---|---|---|---|
| duty_error_pct | 0.10 | 0.17 | 0.21 | 0.14 | 0.18 | 0.14 | 0.22 | 0.26 |
| edge_ps | 59.0 | 51.4 | 57.7 | 39.9 | 44.3 | 53.1 | 42.3 | 46.9 |
| delay_ps | 473 | 415 | 477 | 338 | 369 | 438 | 359 | 388 |
| power_mw | 4.47 | 5.25 | 4.83 | 5.75 | 5.58 | 5.00 | 6.07 | 6.61 |

The delay from the input crossing to the far spine end moves by 69 ps between the two supply and temperature points at tt, and by 50 ps from -40 C (the ff corner, 338 ps) to 125 C at ff and 1.89 V. dlyring carries a quarter-scale copy of the buffer chain, so the logic tracks this part of the drift; the comparators' share is carried in the sampling budget.

## Design failures

- The duty cycle was 51.3% at ss (ends at 50.1% at tt). The first cross-coupled pair was a third of the first inverters, too weak to pull the two sides' crossings together, so the comparators' uneven rise and fall reached the output (52.7% after the first inverters). The first pair was made as strong as the first inverters and the second pair about half the pre-drivers. The worst duty error is now 0.21%.
- A 24/64 um spine driver gave a 94 ps far-end edge at ss. It was enlarged to 36/88 um and the pre-drivers to match (58 ps).
