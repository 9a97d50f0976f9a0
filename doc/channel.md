# Channel models

Each package route is a coupled differential microstrip with its own cross-section. The long route is a 30 mm package trace and the short route a 4 mm redistribution line. They are described per metre by a resistance R(f) that stays at Rdc below the skin onset and grows as sqrt(f) above it, self and mutual inductance, ground and coupling capacitance, and a dielectric loss from a loss tangent. Both have 200 fF of pad and ESD capacitance to ground at each end of each wire. `channel/route.py` computes the S-parameters of each route and writes an ngspice ladder of it, `channel/long.sp` (`route_long`) and `channel/short.sp` (`route_short`).

## Resistance

The current fills the strip until the skin depth falls to half the strip's thickness. That frequency is the skin onset, f_onset = rho / (pi mu0 (t/2)^2) for copper (rho = 17.2 nohm m) of thickness t. The strip's internal impedance a metre is taken from a copper slab carrying current on both faces,

    Zi(f) = Rdc + Rs sqrt(f_onset) (x coth(x) - 1),   x = (1 + j) sqrt(f / f_onset),

so R(f) = Re Zi equals Rdc below the onset (within 0.4% of Rdc at a tenth of it) and approaches Rdc + Rs (sqrt(f) - sqrt(f_onset)) above it. With Rs = Rdc / sqrt(f_onset) this is smooth copper, whose resistance tends to Rdc sqrt(f / f_onset). Rs is fitted instead, so it also carries the loss that a smooth slab does not have.

The per-metre matrices are made causal in two places. Zi carries the internal reactance that belongs to its resistance, so the series impedance is Zi(f) + j omega L. The permittivity follows a wideband Debye model (1 kHz to 1 THz) whose loss tangent and capacitance are exact at 1 GHz, so the capacitance falls by 1 to 2% a decade. Without these the S-parameters would not be causal, while the ladder's R-L and R-C branches are, so the ladder could not follow their phase.

## Cross-sections

Inductance and capacitance follow from an odd-mode impedance of 50 ohm (100 ohm differential), the effective permittivity and the coupling factors kL = Lm/Ls and kC = Cm/(Cg + Cm). Rdc is that of a copper strip of the stated width and thickness, and the thickness sets the skin onset. Rs is not derived from the geometry. It is the one parameter fitted so that the SDD21 of the line alone at 1 GHz meets its target, and it is kept to four digits.

The strips are thick and narrow. The thickness puts the onset well below 1 GHz, so a moderate Rs reaches the target, and the width keeps Rdc, and with it the DC loss, where it was with the earlier cross-sections (8 x 5 um and 3 x 2 um).

| Parameter | Long route | Short route |
|---|---|---|
| length | 30 mm | 4 mm |
| SDD21 target of the line at 1 GHz | -7.0 dB | -2.0 dB |
| copper strip (width x thickness) | 2.5 x 16 um | 1 x 6 um |
| Rdc | 0.430 ohm/mm | 2.867 ohm/mm |
| skin onset (skin depth 8 um and 3 um) | 68.1 MHz | 484 MHz |
| Rs (fitted) | 0.1875 ohm/(m sqrt(Hz)) | 0.3368 ohm/(m sqrt(Hz)) |
| Rs of smooth copper, Rdc / sqrt(f_onset), for comparison | 0.0521 ohm/(m sqrt(Hz)) | 0.1303 ohm/(m sqrt(Hz)) |
| R(f) at 10 MHz, 100 MHz, 1 GHz, 5 GHz | 0.433, 0.704, 4.82, 12.1 ohm/mm | 2.867, 2.895, 5.29, 19.4 ohm/mm |
| effective permittivity | 3.0 | 3.2 |
| loss tangent at 1 GHz | 0.012 | 0.008 |
| kL, kC | 0.10, 0.07 | 0.10, 0.08 |
| Ls, Lm | 0.321, 0.032 nH/mm | 0.331, 0.033 nH/mm |
| Cg, Cm | 100.4, 7.56 fF/mm | 101.7, 8.84 fF/mm |
| lossless Zdiff, Zeven | 100, 59.3 ohm | 100, 59.9 ohm |
| odd-mode flight time (lossless) | 5.78 ps/mm | 5.97 ps/mm |
| capacitance to ground, both wires and pads | 6.8 pF | 1.6 pF |

kC is set below kL, as on a microstrip where the odd mode runs partly in air, so the even mode is 2 to 3% slower than the odd mode.

Note that both lines are resistive in the band. The internal reactance that goes with the fitted rise of R adds about 2.4 nH/mm (long) and 1.6 nH/mm (short) below the onset, several times the external inductance. At 1 GHz the differential impedance is 224 ohm on the long route and 256 ohm on the short route, and it falls to 168 and 203 ohm at 5 GHz. The 100 ohm is the lossless value sqrt(L/C), which edges far above 5 GHz see.

## Fit

The S-parameters are computed by modal decomposition of the coupled line into a 4-port admittance matrix, with coth and csch formed from exp(-gamma l) so a long lossy line stays finite. The pad capacitors are added to the diagonal. scikit-rf converts the result to S-parameters with 50 ohm single-ended ports (inp, inn, outp, outn) and to mixed mode, from which SDD21 is taken.

| SDD21 | Long route | Short route |
|---|---|---|
| DC resistance alone, 200 / (200 + 2 Rdc length) | -1.054 dB | -0.943 dB |
| line alone, 10 MHz | -1.068 dB | -0.943 dB |
| line alone, 100 MHz | -2.13 dB | -0.96 dB |
| line alone, 1 GHz | -7.000 dB | -2.000 dB |
| line alone, 5 GHz | -20.30 dB | -4.88 dB |
| with pads, 10 MHz | -1.068 dB | -0.943 dB |
| with pads, 100 MHz | -2.12 dB | -0.96 dB |
| with pads, 1 GHz | -7.13 dB | -1.91 dB |
| with pads, 5 GHz | -20.94 dB | -5.57 dB |

At 10 MHz each route loses what its DC resistance loses, within 0.014 dB (long) and 0.0002 dB (short). The long cross-section over 4 mm gives -1.68 dB at 1 GHz, 0.3 dB less loss than the short route needs, so the two routes have their own cross-sections.

A run of equal bits settles as follows. The measure is the time from the run's first edge until the far-end differential voltage stays within 1% of its DC level, in 500 ps bits, from an FFT of SDD21 with pads over a run of 64 bits (`settling_bits` in `route.py`).

| Run of equal bits | Long route | Short route |
|---|---|---|
| settled within 1% | after 8.7 bits | after 0.9 bits |
| short of the DC level at bit 8 | 1.4% | under 0.01% |
| short of the DC level at bit 16 | 0.04% | under 0.01% |

![SDD21 of both routes with pads, S-parameters as lines and ladder .ac as points, skin onsets dotted](channel_loss.png)

The figure is drawn by `route.py` from the S-parameters and from an ngspice .ac run of each committed ladder at 10 points a decade.

## Ladder

The ladder has one pi section a millimetre, with half the shunt elements at each end node. Every section contains, for each wire:

- Rdc in series with the main inductance L0, which is coupled to the other wire by a K element with K = Lm/L0.
- Two parallel R-L branches in series for the skin effect.

Every node contains, for each wire, a capacitor to ground, and between the wires a coupling capacitor. Each of these three capacitors has one series R-C branch in parallel for the dielectric loss. The four pad capacitors are part of the subcircuit.

Two skin branches cannot follow Zi from DC to 5 GHz within the 0.3 dB limit, and neither can two Debye branches follow a flat loss tangent. Each fit therefore has four corners. The skin fit is split into two pairs, and odd and even sections carry alternate pairs at twice the value. The four dielectric corners rotate over consecutive nodes, scaled so that the whole line holds each corner once. The rotation repeats within 4 mm, well below a wavelength at 5 GHz, so the line behaves as the full fit.

The skin corners are found by least squares and rounded to two digits, and the branch values are then a linear least-squares fit with R0 = Rdc. The Debye corners are spread evenly on a log scale from 10 MHz to 5 GHz. Rounding the corners makes the generated values repeat exactly from run to run.

| Ladder fit | Long route | Short route |
|---|---|---|
| L0 (main inductance) | 0.431 nH/mm | 0.464 nH/mm |
| K | 0.0744 | 0.0714 |
| skin corners | 340 MHz, 1.4 GHz, 4.0 GHz, 16 GHz | 2.3 GHz, 2.4 GHz, 9.8 GHz, 36 GHz |
| skin branch R, in corner order | 3.14, 3.40, 5.94, 20.4 ohm/mm | 1.45, 13.4, 16.5, 53.3 ohm/mm |
| largest error of Zi - Rdc, 10 MHz to 6 GHz | 0.006 ohm/mm real, 0.006 ohm/mm imaginary | 0.0001 ohm/mm |
| Debye corners | 10 MHz, 79 MHz, 630 MHz, 5.0 GHz | same |
| largest error of the loss tangent, of the capacitance | 4.7%, 0.16% | 4.7%, 0.11% |
| elements (R, L, C, K) | 673 (273, 180, 190, 30) | 101 (39, 24, 34, 4) |

Ground is node 0, and no LTRA, TXL or CPL element is used. A transient of the long ladder alone in the test bench below, for 100 ns at a 1 ps maximum step, costs about 16 CPU seconds on this machine.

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

The pulse tolerances are set as follows. A 500 ps pulse puts most of its energy below 2 GHz, where the ladder's .ac error is under 0.1 dB, so the peak may differ by 3% (0.26 dB), no looser than the .ac limit. The delay (the rising crossing of half the peak, after the source's own half-height point) may differ by 3 ps, half the flight time of one section, so a section lost or doubled fails. The 20 ps edges reach above the 5 GHz to which the branches are fitted, so a single point may differ by 3.5% of the peak (0.3 dB) and the whole 4 ns waveform by 1% of the peak rms. Edited copies of both ladders confirm that each of these faults fails at least one of the checks: one section removed, the pad capacitors doubled, and the inductive coupling reversed. The weakest case, the short route with its coupling reversed, fails only on the largest pulse difference (4.3% of the peak).

At low frequencies the tests check the skin depth of copper (20.9 um at 10 MHz, and an onset of 697 MHz for a 5 um strip), that R stays within 1% of Rdc at 10 MHz and at a tenth of the onset, that it reaches Rdc + Rs sqrt(f_onset) (sqrt(f / f_onset) - 1) within 0.5% at 100 and 400 times the onset, that SDD21 with pads at 10 MHz is within 0.05 dB of the DC resistance's own loss, and that a run of equal bits on each route settles within 1% in 16 bits. The settling measure is itself checked on a first-order low-pass of 1 ns (ln(100) ns to 1% and ln(10) ns to 10%, within 10 ps), on one of 100 ns that never settles, and on a transfer without DC, which must raise an error.

The tests also check the 4-port and mixed-mode conversion against the odd-mode half circuit computed from its chain matrix, the known answers of the FFT pulse (a matched thru gives the source halved, and a delay with a gain of 0.25 gives that delay and gain), the pulse figures of a triangle, and that a missing ladder or a missing, garbled or wrongly headed ngspice output raises an error rather than passing.

| Figure | Long route | Short route | Limit | Source |
|---|---|---|---|---|
| line SDD21 at 1 GHz, error from target | 0.0004 dB | 0.0001 dB | 0.1 dB | S-parameters |
| SDD21 with pads at 10 MHz, error from the DC resistance's loss | 0.014 dB | 0.0002 dB | 0.05 dB | S-parameters |
| run of equal bits, settled within 1% | 8.7 bits | 0.9 bits | 16 bits | FFT of SDD21 |
| ladder .ac against SDD21 with pads, 10 MHz to 5 GHz, largest error | 0.214 dB (at 5 GHz) | 0.140 dB (at 5 GHz) | 0.3 dB | ngspice .ac |
| same, below 2 GHz | 0.024 dB | 0.028 dB | | ngspice .ac |
| pulse peak, ladder (FFT) | 0.3008 V (0.3015 V) | 0.4458 V (0.4461 V) | 3% | ngspice tran, FFT |
| time of the peak, ladder (FFT) | 820 ps (822 ps) | 618 ps (628 ps) | | ngspice tran, FFT |
| pulse delay, ladder (FFT) | 350.4 ps (350.5 ps) | 61.7 ps (60.8 ps) | 3 ps | ngspice tran, FFT |
| largest pulse difference, of the peak | 0.33% | 2.0% | 3.5% | ngspice tran, FFT |
| rms pulse difference, of the peak | 0.05% | 0.22% | 1% | ngspice tran, FFT |

The pulse starts at 100 ps, so its half-height point is at 110 ps. All 41 tests pass with ngspice 45, numpy 2.4, scipy 1.17 and scikit-rf 2.3 in about 7 s.

The routes have no process or temperature corners. The same ladder serves every corner, which assumes that the package and its copper do not track the die's corners. The refitted ladders have not yet been run inside the transistor lane.

## Design failures

The first model took R(f) = Rdc + Rs sqrt(f) from DC, so the fitted skin term acted where the skin depth is larger than the strip. At 10 MHz (skin depth 20.9 um, strip 5 um thick) it added 0.40 ohm/mm to the long route's 0.430 ohm/mm, and the long route lost 0.93 dB more at 10 MHz than its DC resistance does. The loss kept changing down to the lowest frequencies, so a run of equal bits on the long route was still 10.8% short of its DC level after 16 bits and 5.1% short after 64, and the short route took 24.8 bits to settle within 1%. R(f) now stays at Rdc below the onset, through the slab form above. On the old 8 x 5 um strip the onset is 697 MHz, and the 7.0 dB target would have needed Rs 55 times that of copper and a loss of 38.6 dB at 5 GHz, so the strips were made thicker and narrower at the same Rdc (onsets 68 MHz and 484 MHz) and Rs was fitted again. The long route now settles within 1% in 8.7 bits.

Two skin branches on every section could not follow sqrt(f). A single pair of R-L corners left an error of up to 0.93 ohm/mm in the resistance of the long route, which moves its SDD21 by 0.95 dB at 19 MHz. The skin fit was given four corners and the sections take alternate pairs, which brings the error to 0.06 ohm/mm with two branches a section.

The first FFT pulse of the long route came out 380 ps late with a 19% lower peak than the ladder's. csch was formed from the square root of exp(-2 gamma l), and the principal square root flips the sign of the transfer wherever the phase wraps. csch is now formed from exp(-gamma l) itself, and the FFT and ladder pulses agree within 1 ps.
