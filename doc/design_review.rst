Design review
=============

The plan was reviewed before any design work by readers who had no part in it and had only the specification and the plan. Each finding below was worked through a concrete failing case, and the plan was fixed before the blocks were designed. No requirement was eased. DR1 to DR11 come from that review. DR12 to DR17 come from a second reading of the plan, in which nothing was simulated; each was then run on the smallest bench that could show it, where the part exists.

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
     - Lane bench (demux clocked by rxdiv, never by the bench): covered. The rxdemux bench prints the setup margin at ss. The rx bench is not built.
   * - DR2
     - high
     - A minimum run of 8 codes cannot pass at ss (eye of about 0.45 UI at 38 ps steps holds 6 codes), so every lane would report DESKEW_FAIL.
     - MIN_RUN is a register with a default of 4.
     - Logic bench case on a slow-corner model: not built.
   * - DR3
     - high
     - A code jump removes up to 608 ps from one clock pulse, so a divider misses a count and the lane's framing moves by 2 UI.
     - Codes move one step per word clock. DIV_SYNC releases every rxdiv reset from one flop while all codes are 16.
     - Deskew bench stepping with rxdiv running, and the logic bench's step check: not built. See DR14 for the step itself.
   * - DR4
     - high
     - With no forwarded clock, rx_logic had no clock at all, so CLOCK_FAIL never rose and the bus was dead.
     - Bus, power-on reset and watchdog run on the free-running 50 MHz refclk.
     - Logic bench case with no forwarded clock: not built.
   * - DR5
     - high
     - A lane stuck at 0 passes the self-synchronising PRBS7 check, so a dead lane or a dead spare passes SWEEP.
     - A code passes only with zero errors and a ones count that fits PRBS7; a lane with no offset match in FRAME is a named failure.
     - Logic bench cases stuck at 0, stuck at 1 and dead spare: not built.
   * - DR6
     - medium
     - At ff the 31 steps span 1.02 UI, so an eye centred near code 0 shows as two cut-off runs and the longer run's centre is 0.13 UI off.
     - A run touching code 0 or 31 is cut off; with only cut-off runs the loop uses half the median complete-run width of the other lanes. The model margin is taken at the chosen code.
     - Logic bench split-eye case and model margin rows: not built. DR13 extends this case.
   * - DR7
     - medium
     - The short route's setting was chosen per corner, while the chip has one register value; at 0.6 mA, ff and -40 C the pad eye fell below the 80 mVppd receiver test.
     - One short-route setting for every corner, chosen by the model, with a transistor run at the corner of least margin.
     - Model bench and short-route lane run: not built. The short-route ladder is built and tested.
   * - DR8
     - high
     - The sampling budget did not close at ss once duty error between the slicers and centring error at both edges were counted.
     - Margin is twice the smaller distance to the bathtub walls over both slicers; clkrx duty within 1%, txser duty within 0.02 UI, centring error of one LSB, pad eye target 0.65 UI.
     - Lane bench prints the duty error of the slicer clocks: covered. Model margin rows: not built.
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
     - Logic and its bench: not built (``word_marker`` in the pending list).
   * - DR13
     - high
     - At ff one UI is about 28 codes of the built line (17.6 ps LSB) and the eye about 18 of them, so a complete run exists for fewer than half of the clock phases; the routes are alike, so every lane can be split at once, and the fallback then has no complete run to take a width from.
     - When no lane has a complete run, SWEEP takes the half-width from a measured code size (for example a replica line counted against refclk); a bench case splits all 17 lanes at ff.
     - Logic and its bench: not built (``split_eye_all_lanes``).
   * - DR14
     - high
     - In a binary line with each weight on its own stages, a one-code step from 15 to 16 can meet an edge already past the heavy load, so the edge arrives up to 14 LSB early and a clock pulse is lost. Shown at ss on the deskew bench (benches/dly.sp) with bit 4 placed first: one pulse grew to 1226 ps and another fell to 253 ps.
     - Every weight is spread evenly along the line, so any one-step change moves an edge in flight by at most one LSB whatever the order or skew of the bits.
     - deskew bench stepping 24/23, 16/15, 8/7 and 1/0 at eight phases with 50 ps of bit skew in both orders: shortest clk pulse 460, 442 and 464 ps at tt, ss and ff. Lost divider counts with rxdiv running: not built (``deskew_stepping``).
   * - DR15
     - high
     - Codes are fixed at bring-up, while the clock path (clkrx, spine, dly, local buffers, about 2 ns at tt) is far longer than the data path (the preamp, about 0.1 ns). At tt process, going from 1.89 V and -40 C to 1.71 V and 125 C moved clkrx by 69 ps (369 to 438 ps) and dly's code-0 delay by 291 ps (1464 to 1755 ps), with the LSB growing from 20.5 to 24.8 ps, so the sampling point moves by about 0.8 UI at code 16 against a margin of about 0.2 UI a side.
     - Drift is tracked after bring-up (on the idle spare, or by short PRBS7 bursts once the spare is used) and all codes are stepped accordingly; a case is trained at one supply and temperature and run at another.
     - clkrx and deskew benches at tt with ``--at vdd=1.89 --at temp=-40`` and ``--at vdd=1.71 --at temp=125``: the case holds. Tracking logic: not built (``drift_tracking``).
   * - DR16
     - medium
     - The plan did not say whether repair substitutes the spare for the failed lane or shifts the lanes towards it, and all 17 lanes carry the same PRBS7 in the same UI, so a host that shifts while rx_logic substitutes (or a remap that was never written) passes VERIFY with payload scrambled over several lanes.
     - Repair substitutes: the spare carries the failed lane's data and only that lane moves. In VERIFY each logical lane gets its own PRBS7 seed ahead of the remap, and each de-mapped lane is checked against its seed.
     - Logic and its bench: not built (``repair_seeds``).
   * - DR17
     - medium
     - The receiver rows test input common mode at 0.3, 0.9 and 1.5 V only, while at ss, 1.71 V and -40 C a PMOS pair fades above about 0.46 V and an lvt NMOS pair is fully on only above about 0.7 V, so gain could collapse between them unseen.
     - rxpre runs both pairs at low current density with long tails, so their ranges overlap. At ss, 1.71 V and -40 C the PMOS pair keeps half its current up to 0.765 V and the NMOS pair has half from 0.659 V; gain stays at or above 4.69 on a 20 mV grid.
     - rxpre bench over 0.3 to 1.5 V in 0.1 V steps, with the project's rows ``rxpre_gain_cm`` and ``rxpre_bandwidth_cm`` at every corner and at -40, 27 and 125 C: covered. The rx bench sweep with mismatch: not built (``rx_bench``).
