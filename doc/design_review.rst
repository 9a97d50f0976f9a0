Design review
=============

The plan was reviewed before any design work by readers who had no part in it and had only the specification and the plan. Each finding below was worked through a concrete failing case, and the plan was fixed before the blocks were designed. No requirement was eased. DR1 to DR11 come from that review. DR12 to DR17 come from a second reading of the plan, in which nothing was simulated; each was then run on the smallest bench that could show it, where the part exists. DR18 to DR24 come from the review of the first lane, which was read as netlists, benches and waveforms, with its weakest points run on the smallest bench that shows them. DR25 to DR29 come from a review of the revised logic plan. DR30 to DR42 come from the review of the lane as trained by rx_logic on its model, which read the driver, the model against the transistor lane and the logic, and ran each weak point on its smallest bench or case. DR43 comes from a review of the scrambled DATA mode that repairs DR38, by a reader who had no part in it and read the specification, the plan and the logic notes; the review ran nothing. DR44 to DR51 come from the review of the landed design, with txdrv drawn and both logic tops through the flow, which read netlists, benches, waveforms and flow reports and ran each weak point on the smallest bench or case that shows it. DR52 to DR56 come from the review of the revised plan, a second reading of those fixes against the specification. DR57 and DR58 come from an exploration of the revised pre-charge at tt, 27 C and 3 mA on the long route, with ideal timing and sources around the schematic bridge carrying the drawn block's extracted net totals, and nothing of it is product. DR59 to DR61 come from drawing and extracting txdrv. They were numbered after the later reviews so that the reviews' numbers stay as the plan gives them. They were found by the benches on the extracted netlist, not by a reader.

Status names the run that covers a finding today, or the part that will cover it and is listed in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - DR1
     - high
     - rxdiv toggled ck2 on the edge that fires the even slicer, so at ss the demux captured inside the slicer's output transition and weak bits landed in the wrong slot. A bench that fed ck2 and ck4 itself could not see it.
     - Each demux is clocked half a clock period after its slicer fires: rxdiv gives the even demux a set toggling on clk falling and the odd demux a set toggling on clk rising.
     - Lane bench (demux clocked by rxdiv, never by the bench): covered. The rxdemux bench prints the setup margin at ss (313 ps). The rx bench clocks both demuxes from rxdiv through dly with the real slicers and prints ``demux_setup_margin_ui`` (at least 0.92 UI at ss in its runs): covered.
   * - DR2
     - high
     - A minimum run of 8 codes cannot pass at ss (eye of about 0.45 UI at 38 ps steps holds 6 codes), so every lane would report DESKEW_FAIL.
     - MIN_RUN is a register with a default of 4.
     - Logic bench case ``slow_step`` (30 to 38 ps steps, 0.45 UI eye, MIN_RUN 4) trains: covered.
   * - DR3
     - high
     - A code jump removes up to 608 ps from one clock pulse, so a divider misses a count and the lane's framing moves by 2 UI.
     - Codes move one step per word clock. DIV_SYNC releases every rxdiv reset from one flop while all codes are 16.
     - The logic bench checks in every case that no code moves more than one step a word clock: covered. Lost divider counts with rxdiv running: deskew bench (see DR14).
   * - DR4
     - high
     - With no forwarded clock, rx_logic had no clock at all, so CLOCK_FAIL never rose and the bus was dead.
     - Bus, power-on reset and watchdog run on the free-running 50 MHz refclk.
     - Logic bench case ``no_clock``: CLOCK_FAIL with every register readable: covered.
   * - DR5
     - high
     - A lane stuck at 0 passes the self-synchronising PRBS7 check, so a dead lane or a dead spare passes SWEEP.
     - A code passes only with zero errors and a ones count that fits PRBS7; a lane with no offset match in FRAME is a named failure.
     - Logic bench cases ``stuck_low``, ``stuck_high`` and ``dead_spare``: covered.
   * - DR6
     - medium
     - At ff the 31 steps span 1.02 UI, so an eye centred near code 0 shows as two cut-off runs and the longer run's centre is 0.13 UI off.
     - A run touching code 0 or 31 is cut off; with only cut-off runs the loop uses half the median complete-run width of the other lanes. The model margin is taken at the chosen code.
     - Logic bench case ``split_fast`` (every lane split at the ff step, each ends within 2 codes of its eye centre): covered. The model margin rows are taken at the code rx_logic picks.
   * - DR7
     - medium
     - The short route's setting was chosen per corner, while the chip has one register value; at 0.6 mA, ff and -40 C the pad eye fell below the 80 mVppd receiver test.
     - One short-route setting for every corner, chosen by the model, with a transistor run at the corner of least margin.
     - The model bench prints the short route's one setting (0.6 mA, pre-charge off) and its margin at every corner: covered. The lane bench's run at ss carries the short route's transistor lane at that setting (``prbs_short``, ``prbs_short_bits``): covered.
   * - DR8
     - high
     - The sampling budget did not close at ss once duty error between the slicers and centring error at both edges were counted.
     - Margin is twice the smaller distance to the bathtub walls over both slicers; clkrx duty within 1%, txser duty within 0.02 UI, centring error of one LSB, pad eye target 0.65 UI.
     - Lane bench prints the duty error of the slicer clocks: covered. ``model_margin_long`` and ``model_margin_short`` at the code rx_logic picks, with that definition: covered.
   * - DR9
     - high
     - The termination's spread was taken too narrow; nominal 3.0 and 1.2 mA left only +5.0% and +3.6% for the current.
     - Currents centred on the windows (2.96 and 1.16 mA); rxterm budgeted at +21%/-17%.
     - Driver bench at -40, 27 and 125 C at every corner. The rxterm bench gives 99.8, 117.9 and 84.2 ohm at tt, ss and ff.
   * - DR10
     - high
     - The headroom budget ignored the pre-charge pulse; at 1.71 V the sources fell into triode during the pulse and the pulse collapsed at ss.
     - Headroom budgeted at I + Ia with the pad at (I + Ia) x 50 ohm; switches at most 51 ohm (Ia = I) or 84 ohm (Ia = 0.5 I).
     - Driver bench prints source headroom during the pulse; eye rows at ss.
   * - DR11
     - medium
     - One cross-section cannot give both 0.23 dB/mm and 0.5 dB/mm, and the CMFB load range left out the pads and rxterm's capacitor.
     - Two fitted cross-sections; CMFB stable with 60 degrees from 2.8 to 10 pF.
     - Channel tests (both routes within 0.1 dB at 1 GHz): covered. Driver bench CMFB margin at 2.8 and 10 pF.
   * - DR12
     - high
     - The forwarded clock carries no word mark and PRBS7 cannot reveal a 16-bit boundary (127 and 16 share no factor), so with the dividers started three clock periods late every lane agrees, VERIFY is error-free and each payload word leaves rotated.
     - After FRAME, all lanes send a known 16-bit marker word and are shifted together by 0 to 15 UI to match it; the logic bench checks payload words from every divider start phase.
     - Logic bench case ``divider_phases``: payload words leave unrotated from every divider start phase: covered.
   * - DR13
     - high
     - At ff one UI is about 28 codes of the built line (17.6 ps LSB) and the eye about 18 of them, so a complete run exists for fewer than half of the clock phases; the routes are alike, so every lane can be split at once, and the fallback then has no complete run to take a width from.
     - When no lane has a complete run, SWEEP takes the half-width from a measured code size (for example a replica line counted against refclk); a bench case splits all 17 lanes at ff.
     - Logic bench case ``split_fast`` with all 17 lanes split, the UI in codes taken from dlyring: covered. dlyring bench: the ring's code size against the deskew bench's LSB.
   * - DR14
     - high
     - In a binary line with each weight on its own stages, a one-code step from 15 to 16 can meet an edge already past the heavy load, so the edge arrives up to 14 LSB early and a clock pulse is lost. Shown at ss on the deskew bench (benches/dly.sp) with bit 4 placed first: one pulse grew to 1226 ps and another fell to 253 ps.
     - Every weight is spread evenly along the line, so any one-step change moves an edge in flight by at most one LSB whatever the order or skew of the bits.
     - deskew bench stepping 24/23, 16/15, 8/7 and 1/0 at eight phases with 50 ps of bit skew in both orders: shortest clk pulse 460, 442 and 464 ps at tt, ss and ff. The deskew bench steps every code 0 to 31 and back with rxdiv running and the bits skewed in both orders: ``deskew_lost_counts`` is 0 at tt, ss, ff and the four crossed corners: covered.
   * - DR15
     - high
     - Codes are fixed at bring-up, while the clock path (clkrx, spine, dly, local buffers, about 2 ns at tt) is far longer than the data path (the preamp, about 0.1 ns). At tt process, going from 1.89 V and -40 C to 1.71 V and 125 C moved clkrx by 69 ps (369 to 438 ps) and dly's code-0 delay by 291 ps (1464 to 1755 ps), with the LSB growing from 20.5 to 24.8 ps, so the sampling point moves by about 0.8 UI at code 16 against a margin of about 0.2 UI a side.
     - Drift is tracked after bring-up (on the idle spare, or by short PRBS7 bursts once the spare is used) and all codes are stepped accordingly; a case is trained at one supply and temperature and run at another.
     - clkrx and deskew benches at tt with ``--at vdd=1.89 --at temp=-40`` and ``--at vdd=1.71 --at temp=125``: the case holds. Logic bench cases ``drift_idle_spare`` and ``drift_after_repair`` (trained at 1.89 V, -40 C, ramped to 1.71 V, 125 C over 6 tracking intervals, no payload error): covered.
   * - DR16
     - medium
     - The plan did not say whether repair substitutes the spare for the failed lane or shifts the lanes towards it, and all 17 lanes carry the same PRBS7 in the same UI, so a host that shifts while rx_logic substitutes (or a remap that was never written) passes VERIFY with payload scrambled over several lanes.
     - Repair substitutes: the spare carries the failed lane's data and only that lane moves. In VERIFY each logical lane gets its own PRBS7 seed ahead of the remap, and each de-mapped lane is checked against its seed.
     - Logic bench cases ``shifting_host`` and ``remap_lost``: both end in LINK_FAIL with cause VERIFY: covered.
   * - DR17
     - medium
     - The receiver rows test input common mode at 0.3, 0.9 and 1.5 V only, while at ss, 1.71 V and -40 C a PMOS pair fades above about 0.46 V and an lvt NMOS pair is fully on only above about 0.7 V, so gain could collapse between them unseen.
     - rxpre runs both pairs at low current density with long tails, so their ranges overlap. At ss, 1.71 V and -40 C the PMOS pair keeps half its current up to 0.765 V and the NMOS pair has half from 0.659 V; gain stays at or above 4.69 on a 20 mV grid.
     - rxpre bench over 0.3 to 1.5 V in 0.1 V steps, with the project's rows ``rxpre_gain_cm`` and ``rxpre_bandwidth_cm`` at every corner and at -40, 27 and 125 C: covered. The rx bench at 0.3, 0.9 and 1.5 V, every corner, -40 and 125 C, with 8 mismatch samples at tt (the locked rows): covered. The 0.1 V sweep with mismatch (``make rx-sweep``) has not been run (``rx_sweep``).
   * - DR18
     - high
     - The lane's bit compare let each of the eight demux slots take any bit position and its own word lag. With qe0 and qo0 swapped and qe2 one word late, PRBS7 over 144 bits reported 0 errors, so a demux ordering fault or a setup slip that costs one slot a word passed every PRBS row.
     - Serial bit n of a byte comes from even q0, odd q0, even q1, odd q1, even q2, odd q2, even q3, odd q3 (n = 0 to 7), and one word lag serves all eight slots.
     - ``tests/test_measure.py``: the scrambled word of the failing case (144 bits) gives at least 20 errors, one slot a word late and the odd half in reverse order both count errors, and a clean stream finds its common lag: covered.
   * - DR19
     - high
     - The preamp bench loaded each output with one 5/0.15 um device per slicer, while each slicer input carries a 10/0.3 um pair device and a 3.5/0.3 um kickback device. With both real slicers clocked on complementary edges the old sizing reached 1.12 GHz at ss, 125 C (1.34 GHz at tt), against the 1.4 GHz row and the sampling budget.
     - The bench carries the lane's two slicers, clocked at 1 GHz from 50 ohm through a local buffer, and the lane's route loads. .ac and .noise hold one slicer evaluating and one precharging, both ways, and take the worse; a clocked 1.4 GHz transient backs them. The preamp load became 1.39 kohm to vdd with 3.1 kohm across the outputs, with larger tails (1.125 and 0.65 mA). Least bandwidth 1.54 GHz (ss, 125 C), least gain 3.32 (ff, 125 C), at 6.46 mW (tt) against the plan's 5 mW.
     - ``rxpre_gain_cm``, ``rxpre_bandwidth_cm``, ``rxpre_clocked_rolloff`` and ``rxpre_clocked_agreement`` at tt, ss, ff and -40, 27, 125 C: covered. ``rxpre_gain_crossed`` and ``rxpre_bandwidth_crossed`` at the crossed corners, outside CI (``benches/crossed.toml``): met once.
   * - DR20
     - high
     - The driver's pulse sources worked in triode: at ss, 1.71 V, -40 C, vdd - v(top_pulse) was 10 mV at least and 0.10 V on average over the pulse, because top_pulse charged to vdd between pulses and dumped into top. Ia was set by the switch, the pulse width spread 89 to 210 ps, and the common mode over PRBS7 reached 1.042 V at ff, 125 C. The headroom figure read the main source, into 100 ohm only.
     - Both pulse legs are saturated copies at l = 1, each steered by one pair between the bridge and a common dummy node (about 400 ohm, tied to bot through about 1 kohm), so neither source leaves saturation between pulses. The width comes from a starved delay biased from the reference. The driver bench prints the headroom across each pulse source over its own pulses (least and mean, into 100 ohm and into the long route), the conduction time and Ia/I.
     - ``driver_vcm_prbs_low`` and ``driver_vcm_prbs_high`` at tt, ss, ff and -40, 27, 125 C: met (0.809 to 0.985 V). Ia/I is 0.54 to 0.59. The conduction time (79 to 176 ps, over 150 ps at ss, -40 and 27 C) and the least pulse-source headroom (0.106 V against 0.25 V at ss) stay open as ``txdrv_pulse`` in the pending list.
   * - DR21
     - high
     - With pce = 1 the far-pad eye on the long route was at most 13 mV better than with pce = 0, and worse at ff and at 125 C, so the pre-charge pulse did not pay for its power.
     - The steered, reference-timed pulse of DR20 acts as a transition boost. A project row holds the far-pad eye gain of pce = 1 over pce = 0 at or above 0.
     - ``driver_pce_gain`` at tt, ss, ff and -40, 27, 125 C: met at eight of nine points (2.5 to 31.3 mV), missed at ff, -40 C (-2.8 mV) and listed in the pending list. A pulse of about 0.7 I gained 9.5 mV there but raised the PRBS7 common mode to 1.010 V. The model bench prints the long route's margin with pce on and off at rx_logic's code: 0.715 and 0.728 UI at tt, 0.746 and 0.709 at ss, 0.702 and 0.659 at ff, so at tt the pulse did not yet pay in the model margin, while the model's pad eye was 61 to 83 mV larger with it on at every corner. After DR31 and DR32 the row is met at every point (20.9 to 44.8 mV), and the model's margin with the pulse is DR37's.
   * - DR22
     - medium
     - The slicer clocks' duty error was 2.29% at ss in the lane (0.046 UI, over the 0.04 UI that the sampling budget allows for clkrx and the clock lane's txser together). clkb was the inverse of a single-ended spine, and one code serves both slicers, so deskew could not remove it.
     - dly corrects each output's duty with its own integrating loop (an RC average against vdd/2 from a divider), which steers a stage after the line for clk and the first inverter of the split's true side for clkb. The lane deck holds the loops at their settled levels until 13 ns and compares and measures from 35 ns, where the window's duty and pad eye agree with a run that waited 60 ns.
     - ``deskew_duty`` (0.43, 0.78 and 0.64% at tt, ss and ff with a 48% clock into the line at the lane's loads) and ``lane_clock_duty`` within 1% at every corner (0.38% in the lane at ss): covered. At the crossed corner ss_cold the deskew bench gives 1.67%, listed as ``deskew_duty_ss_cold``.
   * - DR23
     - medium
     - CI took 37 and 43 minutes, mostly the lane at ff, which repeated 20 ns of the lane in a pre-run, loaded the models again for each of its decks and used the slower solver.
     - The code comes from rx_logic's training on the corner's model, so the pre-run and the delay deck are gone. The model's characterisation runs in at most two ngspice sessions at once, and the lane deck uses ``.options klu`` with the 10 ps step kept. Later the benches' work was cut further: dly's duty loops are held at their settled levels until the clock runs (lane deck 107 ns against 132 ns, rx deck 95 ns against 114 ns, the clock path sweep 12 ns earlier), the clock path transient and the rx deck use KLU, the driver bench runs one serializer and driver copy, and the logic bench's lane model and harness cost 49% less CPU time. Then the lane bench characterised only its one driver setting, the model's driver settings shared one serializer, and the clock path's codes were held 4, 5 and 3 ns at tt, ss and ff, without the demultiplexers.
     - The README's CI time. The lane bench at ss took 18 minutes (model 8.5 minutes) in the first run after the repair, but the CI run as a whole took 47 minutes with the benches added since, 58 minutes after the later cuts on a machine that then ran 1.7 to 2 times slower, and 51 minutes after the last, with the lane bench at 19.5 to 23 minutes against 26 to 31; the same work took 35 minutes in a later run on a faster machine. After these three attempts the 30 minutes were not met. The CI run after DR30 to DR42 took 19 minutes, with the runs' wall times adding up to 146 minutes on a machine free of other work, where the unchanged benches ran 2 to 4 times faster than in the 51-minute run: met in that run. After txdrv was drawn and returned to the benches as its extracted netlist, the CI run took 56 minutes, and ``ci_time`` is listed again.
   * - DR24
     - medium
     - The route's R(f) = Rdc + Rs sqrt(f) applied the fitted skin term from DC. At 10 MHz it added 0.40 ohm/mm to the long route's 0.43 ohm/mm, where the skin depth (20.9 um) exceeds the 5 um strip, so the long route lost 0.93 dB more at 10 MHz than its DC resistance, and a run of equal bits was still 10.8% short of its DC level after 16 bits.
     - R(f) is the internal impedance of a slab carrying current on both faces: Rdc below the onset (skin depth equal to half the thickness) and growing as sqrt(f) above it. The strips became 2.5 x 16 um (long) and 1 x 6 um (short) at the same Rdc, with onsets at 68 and 484 MHz, and Rs was refitted for 7.000 and 2.000 dB at 1 GHz. A run of equal bits on the long route now settles within 1% in 8.7 bits.
     - ``tests/test_channel.py``: the 10 MHz loss within 0.05 dB of the DC resistance's own loss, the skin term within 1% of Rdc below the onset, the sqrt(f) slope above it, and settling within 16 bits on both routes: covered.
   * - DR25
     - high
     - TRACK moved every lane by the spare's code change, but a code's delay is the code times an LSB that drifts (about 19 ps cold to 26 ps hot at tt). A lane at code 28 with the spare at 16 ends 84 ps (0.17 UI) off centre after the drift, and the 1e-12 margin falls from 0.39 to about 0.05 UI.
     - Each lane keeps its sampling point in ps, and its code becomes the point less the clock path's delay now, over the code size now, one step a word clock.
     - Logic bench case ``drift_idle_spare``, lanes spread over codes 4 to 28, ramped cold to hot: covered.
   * - DR26
     - high
     - A lane placed near code 4 needs its clock 128 ps earlier when hot, which is code -0.9, so TRACK raised DRIFT_FAIL although the same sampling point exists one UI away (code 18 with a slip).
     - A lane whose code comes near either end of the line (DR62) is re-centred through the spare: the spare duplicates the lane, the de-map takes the spare, the lane walks one UI with a one-UI slip, is checked against the spare's copy over 64 words and is mapped back. DRIFT_FAIL is raised only with no idle spare.
     - Logic bench case ``recentre`` (a lane trained at code 4 is re-centred with no payload error): covered.
   * - DR27
     - high
     - Once the spare carried data, or was dead, TRACK used dlyring, which the plan stopped outside SWEEP, and the ring held only dly, not clkrx's buffers.
     - dlyring holds a dly and a copy of clkrx's CMOS buffer chain and is counted every 4,096 words in TRACK. clkrx's comparator drift (about 0.07 UI) is carried in the sampling budget.
     - Logic bench case ``drift_after_repair`` (tracking from dlyring after a repair): covered. A ramp with a dead spare is not run. dlyring bench: the ring at codes 0, 16 and 31.
   * - DR28
     - medium
     - The management path had no settle time and no time-out, so VERIFY's first words compared TRAIN data against the seeds, a path that never answered hung bring-up, and a host left remapped failed VERIFY.
     - Eight words of settle after each ack, a 512-word time-out ending in LINK_FAIL with cause HOST, and every bring-up first writes TXMODE = TRAIN and an identity remap.
     - Logic bench cases ``late_ack`` (400 words) and ``no_ack``; bring-up of 1938 word clocks printed from ``clean_tt``: covered.
   * - DR29
     - medium
     - 1 GHz is exactly 20 refclk periods, so a refclk synchroniser on the spine samples it at one phase, and a running clock could end in CLOCK_FAIL.
     - The word clock is divided by 8 in its own domain and that toggle is counted on refclk. refclk never samples the spine.
     - Logic bench case ``refclk_exact``: covered.
   * - DR30
     - high
     - Cp did no pre-charge. It took 53 to 90 fC of the top pulse leg's 233 to 249 fC during the pulse and returned 46 to 51 fC over the next bit, so the boost peaked about 200 ps after the pads crossed and left +31 mV at the next edge. Over the transition it gave -5.5 fC at an isolated edge and 19 to 27 fC at a 1010 edge, against the 98 to 120 fC each pad needs. With Cp's switch held off the pulse's far-pad eye gain was +58.7 mV at tt, 27 C and +38.0 mV at ff, -40 C, against +11.1 and -2.8 mV with it.
     - Cp's switch has a gate line of its own (``cp_on``), which the driver bench holds off through a resistor to measure the eye with Cp out. The skewed bridge gate drivers were kept, because balanced drivers leave a gap in which the main current charges Cp, and the pulse was moved ahead of the crossing. Cp still takes charge over the transition: each pad takes about 71 fC over its 20% to 80% window and the main current alone delivers about 67 fC there, so Cp can give charge only with an edge under about 20 ps and no pulse current in it. A stronger bridge, a shorter pulse and pulse legs switched into the pads were tried and each lost the pulse's eye gain or a common-mode row.
     - Driver bench ``cp_charge_fc`` (row ``driver_cp_charge``, at least 10 fC) and ``far_eye_cp_out_mv`` at every corner and temperature: not met, -18.6 to -0.3 fC, and Cp costs 10.8 to 46.5 mV of far-pad eye. Listed in ``signoff/pending`` with the attempts recorded in the driver notes.
   * - DR31
     - high
     - The pulse reached the bridge after the pads crossed, and its legs were 50 to 60 ps apart: the bottom leg started -1 to +35 ps after the near-pad crossing and the top leg 50 to 92 ps after it. Each edge put 233 to 249 fC into top and took 187 to 199 fC from bot, which moved the common mode.
     - Both legs switch on the two complementary outputs of one pair of AOI22 gates, fed from the bridge drivers' first stage, and two inverters hold the bridge gate drivers back, so the pulse current reaches half height before the near-pad crossing.
     - Driver bench ``pulse_lead_ps`` (row ``driver_pulse_lead``, at least 0 ps): met, 85 to 122 ps. ``pulse_imbalance_pct`` (row ``driver_pulse_imbalance``, at most 5%): not met, 4.9 to 18.9%, listed in ``signoff/pending``.
   * - DR32
     - medium
     - The pulse legs drew current all the time. At tt, 27 C txdrv drew 6.36 mA (11.4 mW, 5.7 pJ/bit) with pce on against 4.12 mA off, because the top leg's 1.68 mA flowed always into a dummy path.
     - The dummy path is gone. Each leg's drain is switched into top or bot only while a pulse fires, its gate held at its bias, and the pulse sources are l = 0.5 devices on references of their own at about half the overdrive.
     - Driver bench ``power_3ma_mw`` (row ``driver_power_3ma``, at most 9 mW at tt): not met, 10.0 mW (7.8 mW with pce off), listed in ``signoff/pending``. The lane's energy per bit is recorded in the README.
   * - DR33
     - medium
     - Every internal driver net carried a flat 2 fF, although top and bot run across the source arrays to four switches, Cp and both pulse pairs, and top, top_pulse and cp_low carry wells or a plate.
     - Floorplan estimates from strap length at 0.2 fF/um and the kit's n-well junction and metal3 plate capacitance, put in before tuning: top 81 fF, bot 32, top_pulse 21, bot_pulse 12, steer_a and steer_b 20 each, cp_low 16, each bridge gate 10.
     - Every driver row on these loads: covered on the schematic. The extracted layout replaces them once the driver is drawn (``txdrv_layout`` in ``signoff/pending``).
   * - DR34
     - high
     - The model treated the preamp as linear. Its slicer waveform swung +/-3.5 V where the transistor node swings +/-0.93 V, its data preamp delay was 122.8 ps against the lane's 145 ps after single bits and 179 to 203 ps after runs, and its crossing spread at the slicer input was 0.189 UI against 0.300 UI, so it sampled 0.05 to 0.10 UI late and its 1e-12 width was about 0.11 UI optimistic.
     - The receive path (rxterm, rxpre and the slicers' load) is characterised at large signal in the model's drive session, with each driver into its route, and its responses by kind of edge are fitted by least squares over the edge pattern and 160 bits of PRBS7. The clock lane's receive delay is measured in the clock session.
     - Lane bench ``sample_phase_error_ui`` (row ``lane_sample_phase``, within +/-0.03 UI) and ``crossing_spread_ui`` for model and lane: covered.
   * - DR35
     - medium
     - Model inputs were typed into the code and not listed: the clock and host jitter, the clock-path deck's pad clock (+/-0.17 V at 1.12 V/ns where the lane's clock pad has +/-0.26 V at 1.8 V/ns), the data bias point, and the slicer's offset sigma and aperture.
     - The pad clock comes from a clock lane of transistors through the long route, the clock path's jitter from the clock lane preamp's noise over its slope, the aperture from clk's 20-80% edge at the corner, and the noise at 0 V input. The host clock jitter, the buffer jitter and the slicer's offset sigma are stated assumptions, listed in the model notes and the datasheet.
     - Model tests on each derivation, and the assumptions table: covered.
   * - DR36
     - medium
     - The model's pad eye was 15 to 17% above the transistors' at every corner (521.2 against 446.7 mVppd at tt), always on the same side, so the 20% agreement rows passed with little room over a systematic fault.
     - The term was the characterisation load: into the long route the driver's near end swings to 1.04 V against +/-0.30 V into 100 ohm, and delivers 4.9 mA in the first UI after an edge against 6.6 mA. The driver is now characterised into its route with responses by run length.
     - Rows ``model_eye_height_agreement`` and ``model_eye_width_agreement`` and the tt run in the model notes: covered.
   * - DR37
     - medium
     - pce on and off were compared at rx_logic's code for pce on, and the 22 ps code step misplaces a setting by more than the width that the pulse adds.
     - Settings are compared by their 1e-12 eye width and by the margin at each setting's own best code.
     - Model bench ``width_1e12_long_ui``, ``width_1e12_long_pce_off_ui`` and ``margin_best_*``: covered. The pulse's own result is listed as ``model_pce_margin`` in ``signoff/pending``.
   * - DR38
     - high
     - A lane that failed in DATA went unreported. Lane 5 stuck at 0 after TRACK gave 12,682 wrong payload words while STATE read TRACK with no cause, link_up and payload_valid stayed high, and the spare sat idle, because TRACK checked the spare and dlyring and never the data lanes.
     - While the spare is free it shadows each mapped lane in turn (the host duplicates that lane onto it) and rx_logic compares the two, so a lane that fails with transitions is found within 18R + 3,178 word clocks (3,718 with a 16-word management path). Payload is scrambled with each logical lane's seeded PRBS7 folded with 0x00FF, ahead of the remap, and every lane that feeds the de-map must show a 1, a 0 and a lane clock edge in each 16-word window, else it fails with cause STUCK. A free spare takes it within 2R + 90 word clocks, and with no free spare LINK_FAIL names it within 59. A lane that returns random bits while the spare carries another lane is not detected, and stays listed in ``signoff/pending``.
     - Logic bench cases ``fail_in_data_tt`` (repaired, no payload error after), ``fail_in_data_spare_used`` (LINK_FAIL naming lane 5), ``clock_stop_spare_used`` and ``dead_in_data``: covered.
   * - DR39
     - high
     - SWEEP's count window opened three words early (PIPE = 5 where 8 was needed), so the checker still counted the previous code's errors and each lane lost the first passing code reached from a failing one. At the ss step a 6-code eye read 4, exactly MIN_RUN.
     - The latency from a code step to the checker (dly, slicer, demux, FIFO, gearbox, checker) is derived once in the logic notes as 6 words. The window opens one word after it and closes one word before the next code arrives (SETTLE 4, PIPE 5), and the bench's lane model now carries the demux's 2.17 ns.
     - Logic bench cases ``pass_map_tt`` and ``pass_map_ss`` (every lane's swept pass map equal to the lane model's, exactly; PIPE 3 and 7 fail them): covered.
   * - DR40
     - medium
     - tx_logic released rst_n asynchronously into its word and serial clock flops, and rx_logic's link reset was decoded from a 2-bit state whose WAITING to RUNNING step changes both bits, so it could glitch through CLOCK_FAILED.
     - A reset synchroniser in each clock domain of tx_logic. clock_failed and the CLOCK_WAIT and run levels that cross to the word domain are flops.
     - Logic bench case ``reset`` (fails on any X or Z at an output): covered. The flow's lint is not built yet (``flow`` in ``signoff/pending``).
   * - DR41
     - medium
     - rx_logic mapped to 41,149 sky130hd cells (0.39 mm², 44% flops), because the run scan, the word shifter and the code arithmetic were repeated for 17 lanes, the frame search, bitmap look-ups, de-map and VERIFY compares were combinational over all lanes, and the register read indexed a 365-bit status word.
     - One run scanner, frame search and pass-map look-up step through the lanes, each lane array is written through one port, words go straight from the FIFO read into three words of history, and the register read is a case statement. rx_logic maps to 24,818 cells (0.26 mm²) against the budget of 25,000, with the DR38 and DR43 logic included.
     - ``make cells`` (Yosys on the kit's sky130hd tt library): covered. The flow's cells and area are not built yet (``flow`` in ``signoff/pending``).
   * - DR42
     - medium
     - The lane bench discarded every figure when one block's energy was not positive (with 1010 data vdd_dmx averages -0.02 uA, and the ss run printed nothing although its 128 bits were error-free). The compare started at 35 ns, so the first 30 bits were never checked, and its search over word lags let a periodic pattern pass at any even lag.
     - Bits, eye and phases are measured before energy, and an energy within 5 fJ/bit of zero is a figure. A pattern that repeats inside the compared bits is reported as not comparable. The lane notes state which bits are compared and why.
     - ``tests/test_lane.py`` and ``tests/test_measure.py`` with a zero-energy block, a 1010 pattern and a repeated marker word: covered.
   * - DR43
     - high
     - In the scrambled DATA mode as first planned, a STUCK verdict during a shadow slot or the spare's eye search ended in LINK_FAIL with the spare available, because the spare counted as busy there. A host sending x^7 + x^6 + 1 PRBS7 as its own payload silenced a lane at 16 of 127 phases, because two shifts of one m-sequence add to another shift or to zero. A lane whose clock stopped passed the check, because its FIFO repeats its last four words. rx_logic had about 720 cells of room.
     - A free spare is one that is good and carries no failed lane. The repair waits for a step with no host request out, aborts an eye search (at most 31 words back), replaces a duplicate with one substitute write and finishes a re-centre (bound R + 187). A stuck spare that carries a sound lane is released. A fixed word 0x00FF is folded into the scrambler on both sides. Bit 1 of each FIFO's write pointer passes two flops into the core domain and counts as the lane's clock edge. VERIFY checks the descrambled word, so the two share their XORs.
     - Logic bench cases ``fail_in_data_shadow``, ``fail_in_data_search``, ``fail_in_data_recentre``, ``spare_stuck_in_shadow``, ``prbs_payload`` and ``clock_stop_spare_used``; ``tests/test_logic_scrambler.py``; ``make cells`` (rx_logic 24,818): covered.
   * - DR44
     - high
     - On the extracted driver the pulse fired before the bridge flipped, and Cp turned what was left of it into a late tail. In the driver bench at tt, 27 C (extracted layout) each leg delivered all of its charge (311 fC top, 437 fC bottom) before the near-pad crossing, so the pad overshot in the old bit's direction (403 mV against 299.5 mV settled) and crossed 4 ps later than with pce off. Cp was then recharged from the main current after the flip, which took about 193 fC from the pads between 0.15 and 0.85 ns, and returned it over the next 1 to 3 ns as a low-pass tail. In the transistor lane at tt (lane deck, extracted txdrv) the crossing spread at the slicer input was 150 ps with pce on, 101 ps with it off and 106 ps with Cp removed, and the model's 1e-12 width at the slicer was 0.656, 0.749 and 0.728 UI, with the model's spread within 8 ps of the transistors' in each case. Halving the pulse legs left the spread at 154 ps. An ideal boost of 0.25 I for one UI after each flip (375 fC), injected into the route and the transistor receive path, cut the spread from 113 to 71 ps. The pulse-lead row, which has no maximum, passed throughout.
     - The pre-charge acts as an edge tap. The pulse source charges Cp off the bridge ahead of the edge, and Cp is joined across top and bot as the bridge flips, so its charge enters the pads in the new bit's polarity. The charge is differential, so the common mode holds, and Cp takes no charge from the pads after the flip. The size of the boost is chosen from the model. DR52, DR53, DR57 and DR58 revise its amount, timing and source.
     - Not built. The driver bench row for the charge delivered into the pads after the flip with pce on less pce off (DR52) and a model row for the long route's 1e-12 width at the slicer with pce on less pce off (at least 0.03 UI at every corner) do not exist yet, and the lane bench's crossing spread at the slicer input stands beside them. ``model_pce_margin`` in ``signoff/pending`` holds the narrower eye with the pulse on until then.
   * - DR45
     - high
     - rx_logic missed setup at the slow corner by 7.98 ns on clk_word over about 900 endpoints (flow bench, extracted at maximum RC). The worst path ended at lane 6's slip (status[187]). lane_index selected one lane's offset, code and slip through a 17-way multiplexer, compared, added, picked a bit of that lane's 32-bit pass map and wrote back, 30 to 35 cells within one 8 ns word. A multicycle exception cannot hold it, because FRAME and TRACK move lane_index and write in every word. clk_core missed by 0.18 ns, because one read pointer drove the selects of 136 multiplexers across the 17 FIFOs on a 0.69 mm² core.
     - The sequencer handles a lane in stages. The selected lane's state is fetched into registers, computed on and written back one word later, so lane i-1 is written while lane i is fetched, and products and run counts are registered. No timing exception stands in for the staging. Each FIFO has a read pointer of its own.
     - Logic bench, all 29 cases on the staged design: 0 failures, clean bring-up in 2,407 word clocks. Flow bench on the staged design (attempt 5 in the logic notes, Place and route): hold met at both corners, setup met at the fast corner and clk_core met, clk_word at the slow corner still missed by 0.387 ns after five attempts (``flow_setup_slack_slow`` in ``signoff/pending``): open.
   * - DR46
     - medium
     - After the flow rx_logic held 32,318 cells on a 0.69 mm² core against its budget of 25,000, while the README and the datasheet quoted the 24,818 cells of Yosys's mapping as within the budget.
     - The flow bench prints each top's placed standard cells, tap, fill and decap cells apart, and its core area. The documents quote that count.
     - Project row ``flow_rx_logic_cells`` (at most 25,000 placed standard cells) reads ``rx_logic_cells`` from the flow bench, which prints ``rx_logic_core_area_um2`` beside it: built, and 27,832 on the staged design (``flow_rx_logic_cells`` in ``signoff/pending``): open.
   * - DR47
     - high
     - The model bench stopped on a shut eye, because the data delay and the evaluation raised where no latency labelled every bit or no wall was found, although the width was already 0 for such an eye. A circuit slip that closed the eye therefore stopped the bench instead of failing a model row, and the fourth planted fault did not exist.
     - A shut eye is a figure, with width 0 and margin 0, and no code is trained for it.
     - ``tests/test_model.py``: ``test_data_delay_of_a_shut_eye_is_none``, ``test_shut_eye_gives_zero_width_and_margin`` (an inverted, a flat and a slow slicer input) and ``test_evaluate_gives_a_shut_eye_as_a_figure`` (the whole model on a route fit with ideal edge responses): covered. The fourth fault ``slicer_pair_long`` (``tests/faults/slicer_pair_long.patch``, the slicers' input pair and kickback devices drawn 3 um long in place of 0.3 um, far too long for the preamp to drive) fails ``model_margin_long`` with a margin of 0.000 UI at ss in the model bench's run on the fault's copy (model of the schematic blocks and extracted txdrv, one PRBS7 period): covered at ss. The slip was not run at tt or ff, and signoff's own run of the faults was not made.
   * - DR48
     - high
     - CI took 73 minutes on eight cores at the last landing, against 30. The flow bench alone took 53 and 21 minutes for its two tops on 4 cores, which comes to about 110 minutes on two cores before any simulation, against CI's limit of 120. The flow started about 22 minutes after signoff and ran its tops one after the other on every thread the machine had.
     - The flow bench is listed first, so signoff starts it first, and runs both tops side by side on a fixed share of threads (tx_logic on one, rx_logic on two). ``.ci/run`` prints its CPU minutes beside its wall minutes.
     - ``.ci/run`` prints its wall and CPU minutes, and the README's table of CPU minutes a bench is taken from a whole CI run. ``ci_time`` stays in ``signoff/pending`` until a whole run takes at most 30 minutes on eight cores and at most 200 CPU minutes. No whole run of the present design has been made: open.
   * - DR49
     - medium
     - On the short route the model drove the clock lane at the data lane's setting (0.6 mA, pce off), while the transistor lane drives it at 3 mA with pce on. The short route's lane printed no phase or eye agreement, and no document gave its figures.
     - The model's clock lane runs at its own setting (3 mA with pce on) on both routes, from a drive case of its own on the short route.
     - The lane bench at ss prints ``sample_phase_error_short_ui``, ``eye_height_error_short_pct`` and ``eye_width_error_short_pct``, held by the project rows ``lane_short_sample_phase`` (within 0.03 UI), ``lane_short_eye_height_agreement`` and ``lane_short_eye_width_agreement`` (at most 20%). Its run at ss (schematic blocks and extracted txdrv, 128 bits compared) gave -0.019 UI, 1.2% and 0.0%: covered.
   * - DR50
     - medium
     - The model's pad eye agreed with the transistors within 1% only at the long route's own setting. With pce off at tt it gave 418.7 mV and 0.825 UI against 438.4 mV and 0.900 UI, and with Cp removed it was 7.8% low. The driver's current came from isolated edges while the receive path was fitted by least squares over PRBS7, and the model chooses between settings (pce on or off, the short route's current) on these figures.
     - The driver's transition responses are fitted by least squares over the edge pattern and 160 bits of PRBS7, as the receive path's are, with each step ending at the settled swing so that 1010 on the clock lane does not drift (Link model, Driver).
     - The model bench prints the pad eye at each setting it compares. Against the transistor far pad of the drive runs (model bench at tt, lane bench at ss, extracted txdrv), the fitted steps leave 3.3% of height and 2.8% of width with pce off at tt, and every other setting within 1.2% (Link model, Pad eye agreement). The short route's agreement rows of DR49: covered. The cause of the remaining error with pce off was not found.
   * - DR51
     - high
     - A lane that returned random bits in DATA went unreported. With the spare idle, 1,000 words of random bits on one lane gave 1,002 wrong payload words with STATE at TRACK and no cause, within the shadowing bound of 3,718 word clocks. With the spare carrying a repaired lane, random bits on a second lane or on the spare itself gave 4,152 wrong words of 4,158 and were never reported. A stuck lane was found at 26 words and repaired at 58, but about 32 words left with payload_valid high after rx_logic's own verdict.
     - Every lane carries a check in its data that rx_logic tests all the time, for example a check word every N words at a stated payload cost, or the idle spare carrying the XOR of the data lanes. A lane returning random bits is then reported within at most 256 words whether the spare is idle or in use, and no word that rx_logic knows to be wrong leaves with payload_valid high.
     - Not built. The logic bench cases (random bits on a lane with the spare idle, with the spare in use, and on the spare while it carries a lane, each reported within the bound with no wrong word valid after the verdict) do not exist yet. ``data_check_spare_used`` in ``signoff/pending`` is the open item.
   * - DR52
     - high
     - DR44's fix asked 375 to 600 fC of a 1 pF Cp within half a UI through about 223 ohm (a time constant of about 223 ps at tt, 3 mA), so Cp had to be charged to 1.22 to 1.55 V against the bridge's 0.66 V. Once joined it would lift top to 1.46 to 1.63 V at a 1.71 V supply, leaving 0.25 to 0.08 V across the top source and as little above bot, while the landed driver already loses its common mode (0.742 V) when its sources leave saturation. The target was also two to three times DR44's ideal boost, which delivered 187.5 fC in its first half UI.
     - The boost is counted over the first UI after the flip, at least 250 fC (the ideal boost's range is 250 to 500 fC), shaped as Cp delivers it and chosen from the model. Cp was to be sized so that joining it leaves 0.25 V across the main source and sink at 1.71 V (about 2 pF needs 0.44 V of extra voltage for 375 fC). The exploration behind DR57 and DR58 found that a 1 pF Cp needs its charge source at or above vdd, and DR57 replaces this headroom rule, which the landed bridge already misses.
     - Not built. The driver bench row for the boost over the first UI and its figure of the least headroom across the main source and sink while Cp is joined, at 1.71 V, into the pads and into the long route, do not exist yet. ``model_pce_margin`` in ``signoff/pending`` holds the narrower eye with the pulse on.
   * - DR53
     - high
     - With 1010 data, and always on the clock lane (1010 at 3 mA with pce on), Cp has only the other half of each UI, less the switches' break and make, to recharge 250 to 600 fC. A pulse that runs into the previous join sends its current through Cp into the bridge in the old bit's polarity, as in DR44, and a pulse cut short makes the boost depend on the pattern.
     - Joining and recharging are complementary phases of one timing signal, break-before-make, each a stated share of the UI. No pulse current flows while Cp is joined.
     - Not built. The driver bench figures of the boost at 1010 (within 15% of the boost at an isolated edge) and of the pulse current while Cp is joined do not exist yet. ``model_pce_margin`` in ``signoff/pending`` holds the narrower eye with the pulse on.
   * - DR54
     - high
     - A staged sequencer that fetches lane i at word n and writes it back at n + 1 overwrites whatever another part wrote to that lane in between, in 2 of every 17 words. The lost write can be a re-centring slip, a runtime-check failure or a deskew step counted relatively. One LSB is 0.06 to 0.076 UI at ss, which takes the margin of 0.32 UI left after drift below 0.3 UI.
     - Each field has a write enable of its own and one writer. While a lane is in flight, the writes pending to it are forwarded to every reader (``rtl/rx_sequencer.sv``).
     - Logic bench cases ``drift_after_repair``, ``recentre``, ``fail_in_data_recentre`` and ``fail_in_data_tt`` on the staged design: covered.
   * - DR55
     - high
     - A runtime check would fail healthy lanes. A lane re-centred through the spare walks 17 to 23 codes through its eye walls, which gives about 6 to 8 words of errors and a one-UI slip. The host switches the spare at a word that rx_logic knows only within the management round trip, so the spare's first check block mixes idle PRBS7 with data. A verdict that reaches payload_valid through the sequencer's turn lets up to 18 known-wrong words out.
     - The host applies remap and TXMODE changes at check-block boundaries framed from a known word. rx_logic masks a lane's check while the lane is de-mapped and until the first whole block after the ack and its 8 words of settle, and a verdict gates that lane's payload_valid in the same word.
     - Not built, with DR51. The logic bench cases (re-centring and repair with the check running and no false failure, and the wrong words delivered after a verdict counted, which must be 0) do not exist yet. ``data_check_spare_used`` in ``signoff/pending`` is the open item.
   * - DR56
     - medium
     - Starting the flow first saves wall time, not CPU time. The simulation benches came to about 140 CPU minutes by their single runs and the flow to at least 74, because rx_logic's detailed routing is multi-threaded, so about 210 to 300 CPU minutes in all. A clean-clone CI run had used 294 CPU minutes before rx_logic's flow began. At 300 CPU minutes a two-core machine needs about 150 minutes, against CI's 120.
     - The CPU time is budgeted a bench from measured figures, and the budget is closed before the aim of 200 CPU minutes is claimed. The largest items are cut first, rx_logic's routing among them, and so is characterisation that a bench repeats. The short route's transistor lane rides on the lane bench's ss run (``lane/lane.py lane --short-at ss``), which saved the short route's own characterisation run (one clock session, one receive session and one drive case, about 9 CPU minutes at ss).
     - The README's table of CPU minutes a bench, from a whole CI run, and ``ci_time`` in ``signoff/pending`` until a whole run meets the limits of DR48: open.
   * - DR57
     - high
     - The main source and sink leave saturation on the long route. In the exploration with pce off at tt, vdd - v(top) and v(bot) fell to 0.213 and 0.235 V at 1.8 V and to 0.194 and 0.202 V at 1.71 V, 0.5 to 0.7 ns after a flip during a run, where the line's near-end swing peaks at about 1.1 V differential. The main current sagged to 2.0 to 2.2 mA for about 0.6 ns after each edge, a pattern-dependent current that the eye pays for. DR10's 0.25 V of headroom was judged into 100 ohm, and no row held it on the route.
     - The main source and sink keep their current on the long route at every corner and temperature, through devices of lower overdrive and less drop across the switches. The headroom is read on the route, not into 100 ohm alone.
     - Not built. A driver bench project row (the least main-source and main-sink current over PRBS7 into the long route, at least 90% of its settled value at every corner and temperature, with the least headroom printed beside it with the boost on and off) does not exist yet. ``model_pce_margin`` in ``signoff/pending`` holds the narrower eye with the pulse on.
   * - DR58
     - high
     - Joining a charged Cp as the bridge flips does put its charge into the pads in the new bit's polarity and removes DR44's tail. In the exploration a 2 pF Cp charged to 1.5 V with 50 ohm switches cut the crossing spread at the slicer input from 105.6 ps (pce off) to 86.8 ps, against 71 ps for an ideal 0.25 I over one UI. But a capacitor charged to a fixed voltage gives charge in proportion to that voltage less the bridge's at the flip, which depends on the bits before. It gave 592 fC after single bits against 316 to 357 fC after runs of three or more, the wrong way round for an equaliser, because single-bit crossings are already early. At 1010 it gave 1.35 to 3.6 times an isolated edge's charge into the long route, and only 1.04 times into the driver bench's pads, so a boost row judged into the pads would pass.
     - The boost is a defined charge, not a share of a voltage. For example, Cp can serve as the reservoir behind a device that defines the current and is steered into the bridge in the new bit's polarity for a fixed time after the flip, so Cp trades its charge at the edge but the pads receive the same charge after every bit pattern.
     - Not built. The driver bench figures of the boost into the long route after single bits, after runs and at 1010, each within 15% of an isolated edge's, do not exist yet. ``model_pce_margin`` in ``signoff/pending`` holds the narrower eye with the pulse on.
   * - DR59
     - medium
     - The drawn driver folded the 25 um reference into 5 um fingers and the setting legs into 7.25 and 7.5 um fingers. Through the narrow-width effect the 3 mA current rose by 6% (\|Vod\| 314.5 against 296.8 mV at tt, 27 C, extracted and schematic). A schematic folded the same way gave 314.7 mV.
     - The reference, the three setting legs and the delay bias's copy of ``ibias`` are 2.5 um fingers at l = 1, so each ratio is a finger count. The mid leg is 6 fingers (15 um against 14.5 um), which raises the 1.2 mA setting by 3%.
     - ``txdrv`` bench (``vod_3ma_drawn``) and driver bench (``vod_3ma``, ``vod_1p2ma``), extracted layout: covered.
   * - DR60
     - high
     - On the drawn driver the nets of the late lines carried 15 to 55 fF of wire against the 2 fF estimated, and the pulse lasted 293 and 341 ps at tt, 27 C against 158 ps on the schematic. With the first routing (70 fF on ``dp_d2``) the pulse stopped firing in the 1010 section. Widening the last stages alone left the middle stage's 1 um pull-down unsettled within a bit, so the pulse was lost at ss.
     - Spines stand over their own terminals. The starving devices are 64 um, the middle stage 4 um down and 18 um up, and the last stage 24 um down.
     - Driver bench, extracted layout (``pulse_ps``; the conduction time over 0.3 UI stays listed as ``txdrv_pulse``): covered.
   * - DR61
     - high
     - On the extracted driver the common mode over the PRBS spans 0.742 V (ss, -40 C) to 1.007 V (ff, 125 C), against 0.805 to 0.995 V on the schematic with estimated loads. The drawn loads moved the balance of the two pulse legs, whose charge now differs by up to 74%.
     - None found. A weaker hold-back of the bridge and a smaller bottom leg raised the low end to 0.773 to 0.796 V but pushed the high end to 1.014 to 1.053 V and cut the pulse's eye gain at ss, -40 C from 51.5 mV to between -14.4 and 11.2 mV. The attempts are in the driver note.
     - ``driver_vcm_prbs_low`` and ``driver_vcm_prbs_high`` in ``signoff/pending``: open.
   * - DR62
     - high
     - At ff, with UI_CODES 29, no lane near either end could be re-centred, so warming ended in LINK_FAIL.
     - The ends and the room for a move of one UI follow UI_CODES.
     - Logic bench case ``warming_fast``: covered.
