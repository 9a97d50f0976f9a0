# rxpre

## Design

The receiver preamp is a complementary folded cascode with resistive loads. A PMOS pair (320 um a side, 1.125 mA tail) serves low input common mode and an lvt NMOS pair (170 um a side, 0.65 mA tail) serves high common mode. The PMOS pair's drains feed the fold nodes, where NMOS cascodes carry the signal up to the loads. The NMOS pair's drains pull on two top nodes fed by 0.7 mA PMOS sources, and PMOS cascodes carry the rest of that current (0.38 mA with the NMOS pair fully on) down into the same fold nodes, so both pairs drive the same cascodes and loads. The inp devices of both pairs act on the outn side, so outp rises when inp is above inn.

Each output has a 1.39 kohm res_high_po to vdd, and a 3.1 kohm res_high_po (two halves of 1.55 kohm) lies across the outputs. The differential load is 0.73 kohm a side, while only the resistors to vdd carry bias current (about 0.5 mA each). Loads of 0.73 kohm to vdd alone would need 0.95 mA a side for the same output common mode. The load and the two slicers it drives set the bandwidth. The NMOS cascodes run at 20 uA/um to keep their drains, which load the outputs, small.

A loop holds the output common mode. Without it the output common mode would move with the load resistors (close to 20% each way over corners and temperature), with the supply and with which pair is on, by much more than the 1.0 to 1.2 V the slicers accept. The midpoint of the resistor across the outputs is the sense node. A degenerated NMOS pair compares it with 0.61 of vdd from a resistor divider, and its mirror output drives the gates of the fold-node sinks. A 0.8 pF MIM capacitor on those gates sets the dominant pole. The loop has 43 to 51 dB of gain at DC, crosses between 29 and 60 MHz and keeps 78 to 85 degrees of phase margin at every corner and temperature, crossed corners included. The output common mode is therefore 1.05 to 1.07 V at ss and 1.71 V, and 1.15 to 1.17 V at ff and 1.89 V, whatever the input common mode.

Every bias current is mirrored from the 50 uA at ibias, which is sunk by a diode-connected NMOS at about 0.72 V. The cascode gates come from 25 uA replica legs. The PMOS cascode gate sits one replica Vsg below a 0.5 V drop on a 20 kohm resistor, which leaves about 0.5 V across the top sources. The NMOS cascode gate sits one replica Vgs above a 0.5 V drop, which holds the fold nodes near 0.5 V. Each replica runs at the current density of the cascodes it copies. The reference divider (23 uA) is the only current not taken from ibias.

The top sources and the sinks put their noise straight into the fold nodes, so they run at a high overdrive (5 uA/um at L = 1 um for the top sources, L = 0.5 um for the sinks) to keep their gm low. The worst input-referred noise is at the ends of the common-mode range, where one pair alone carries the signal.

### Input common-mode range

At ss, 1.71 V and -40 C the PMOS pair needs about 0.95 V of Vsg plus its tail's drop, and the lvt pair about 0.66 V of Vgs plus its tail's drop, so the pairs only just meet. Both pairs therefore run at low current density (1.76 and 1.9 uA/um) and both tails use L = 1 um at 1.25 and 2.5 uA/um, which keeps each tail working down to about 0.15 V. The PMOS pair's wells are tied to its tail to avoid body effect.

The bench sweeps the input common mode in 10 mV steps and takes the working range of each pair as the range where its tail keeps at least half of its full current. At ss, 1.71 V and -40 C the PMOS pair works up to 0.756 V and the NMOS pair from 0.659 V, which is an overlap of 98 mV, and the two tails together never fall below 0.964 of one full tail. At the other conditions the overlap is 0.28 V or more. In the overlap the gain rises instead of falling, because both pairs contribute and gm/Id is high when cold. At ss and -40 C it is 8.7 at 0.7 V against 6.0 at the low end, and it stays above 5.96 on a 20 mV grid across the whole range.

## Ports and loads

| Port | Direction | Use |
|---|---|---|
| inp, inn | input | from the pads with rxterm across them, 0.3 to 1.5 V common mode |
| outp, outn | output | to two slicers (or to clkrx), 1.0 to 1.2 V common mode |
| ibias | input | 50 uA pushed in from vdd |
| vdd, vss | supply | 1.71 to 1.89 V |

Each input presents 556 to 588 fF at 1 GHz in differential drive, taken from the pad admittance less the termination's conductance, so it includes about 5 fF of rxterm. Each output drives the inputs of two slicers and 20 fF of route (100 um at 0.2 fF/um), as in `lane_rx`. A slicer input carries a 10/0.3 um pair device and a 3.5/0.3 um kickback device, which is about 35 fF while its slicer evaluates and 12.5 fF while it precharges (slicer note). Because the two slicers run on complementary clocks, each output always sees one slicer of each kind.

## Testbench

`benches/rxpre.sp` drives the pads through 50 ohm a side from one differential source and sweeps the input common mode from 0.3 to 1.5 V in 0.1 V steps. Each output is loaded by both slicers of the lane, their q and qb routes and the demux input estimate, and the 20 fF route. The slicer clocks come from 50 ohm sources with 50 ps edges through two inverters of kit devices, the same local buffer estimate as in the slicer bench, and 20 fF of route each. The clocks are complementary at 1 GHz.

An .ac or .noise analysis cannot clock, so at each common mode the bench holds the slicers in the two states they really show. The odd slicer evaluates while the even one precharges, and then the other way round. The bench checks that the evaluating slicer's drains are low and the precharging slicer's drains are at vdd, and each printed figure is the worse of the two states. Gain is the differential output over the differential pad voltage at 1 MHz, and bandwidth is where that ratio falls by 3 dB. Noise is ngspice's integrated input-referred noise from 1 MHz to 5 GHz, referred to the pad differential voltage and including the 50 ohm sources and the termination. Power is taken from the preamp's own supply and includes the 50 uA of ibias.

A transient then runs with both slicers clocked at the common mode of least bandwidth. A 1.4 GHz tone of 5 mV at the pads is projected over 5 ns, which is seven periods of the tone and five of the clock, so kickback at the clock's harmonics drops out. The bench prints the clocked gain at 1.4 GHz over the held-state .ac gain at that frequency (clocked_to_held) and over the 1 MHz gain (clocked_rolloff_1g4, at least 0.7071 when the bandwidth is above 1.4 GHz). It prints these only when both slicers' q outputs swing, so the check proves that the slicers were deciding.

| Figure | Meaning |
|---|---|
| gain_vv, bw_ghz | gain and bandwidth at each common mode, worse of the two slicer states |
| gain_min_vv, bw_min_ghz | least of the sweep |
| gain_fine_min_vv | least gain on a 20 mV grid |
| noise_uv | largest input-referred noise of the sweep |
| vocm_v | output common mode at each point and state |
| power_mw, cin_ff | largest power and pad capacitance of the sweep |
| clocked_cm_v | common mode of the clocked transient |
| clocked_gain_1g4_vv, held_gain_1g4_vv | gain at 1.4 GHz, clocked and held |
| clocked_to_held, clocked_rolloff_1g4 | ratios described above |
| tail_share_min, pmos_pair_top_v, nmos_pair_bottom_v, pair_overlap_v | common-mode range of the pairs |

The project rows `rxpre_gain_cm` (at least 3) and `rxpre_bandwidth_cm` (at least 1.4 GHz) judge every gain_vv and bw_ghz at tt, ss and ff and at -40, 27 and 125 C. The rows `rxpre_clocked_rolloff` (at least 0.7071) and `rxpre_clocked_agreement` (0.9 to 1.1) judge the clocked transient at the same conditions. One run took 29 to 46 s of wall time on one core with every core of the machine busy, and at each corner signoff runs the three temperatures side by side.

## Results

Every figure below is from the schematic, run with `signoff sim signoff/alavek.toml rxpre --corner C --at temp=T` on the bench above. The ss corner is at 1.71 V with high resistors and capacitors, ff at 1.89 V with low ones.

| Figure | tt, -40 C | tt, 27 C | tt, 125 C | ss, -40 C | ss, 27 C | ss, 125 C | ff, -40 C | ff, 27 C | ff, 125 C |
|---|---|---|---|---|---|---|---|---|---|
| least gain | 5.09 | 4.35 | 3.78 | 5.97 | 5.12 | 4.28 | 4.15 | 3.68 | 3.32 |
| least bandwidth (GHz) | 1.92 | 1.87 | 1.75 | 1.70 | 1.63 | 1.54 | 2.35 | 2.27 | 2.03 |
| input-referred noise, worst point (uV rms) | 287 | 368 | 441 | 277 | 361 | 477 | 306 | 357 | 436 |
| output common mode (V) | 1.113 to 1.117 | 1.108 to 1.113 | 1.101 to 1.107 | 1.064 to 1.068 | 1.058 to 1.063 | 1.051 to 1.057 | 1.163 to 1.167 | 1.159 to 1.163 | 1.154 to 1.156 |
| power, worst point (mW) | 6.42 | 6.46 | 6.47 | 5.72 | 5.79 | 5.82 | 7.25 | 7.28 | 7.27 |
| pad capacitance at 1 GHz (fF) | 588 | 574 | 558 | 569 | 570 | 557 | 580 | 568 | 556 |
| clocked_cm_v (V) | 1.5 | 1.5 | 1.3 | 1.5 | 1.5 | 1.1 | 1.5 | 1.3 | 1.5 |
| clocked_to_held | 0.988 | 0.991 | 1.005 | 0.975 | 0.988 | 0.992 | 0.992 | 0.993 | 1.002 |
| clocked_rolloff_1g4 | 0.806 | 0.800 | 0.791 | 0.760 | 0.754 | 0.737 | 0.857 | 0.853 | 0.832 |
| pair overlap (V) | 0.352 | 0.541 | 0.814 | 0.098 | 0.278 | 0.540 | 0.693 | 0.889 | 1.106 |
| least sum of tail shares | 0.984 | 1.003 | 1.056 | 0.964 | 0.988 | 1.010 | 1.004 | 1.067 | 1.228 |
| wall time (s) | 46 | 29 | 30 | 41 | 39 | 38 | 45 | 33 | 29 |

The clocked transient agrees with the held-state .ac within 2.5% at every condition, so the held states stand for the clocked load. The least gain on the 20 mV grid equals the least gain of the 0.1 V sweep at every condition, so no dip lies between the pairs. At tt and 27 C the preamp draws 6.46 mW, which is 3.23 pJ a data bit at 2 Gb/s.

Gain over the input common mode:

| Input common mode (V) | tt, -40 C | tt, 27 C | tt, 125 C | ss, -40 C | ss, 27 C | ss, 125 C | ff, -40 C | ff, 27 C | ff, 125 C |
|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 5.09 | 4.35 | 3.78 | 5.98 | 5.12 | 4.35 | 4.15 | 3.68 | 3.32 |
| 0.4 | 5.12 | 4.56 | 4.31 | 5.96 | 5.17 | 4.66 | 4.67 | 4.47 | 4.03 |
| 0.5 | 5.68 | 5.52 | 5.26 | 6.06 | 5.63 | 5.47 | 6.21 | 5.54 | 4.64 |
| 0.6 | 7.64 | 6.97 | 6.11 | 7.15 | 7.10 | 6.64 | 7.12 | 6.04 | 4.89 |
| 0.7 | 8.94 | 7.68 | 6.46 | 8.68 | 8.57 | 7.48 | 7.29 | 6.15 | 4.96 |
| 0.8 | 9.05 | 7.82 | 6.56 | 7.74 | 8.62 | 7.75 | 7.34 | 6.19 | 5.00 |
| 0.9 | 8.36 | 7.82 | 6.61 | 6.31 | 7.50 | 7.73 | 7.36 | 6.22 | 5.02 |
| 1.0 | 6.85 | 7.46 | 6.62 | 5.98 | 6.10 | 7.32 | 7.34 | 6.23 | 5.04 |
| 1.1 | 5.67 | 6.52 | 6.57 | 5.99 | 5.34 | 6.45 | 7.02 | 6.22 | 5.04 |
| 1.2 | 5.40 | 5.38 | 6.25 | 6.05 | 5.16 | 5.43 | 6.12 | 6.08 | 5.04 |
| 1.3 | 5.40 | 4.74 | 5.59 | 6.11 | 5.15 | 4.72 | 5.02 | 5.59 | 5.02 |
| 1.4 | 5.43 | 4.56 | 4.77 | 6.17 | 5.18 | 4.40 | 4.56 | 4.79 | 4.92 |
| 1.5 | 5.46 | 4.53 | 4.12 | 6.21 | 5.20 | 4.28 | 4.49 | 4.08 | 4.60 |

Bandwidth (GHz) over the input common mode:

| Input common mode (V) | tt, -40 C | tt, 27 C | tt, 125 C | ss, -40 C | ss, 27 C | ss, 125 C | ff, -40 C | ff, 27 C | ff, 125 C |
|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 2.26 | 2.13 | 1.92 | 1.97 | 1.87 | 1.69 | 2.68 | 2.49 | 2.18 |
| 0.4 | 2.26 | 2.12 | 1.89 | 1.97 | 1.87 | 1.68 | 2.63 | 2.42 | 2.12 |
| 0.5 | 2.23 | 2.06 | 1.84 | 1.96 | 1.85 | 1.65 | 2.54 | 2.35 | 2.07 |
| 0.6 | 2.15 | 2.00 | 1.79 | 1.92 | 1.80 | 1.61 | 2.50 | 2.31 | 2.04 |
| 0.7 | 2.10 | 1.96 | 1.77 | 1.84 | 1.74 | 1.57 | 2.49 | 2.30 | 2.04 |
| 0.8 | 2.09 | 1.95 | 1.77 | 1.80 | 1.71 | 1.56 | 2.49 | 2.30 | 2.04 |
| 0.9 | 2.06 | 1.95 | 1.77 | 1.83 | 1.70 | 1.56 | 2.48 | 2.30 | 2.05 |
| 1.0 | 2.05 | 1.94 | 1.77 | 1.79 | 1.71 | 1.55 | 2.48 | 2.30 | 2.05 |
| 1.1 | 2.08 | 1.92 | 1.76 | 1.75 | 1.72 | 1.54 | 2.46 | 2.30 | 2.05 |
| 1.2 | 2.03 | 1.94 | 1.76 | 1.72 | 1.69 | 1.55 | 2.44 | 2.29 | 2.05 |
| 1.3 | 1.97 | 1.96 | 1.75 | 1.71 | 1.66 | 1.57 | 2.48 | 2.27 | 2.05 |
| 1.4 | 1.94 | 1.92 | 1.76 | 1.70 | 1.64 | 1.57 | 2.46 | 2.28 | 2.04 |
| 1.5 | 1.92 | 1.87 | 1.80 | 1.70 | 1.63 | 1.55 | 2.35 | 2.34 | 2.03 |

### Crossed corners

The crossed corners of `benches/crossed.toml` were run once outside CI with `signoff sim benches/crossed.toml rxpre --corner C`, each at its own supply and temperature. The rows `rxpre_gain_crossed` and `rxpre_bandwidth_crossed` in that configuration hold the gain and bandwidth there to the same limits.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| process, supply, temperature, resistors and capacitors | ss, 1.71 V, -40 C, high | ff, 1.71 V, 125 C, low | ss, 1.71 V, 125 C, low | ff, 1.89 V, -40 C, high |
| least gain | 5.97 | 3.13 | 3.13 | 5.23 |
| least bandwidth (GHz) | 1.70 | 1.96 | 1.86 | 1.79 |
| input-referred noise, worst point (uV rms) | 277 | 464 | 551 | 264 |
| output common mode (V) | 1.064 to 1.068 | 1.049 to 1.054 | 1.051 to 1.057 | 1.164 to 1.168 |
| power, worst point (mW) | 5.72 | 6.28 | 6.22 | 6.68 |
| clocked_to_held | 0.975 | 0.999 | 0.999 | 0.981 |
| clocked_rolloff_1g4 | 0.760 | 0.819 | 0.807 | 0.776 |
| pair overlap (V) | 0.098 | 0.950 | 0.558 | 0.657 |
| wall time (s) | 41 | 29 | 37 | 65 |

The least gain at the crossed corners lies at a common-mode end with the resistors low. At ff_hot it is the PMOS pair at 0.3 V, and at ss_rc_low the NMOS pair at 1.5 V. The rxterm bench at the same corners gave 110.8, 89.6, 89.3 and 111.2 ohm, and the slicer bench resolved 20 mV in at most 258 ps (ss_rc_low) with no decision error (slicer note).

### Other runs

These were run by hand on scratch copies of the deck, with the same load, and are not part of the bench. Opened at the sense gate by a series source, the common-mode loop gave the gain, crossing and margin given under Design at input common modes of 0.3, 0.9 and 1.5 V, at tt, ss and ff at -40, 27 and 125 C and at the four crossed corners. At each corner's own temperature, the small-signal delay from the pads to the outputs at 100 MHz is 111 to 155 ps at tt, 141 to 193 ps at ss and 89 to 126 ps at ff, longest at 1.5 V where the signal passes through both cascodes. With a 1 GHz tone of 250 mVppd at the pads the output limits near 1.36 Vppd differential at tt and ss (1.26 Vppd at ff), its mean common mode moves by less than 2 mV, and with the slicers' kickback the common mode swings by up to 43 mV at tt, 33 mV at ss and 67 mV at ff.

Mismatch and offset, the fs and sf corners, supply and common-mode rejection and start-up were not run. Noise below 1 MHz is left out, since PRBS7 at 2 Gb/s has no content below 15.7 MHz.

## Design failures

- The first sizing reached only 1.31 GHz at ss with a 1.5 V input common mode, where the NMOS pair alone carries the signal. Its PMOS cascodes were 20 um wide and carried only 0.18 mA there, so their gm/Id was below 7 and the top node had a pole near 2 GHz in series with the output pole. The cascodes were widened with their wells on vdd, the NMOS pair was narrowed to lighten the top node and the load was lowered.
- The bench then loaded each output with two 5/0.15 um devices, about a tenth of the gate area of the two slicers that really hang on it. With both slicers, clocked on complementary edges, the same sizing gave 1.12 GHz at ss and 125 C and 1.34 GHz at tt (least over the common mode). Scratch runs with the loads removed put its own output capacitance near 40 fF, against about 50 fF from the slicers and 20 fF of route. The bench now carries the real slicers. The load was lowered to 0.73 kohm a side, with 3.1 kohm of it across the outputs so that it draws no bias current, and the NMOS cascodes were narrowed to 25 um. The PMOS tail grew to 1.125 mA, the NMOS tail to 0.65 mA and the top sources to 0.7 mA, which holds the gain. The least bandwidth is now 1.54 GHz, at ss and 125 C.
- With the old sizing and the real slicers, a scratch copy of the bench gave a least gain of 2.49 at ss_rc_low and 2.93 at ff_hot, both at 1.5 V. There the resistors are low while the NMOS pair is slow or starved of headroom at 1.71 V, and its drains lose signal to the PMOS cascodes, which carried only 0.2 mA. The larger NMOS tail and PMOS cascode current of the new sizing give 3.13 at both.
- In scratch runs the first try at narrower NMOS cascodes lost 4% of gain at ff and 125 C, because their replica still ran at the old density and pulled the fold nodes down until the sinks left saturation. The replica now matches the cascodes' density.
