# rxterm

The receiver termination puts 50 ohm from each pad to a centre tap, and a 2 pF cap_mim_m3_1 (31.5 x 31.5 um) from the tap to vss holds the common mode at high frequency. Each 50 ohm side is four 200 ohm res_high_po legs in parallel (5.73 x 2.24 um), so the poly heads' spread is a small part of each leg.

| Port | Direction | Use |
|---|---|---|
| padp, padn | inout | the pads, also the preamp's inputs |
| ct | inout | centre tap |
| vss | supply | ground, the resistors' body and the capacitor's bottom plate |

## Testbench

`benches/rxterm.sp` forces 1 mA into padp and out of padn and prints the differential resistance (r_ohm). A second copy, with its pads left open through 1 Gohm, is driven at the centre tap by a 1 MHz .ac source and prints the tap's capacitance (ct_pf). A run takes about 2 s.

## Results

Every figure is from the schematic at each corner's own temperature, run with `signoff sim signoff/alavek.toml rxterm --corner C` and, for the crossed corners, once outside CI with `signoff sim benches/crossed.toml rxterm --corner C`. The plan allows 100 ohm +21%/-17%, which is 83 to 121 ohm.

| Corner | Supply, temperature, resistors and capacitors | r_ohm | ct_pf |
|---|---|---|---|
| tt | 1.8 V, 27 C, typical | 99.8 | 2.02 |
| ss | 1.71 V, 125 C, high | 118.0 | 2.27 |
| ff | 1.89 V, -40 C, low | 84.2 | 1.79 |
| ss_cold | 1.71 V, -40 C, high | 110.8 | 2.27 |
| ff_hot | 1.71 V, 125 C, low | 89.6 | 1.79 |
| ss_rc_low | 1.71 V, 125 C, low | 89.3 | 1.79 |
| ff_rc_high | 1.89 V, -40 C, high | 111.2 | 2.27 |

The resistance follows the resistor corner and the temperature, not the transistor corner, so the crossed corners lie inside the range of ss and ff. Mismatch between the two sides and the resistance at other temperatures were not run.
