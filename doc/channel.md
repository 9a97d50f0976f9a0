# Channel models

Each package route is a coupled differential microstrip with its own cross-section. The long route is a 30 mm package trace and the short route a 4 mm redistribution line. They are described per metre by a resistance R(f) = Rdc + Rs sqrt(f), self and mutual inductance, ground and coupling capacitance, and a dielectric loss from a loss tangent. Both have 200 fF of pad and ESD capacitance to ground at each end of each wire. `channel/route.py` computes the S-parameters of each route and writes an ngspice ladder of it, `channel/long.sp` (`route_long`) and `channel/short.sp` (`route_short`).

The per-metre matrices are made causal in two places. The skin term carries its internal reactance, so the series impedance is Rdc + Rs (1 + j) sqrt(f) + j omega L. The permittivity follows a wideband Debye model (1 kHz to 1 THz) whose loss tangent and capacitance are exact at 1 GHz, so the capacitance falls by 1 to 2% a decade. Without these the S-parameters would not be causal, while the ladder's R-L and R-C branches are, so the ladder could not follow their phase.

## Cross-sections

Inductance and capacitance follow from an odd-mode impedance of 50 ohm (100 ohm differential), the effective permittivity and the coupling factors kL = Lm/Ls and kC = Cm/(Cg + Cm). Rdc is that of a copper strip of the stated width and thickness. Rs is not derived from the geometry. It is the one parameter fitted so that the SDD21 of the line alone at 1 GHz meets its target, and it is kept to four digits.

| Parameter | Long route | Short route |
|---|---|---|
| length | 30 mm | 4 mm |
| SDD21 target of the line at 1 GHz | -7.0 dB | -2.0 dB |
| copper strip (width x thickness) | 8 x 5 um | 3 x 2 um |
| Rdc | 0.430 ohm/mm | 2.867 ohm/mm |
| Rs (fitted) | 0.1278 ohm/(m sqrt(Hz)), 4.04 ohm/mm at 1 GHz | 0.1097 ohm/(m sqrt(Hz)), 3.47 ohm/mm at 1 GHz |
| smooth copper, surface resistance over the width at 1 GHz, for comparison | 1.03 ohm/mm | 2.75 ohm/mm |
| effective permittivity | 3.0 | 3.2 |
| loss tangent at 1 GHz | 0.012 | 0.008 |
| kL, kC | 0.10, 0.07 | 0.10, 0.08 |
| Ls, Lm | 0.321, 0.032 nH/mm | 0.331, 0.033 nH/mm |
| Cg, Cm | 100.4, 7.56 fF/mm | 101.7, 8.84 fF/mm |
| lossless Zdiff, Zeven | 100, 59.3 ohm | 100, 59.9 ohm |
| odd-mode flight time (lossless) | 5.78 ps/mm | 5.97 ps/mm |
| capacitance to ground, both wires and pads | 6.8 pF | 1.6 pF |

kC is set below kL, as on a microstrip where the odd mode runs partly in air, so the even mode is 2 to 3% slower than the odd mode.

Note that both lines are resistive in the band. At 1 GHz the differential impedance is 202 ohm on the long route and 210 ohm on the short route, and it falls to about 150 ohm at 5 GHz. The 100 ohm is the lossless value sqrt(L/C), which edges far above 5 GHz see.

## Fit

The S-parameters are computed by modal decomposition of the coupled line into a 4-port admittance matrix, with coth and csch formed from exp(-gamma l) so a long lossy line stays finite. The pad capacitors are added to the diagonal. scikit-rf converts the result to S-parameters with 50 ohm single-ended ports (inp, inn, outp, outn) and to mixed mode, from which SDD21 is taken.

| SDD21 | Long route | Short route |
|---|---|---|
| line alone, DC | -1.06 dB | -0.94 dB |
| line alone, 1 GHz | -7.000 dB | -2.000 dB |
| line alone, 5 GHz | -17.49 dB | -3.06 dB |
| with pads, 1 GHz | -7.13 dB | -1.99 dB |
| with pads, 5 GHz | -18.10 dB | -3.54 dB |

The long cross-section over 4 mm gives -1.50 dB at 1 GHz, 0.5 dB less loss than the short route needs, so the two routes have their own cross-sections.

![SDD21 of both routes with pads, S-parameters as lines and ladder .ac as points](channel_loss.png)

## Ladder

The ladder has one pi section a millimetre, with half the shunt elements at each end node. Every section contains, for each wire:

- Rdc in series with the main inductance L0, which is coupled to the other wire by a K element with K = Lm/L0.
- Two parallel R-L branches in series for the skin effect.

Every node contains, for each wire, a capacitor to ground, and between the wires a coupling capacitor. Each of these three capacitors has one series R-C branch in parallel for the dielectric loss. The four pad capacitors are part of the subcircuit.

Two skin branches cannot follow sqrt(f) from DC to 5 GHz within the 0.3 dB limit, and neither can two Debye branches follow a flat loss tangent. Each fit therefore has four corners. The skin fit is split into two pairs, and odd and even sections carry alternate pairs at twice the value. The four dielectric corners rotate over consecutive nodes, scaled so that the whole line holds each corner once. The rotation repeats within 4 mm, well below a wavelength at 5 GHz, so the line behaves as the full fit.

The skin corners are found by least squares and rounded to two digits, and the branch values are then a linear least-squares fit with R0 = Rdc. The Debye corners are spread evenly on a log scale from 10 MHz to 5 GHz. Rounding the corners makes the generated values repeat exactly from run to run.

| Ladder fit | Long route | Short route |
|---|---|---|
| L0 (main inductance) | 0.450 nH/mm | 0.442 nH/mm |
| K | 0.0713 | 0.0750 |
| skin corners | 8.7 MHz, 130 MHz, 910 MHz, 5.6 GHz | same |
| skin branch R, in corner order | 0.69, 1.43, 3.12, 8.83 ohm/mm | 0.59, 1.23, 2.68, 7.58 ohm/mm |
| largest error of Rs (1 + j) sqrt(f), 10 MHz to 6 GHz | 0.06 ohm/mm real, 0.14 ohm/mm imaginary | 0.05, 0.12 ohm/mm |
| Debye corners | 10 MHz, 79 MHz, 630 MHz, 5.0 GHz | same |
| largest error of the loss tangent, of the capacitance | 4.7%, 0.16% | 4.7%, 0.11% |
| elements (R, L, C, K) | 673 (273, 180, 190, 30) | 101 (39, 24, 34, 4) |

Ground is node 0, and no LTRA, TXL or CPL element is used. A transient of the long ladder alone for 100 ns at a 1 ps maximum step, with only the outputs saved, costs 19 to 20 CPU seconds on this machine.

A deck includes the ladder file and places the route between the driver and receiver pads:

```
.include channel/long.sp
xroute padp padn rxp rxn route_long
```

The ladders are generated files. After a change to `route.py` they are written again, and the figure drawn, from the project root with:

```
python3 -m channel.route --plot doc/channel_loss.png
```

## Verification

`tests/test_channel.py` (pytest) runs ngspice in batch mode in a temporary folder on a small testbench that includes the committed ladder. The sources drive inp and inn through 50 ohm each and outp and outn are loaded with 50 ohm each. With +1 V and -1 V ac sources, v(outp) - v(outn) equals SDD21 directly. The pulse is +/-0.5 V for 500 ps at its half-height points with 20 ps edges, that is a 1 V open-circuit differential pulse, and the transient runs to 4 ns with a 1 ps maximum step. The reference pulse is the same source waveform multiplied by the S-parameter SDD21 with pads in the frequency domain, over a 32 ns FFT window at 1 ps, and halved by the matched source divider.

The pulse tolerances are set as follows. A 500 ps pulse puts most of its energy below 2 GHz, where the ladder's .ac error is under 0.1 dB, so the peak may differ by 3% (0.26 dB), no looser than the .ac limit. The delay (the rising crossing of half the peak, after the source's own half-height point) may differ by 3 ps, half the flight time of one section, so a section lost or doubled fails. The 20 ps edges reach above the 5 GHz to which the branches are fitted, so a single point may differ by 3.5% of the peak (0.3 dB) and the whole 4 ns waveform by 1% of the peak rms. Edited copies of the ladder confirm that each of these faults fails at least one of the checks: one section removed, the pad capacitors doubled, and the inductive coupling reversed.

The tests also check the 4-port and mixed-mode conversion against the odd-mode half circuit computed from its chain matrix, the known answers of the FFT pulse (a matched thru gives the source halved, and a delay with a gain of 0.25 gives that delay and gain), the pulse figures of a triangle, and that a missing ladder or a missing, garbled or wrongly headed ngspice output raises an error rather than passing.

| Figure | Long route | Short route | Limit | Source |
|---|---|---|---|---|
| line SDD21 at 1 GHz, error from target | 0.0003 dB | 0.0004 dB | 0.1 dB | S-parameters |
| ladder .ac against SDD21 with pads, 10 MHz to 5 GHz, largest error | 0.213 dB (at 5 GHz) | 0.054 dB (at 5 GHz) | 0.3 dB | ngspice .ac |
| same, below 2 GHz | 0.094 dB | 0.013 dB | | ngspice .ac |
| pulse peak, ladder (FFT) | 0.2838 V (0.2844 V) | 0.4232 V (0.4233 V) | 3% | ngspice tran, FFT |
| time of the peak, ladder (FFT) | 799 ps (801 ps) | 616 ps (625 ps) | | ngspice tran, FFT |
| pulse delay, ladder (FFT) | 305.1 ps (304.0 ps) | 43.2 ps (42.7 ps) | 3 ps | ngspice tran, FFT |
| largest pulse difference, of the peak | 0.57% | 2.0% | 3.5% | ngspice tran, FFT |
| rms pulse difference, of the peak | 0.21% | 0.21% | 1% | ngspice tran, FFT |

The pulse starts at 100 ps, so its half-height point is at 110 ps. All 30 tests pass with ngspice 45, numpy 2.4, scipy 1.17 and scikit-rf 2.3 in about 6 s.

The routes have no process or temperature corners. The same ladder serves every corner, which assumes that the package and its copper do not track the die's corners. The ladders have not yet been run inside the transistor lane.

## Design failures

Two skin branches on every section could not follow sqrt(f). A single pair of R-L corners left an error of up to 0.93 ohm/mm in the resistance of the long route, which moves its SDD21 by 0.95 dB at 19 MHz. The skin fit was given four corners and the sections take alternate pairs, which brings the error to 0.06 ohm/mm with two branches a section.

The first FFT pulse of the long route came out 380 ps late with a 19% lower peak than the ladder's. csch was formed from the square root of exp(-2 gamma l), and the principal square root flips the sign of the transfer wherever the phase wraps. csch is now formed from exp(-gamma l) itself, and the FFT and ladder pulses agree within 1 ps.
