# rxpre

## Design

The receiver preamp is a complementary folded cascode with resistive loads. A PMOS pair (200 um, 0.6 mA tail) serves low input common mode and an lvt NMOS pair (80 um, 0.3 mA tail) serves high common mode. The PMOS pair's drains feed the fold nodes, where NMOS cascodes carry the signal up to 1.26 kohm res_high_po loads from vdd. The NMOS pair's drains pull on two top nodes fed by 0.35 mA PMOS sources, and PMOS cascodes carry that current down into the same fold nodes, so both pairs drive the same cascodes and loads. The inp devices of both pairs act on the outn side, so outp rises when inp is above inn.

The loads set the gain and the bandwidth, and a loop holds the output common mode. Without it the output common mode would move with the load resistors (close to 20% each way over corners and temperature), with the supply and with which pair is on, by much more than the 1.0 to 1.2 V the slicers accept. Two 41 kohm resistors sense the output common mode, a degenerated NMOS pair compares it with 0.61 of vdd from a resistor divider, and its mirror output drives the gates of the fold-node sinks. A 0.8 pF MIM capacitor on those gates sets the dominant pole. The loop has 43 to 48 dB of gain at DC, crosses between 24 and 50 MHz and keeps 81 to 86 degrees of phase margin at tt, ss and ff. The output common mode is therefore 1.05 V at ss and 1.71 V and 1.165 V at ff and 1.89 V, whatever the input common mode.

Every bias current is mirrored from the 50 uA at ibias, which is sunk by a diode-connected NMOS at about 0.72 V. The cascode gates come from 25 uA replica legs. The PMOS cascode gate sits one replica Vsg below a 0.5 V drop on a 20 kohm resistor, which leaves about 0.5 V across the top sources. The NMOS cascode gate sits one replica Vgs above a 0.5 V drop, which holds the fold nodes near 0.5 V. The reference divider (23 uA) is the only current not taken from ibias.

The top sources and the sinks put their noise straight into the fold nodes, so they run at a high overdrive (5 uA/um at L = 1 um for the top sources, L = 0.5 um for the sinks) to keep their gm low. The worst input-referred noise is at the ends of the common-mode range, where one pair alone carries the signal.

### Input common-mode range

At ss, 1.71 V and -40 C the PMOS pair needs about 0.95 V of Vsg plus its tail's drop, and the lvt pair about 0.66 V of Vgs plus its tail's drop, so the pairs only just meet. Both pairs therefore run at low current density (1.5 and 1.9 uA/um) and both tails use L = 1 um at 1.25 and 2.5 uA/um, which keeps each tail working down to about 0.15 V. The PMOS pair's wells are tied to its tail to avoid body effect.

The bench sweeps the input common mode in 10 mV steps and takes the working range of each pair as the range where its tail keeps at least half of its full current. At ss, 1.71 V and -40 C the PMOS pair works up to 0.765 V and the NMOS pair from 0.659 V, which is an overlap of 106 mV, and the two tails together never fall below 0.965 of one full tail. At the other conditions the overlap is 0.55 V or more. In the overlap the gain rises instead of falling, because both pairs contribute and gm/Id is high when cold. At ss and -40 C it is 7.9 at 0.7 V against 4.7 at the high end, and it stays above 4.69 on a 20 mV grid across the whole range. Where both pairs are fully on the gain is roughly twice that of one pair while the bandwidth, set by the loads, hardly changes.

## Ports and loads

| Port | Direction | Use |
|---|---|---|
| inp, inn | input | from the pads with rxterm across them, 0.3 to 1.5 V common mode |
| outp, outn | output | to two slicers (or to clkrx), 1.0 to 1.2 V common mode |
| ibias | input | 50 uA pushed in from vdd |
| vdd, vss | supply | 1.71 to 1.89 V |

Each input presents 304 to 322 fF at 1 GHz in differential drive, taken from the pad admittance less the termination's conductance, so it includes about 5 fF of rxterm. Each output was designed for two slicer input devices (nfet_01v8, 5/0.15 um, about 15 fF together) and 20 fF of wire (100 um at 0.2 fF/um).

## Results

The bench drives the pads through 50 ohm a side from one differential source and sweeps the input common mode from 0.3 to 1.5 V in 0.1 V steps. Gain is the differential output over the differential pad voltage at 1 MHz, and bandwidth is where that ratio falls by 3 dB. Noise is ngspice's integrated input-referred noise from 1 MHz to 5 GHz, referred to the pad differential voltage and including the 50 ohm sources and the termination. Power includes the 50 uA of ibias.

| Figure | Value | Corner | Bench | Source |
|---|---|---|---|---|
| least gain over common mode | 3.58 | tt | rxpre | schematic |
| least gain over common mode | 3.38 | ss | rxpre | schematic |
| least gain over common mode | 3.59 | ff | rxpre | schematic |
| least gain over common mode | 4.71 | ss, -40 C | rxpre | schematic |
| least gain over common mode | 3.32 | ff, 125 C | rxpre | schematic |
| least gain on the 20 mV grid | 4.70 | ss, -40 C | rxpre | schematic |
| least -3 dB bandwidth | 1.97 GHz | tt | rxpre | schematic |
| least -3 dB bandwidth | 1.60 GHz | ss | rxpre | schematic |
| least -3 dB bandwidth | 2.47 GHz | ff | rxpre | schematic |
| least -3 dB bandwidth | 1.74 GHz | ss, -40 C | rxpre | schematic |
| least -3 dB bandwidth | 2.09 GHz | ff, 125 C | rxpre | schematic |
| output common mode | 1.108 to 1.111 V | tt | rxpre | schematic |
| output common mode | 1.050 to 1.054 V | ss | rxpre | schematic |
| output common mode | 1.163 to 1.165 V | ff | rxpre | schematic |
| output common mode | 1.063 to 1.066 V | ss, -40 C | rxpre | schematic |
| output common mode | 1.152 to 1.154 V | ff, 125 C | rxpre | schematic |
| input-referred noise, worst point | 610 uV rms | tt | rxpre | schematic |
| input-referred noise, worst point | 764 uV rms | ss | rxpre | schematic |
| input-referred noise, worst point | 517 uV rms | ff | rxpre | schematic |
| input-referred noise, worst point | 460 uV rms | ss, -40 C | rxpre | schematic |
| input-referred noise, worst point | 631 uV rms | ff, 125 C | rxpre | schematic |
| power, worst point | 4.55 mW | tt | rxpre | schematic |
| power, worst point | 3.97 mW | ss | rxpre | schematic |
| power, worst point | 5.30 mW | ff | rxpre | schematic |
| power, worst point | 3.95 mW | ss, -40 C | rxpre | schematic |
| power, worst point | 5.24 mW | ff, 125 C | rxpre | schematic |
| input capacitance at 1 GHz, largest | 315 fF | tt | rxpre | schematic |
| pair overlap (half tail current) | 0.55 V | tt | rxpre | schematic |
| pair overlap (half tail current) | 0.106 V | ss, -40 C | rxpre | schematic |
| least sum of tail shares | 0.965 | ss, -40 C | rxpre | schematic |

Gain over the input common mode:

| Input common mode (V) | tt | ss | ff | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| 0.3 | 4.32 | 4.26 | 4.20 | 5.87 | 3.32 |
| 0.4 | 4.50 | 4.51 | 4.63 | 5.85 | 3.93 |
| 0.5 | 5.29 | 5.18 | 5.96 | 5.92 | 4.45 |
| 0.6 | 6.50 | 6.13 | 6.75 | 6.80 | 4.66 |
| 0.7 | 7.10 | 6.81 | 6.89 | 7.93 | 4.72 |
| 0.8 | 7.22 | 7.02 | 6.93 | 6.70 | 4.75 |
| 0.9 | 7.20 | 7.00 | 6.94 | 5.12 | 4.76 |
| 1.0 | 6.83 | 6.60 | 6.90 | 4.72 | 4.77 |
| 1.1 | 5.80 | 5.69 | 6.54 | 4.71 | 4.77 |
| 1.2 | 4.55 | 4.62 | 5.50 | 4.75 | 4.77 |
| 1.3 | 3.83 | 3.86 | 4.22 | 4.80 | 4.74 |
| 1.4 | 3.62 | 3.51 | 3.67 | 4.85 | 4.63 |
| 1.5 | 3.58 | 3.38 | 3.59 | 4.89 | 4.27 |

Bandwidth (GHz) over the input common mode:

| Input common mode (V) | tt | ss | ff | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| 0.3 | 2.16 | 1.75 | 2.70 | 1.97 | 2.25 |
| 0.4 | 2.14 | 1.73 | 2.65 | 1.97 | 2.17 |
| 0.5 | 2.09 | 1.70 | 2.56 | 1.97 | 2.12 |
| 0.6 | 2.02 | 1.65 | 2.50 | 1.93 | 2.09 |
| 0.7 | 1.99 | 1.62 | 2.50 | 1.86 | 2.09 |
| 0.8 | 1.98 | 1.61 | 2.49 | 1.84 | 2.09 |
| 0.9 | 1.98 | 1.60 | 2.49 | 1.90 | 2.09 |
| 1.0 | 1.97 | 1.60 | 2.49 | 1.87 | 2.09 |
| 1.1 | 1.97 | 1.60 | 2.48 | 1.81 | 2.09 |
| 1.2 | 2.03 | 1.63 | 2.48 | 1.77 | 2.10 |
| 1.3 | 2.09 | 1.69 | 2.61 | 1.76 | 2.10 |
| 1.4 | 2.04 | 1.70 | 2.63 | 1.75 | 2.09 |
| 1.5 | 1.97 | 1.67 | 2.47 | 1.74 | 2.09 |

The output common mode moves by less than 4 mV across the input range at every condition, so only its range is listed above.

### What was run

The rxpre bench was run with signoff on the schematic at tt, ss, ff, ss at -40 C and ff at 125 C. The common-mode loop margin, the input-to-output delay and a large-signal check were measured by hand on copies of the deck and are not part of the bench. Opened at the sense gate, the loop gave the margins above at input common modes of 0.3, 0.9 and 1.5 V. The small-signal delay is 96 to 134 ps at tt and 114 to 158 ps at ss, longest at 1.5 V where the signal passes through both cascodes. With 250 mVppd at the pads at ss the output limits near 1.6 Vppd differential and its common mode moves by 25 mV.

Mismatch and offset, the fs and sf corners, 27 C at ss and ff, supply and common-mode rejection and start-up were not run. Noise below 1 MHz is left out, since PRBS7 at 2 Gb/s has no content below 15.7 MHz.

## Design failures

The first sizing reached only 1.31 GHz at ss with a 1.5 V input common mode, where the NMOS pair alone carries the signal. Its PMOS cascodes were 20 um wide and carried only 0.18 mA there, so their gm/Id was below 7 and the top node, loaded by the drains of the NMOS pair and the top sources, had a pole near 2 GHz in series with the output pole. The cascodes were widened to 40 um with their wells on vdd, the NMOS pair was narrowed from 100 to 80 um on a 0.3 mA tail to lighten the top node, and the load was lowered from 1.4 to 1.26 kohm, with the PMOS pair widened to 200 um on a 0.6 mA tail to hold the gain. The least bandwidth at ss is now 1.60 GHz.
