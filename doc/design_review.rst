Design review
=============

The plan was reviewed before design work by reviewers who took no part in it and had only the requirements
and the plan. They worked concrete cases through it by hand and reported only faults they could show.
A second reading of the plan added cases C1 to C4, a review of the first cut added findings F1 to F9, a review of the built macro added findings G1 to G7, and a review of the signed-off macro added findings H1 to H6. Each row gives the failing case, its severity, the fix
(or the reason for none) and the run that covers it. Rows of the project's own configuration are named
as in ``signoff/pregap.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With an NMOS output stage the OTA holds the mirror gate line near ground, so VRR ripple lands whole
       on the mirrors' source-gate voltage and the loop removes it only by A(f)/12. At tt, 3.3 V, 10 kHz
       that gives about 34 dB in all against 55 dB.
     - serious
     - Folded first stage with a VRR-referenced load and a PMOS common-source output, so the gate line
       follows VRR above the dominant pole.
     - psrr bench at every corner and temperature, with the VDD to VRR and VRR to VREF shares printed
       (rows ``psrr_prereg_10k``, ``psrr_core_10k``); ``stability_core``.
   * - R2
     - The controller's clock charge (about 0.5 pC per TCK cycle) drawn straight from VRR dips the rail by
       20 to 57 mV at 10 MHz, and VREF moves 0.7 to 3.6 mV against 0.5 mV.
     - serious
     - The logic runs from VRRD, VRR through about 200 kOhm with 50 pF of its own (10 us), and TCK is limited
       to 1 MHz.
     - testmode bench at 1 MHz at every corner, printing the VRR dip beside ``vref_disturb_mv``.
   * - R3
     - V_REF moves 12 times the OTA offset and 6.75 times the R2 tap error; with narrow R2 halves the
       3 sigma spread (5.5% to 8.2%) exceeds what a 92% R3 base can correct at a -3% corner.
     - serious
     - R3 base near 92.7%, wide interdigitated R2 halves, a mismatch budget of 4.5% at 3 sigma and a corner
       spread within 2.5%.
     - trim bench over 30 seeds (``trim_error``, ``untrimmed_spread``, chosen code per seed).
   * - R4
     - ngspice drops the res_xhigh_po body coefficient, so the pnp current stops being PTAT in silicon;
       centred in plain ngspice the box TC reads about 20 ppm/C but 50 to 62 ppm/C with the coefficient.
     - serious
     - The tc bench applies the coefficient at each temperature step and R2/R1 is centred on that figure.
       The sheet-resistance parameter of the kit cannot be altered in ngspice (see the design notes), so
       the bench scales every res_xhigh_po length instead.
     - tc bench at every corner with ``tc_ppm`` and ``tc_ppm_plain``.
   * - R5
     - A slew-limited error amplifier lets VRR peak near 3.9 V on a 10 us ramp to 5.5 V and sag 0.6 to 1.1 V
       on a 1 us step down to 2.4 V; no row read VRR during the ramp.
     - serious
     - Pass gate tied to VDD by a capacitor, slew boost, shunt clamp near 1.85 V.
     - ``vrr_peak_ramp``, ``vrr_peak_startup``, ``vrr_peak_step`` (at most 1.95 V) and ``vrr_min_step``
       (at least 1.35 V) in the main, startup and linestep benches.
   * - R6
     - With an adverse OTA offset the core's zero-current state holds until the legs carry 53 to 55% of
       nominal at -40 C, so a start-up that senses the gate line releases too early when cold or never when
       hot.
     - serious
     - The start-up releases on the pnp side against a CTAT reference, with hysteresis between 55% and 80%
       of nominal, and leaves under 1 nA.
     - slowramp and startup at -40 C and 125 C at every corner.
   * - R7
     - At ff, 125 C the taps sit at 0.24 V and the pfet_01v8_lvt pair leaves saturation against an NMOS
       mirror load, so the gain falls below 70 dB.
     - serious
     - Pair n-well on VRR and a first stage folded into NMOS cascodes.
     - OTA saturation margins in the core block benches.
   * - R8
     - The tap resistors, the OTA, the mirrors and R1 give about 220 uVrms from 10 Hz to 100 kHz against
       100 uVrms; more capacitance breaks start-up time and more current breaks the supply current.
     - minor
     - None within the binding rows. The row is a stretch row, printed with its figure.
     - noise bench at every corner; res_xhigh_po makes no thermal noise in ngspice (see the design notes).
   * - R9
     - A tester holding TEN high through power-up leaves the flip-flops in an unknown state; TEN rising near a
       TCK edge can misframe every later word.
     - minor
     - VRR_OK also resets the controller; TEN must rise only while TCK is low.
     - ``tenup_mux_off`` and ``tenup_pin_trim`` on transistors; the logic bench's cases with TEN high through
       power-up and TEN rising 5 ns to 495 ns either side of a TCK edge (``logic_bench``), and the reset test
       (``logic_reset``); recovery and removal from TEN and VRR_OK in the flow (``flow_setup``, ``flow_hold``).
   * - R10
     - Open TRIM inputs float to mid-rail and each draws tens of uA from VRRD.
     - minor
     - Weak long-channel pulls give code 16 when the pins are open.
     - the controller wrapper's pulls; the main bench with open pins is a run outside CI.
   * - C1
     - With TEN high at power-up, VRR_OK rises when VRR is up while VRRD lags by the 10 us filter, so reset
       ends before the flip-flops can hold a state.
     - serious
     - VRR_OK senses VRRD itself, with a rising threshold between 1.20 V and 1.40 V.
     - ``tenup_mux_off`` and ``tenup_pin_trim`` at every corner, -40 C and 125 C.
   * - C2
     - Only the tc bench corrects the resistor coefficient, so start-up time, PSRR, stability and the model
       are judged with resistors about 11% too low when cold and 12% too high when hot.
     - serious
     - The tc and model benches scale every res_xhigh_po length at each temperature, in the macro and in the
       model's block runs. The plain decks cannot, because
       ngspice drops the coefficient and the kit's sheet-resistance parameter cannot be altered. The macro's startup,
       psrr and stability benches were run once with scaled lengths outside CI (see F9). Still open for the
       plain decks of the macro.
     - ``tc_trimmed``, ``tc_plain`` and ``model_agreement``; the rest is listed in ``signoff/pending`` under
       ``resistor-tc``.
   * - C3
     - At ss, -40 C, standard 1.8 V transmission gates on VRR/2 (0.73 V) and VEB (0.8 V) are nearly off, so
       the tester cannot observe those nodes.
     - serious
     - Low-threshold devices in those gates, and a second VRR/2 divider switched in while it is selected.
       At ff_hot the pin first missed both nodes, a solver artefact in the controller (see F8).
     - ``testmode_half`` and ``testmode_veb`` at every corner.
   * - C4
     - An allowed VRR dip to 1.35 V on a falling supply step drops VRR_OK and loses the test word.
     - serious
     - VRR_OK falls below 1.25 V only, with at least 0.1 V of hysteresis, sensed on the filtered VRRD.
       The bench first read V_REF before it had recovered from the pin (see F8).
     - ``step_keeps_test_word`` and ``step_keeps_selection`` in the linestep bench.
   * - F1
     - The OTA's input offset (3 mV to 4.4 mV by the kit's constants) and the 8 x 8 um legs (about 1.5%) spread
       the untrimmed V_REF with a sigma of 8.5% to 10%, wider than the trim range of about 7.6%.
     - serious
     - Input pair of four 13 x 15 um lvt units a side, long degenerated load and folding sinks (0.60 mV sigma
       over 30 samples); legs of 16 x 16 um with res_xhigh_po source resistors (0.28% to 0.38%). The taps stay
       at mid-point and N stays 8.
     - benches/blocks/ota_offset.sp and core_legs.sp over 30 samples; ``trim_error`` and ``untrimmed_spread``
       over 30 samples, with the chosen code per sample.
   * - F2
     - The stability bench opened both loops at once, so each loop was read with the other's load moved.
     - serious
     - Tian's double injection at the OTA output and at the pre-regulator's sense line, one loop at a time with
       the other closed, and a closed-loop step per loop.
     - ``stability_core``, ``stability_prereg``; ``prereg_step_overshoot`` and ``core_step_overshoot`` (loopstep).
   * - F3
     - The core's start-up detector sensed the node that its injection fed, so cutting the injection could re-arm it.
     - serious
     - The detector compares a quarter leg of its own with a sink from the bias, with a second sink while
       starting, so neither the injection nor the test pin loads the sensed node.
     - ``core_start_transitions`` (slowramp) and ``start_core`` at every corner, -40 C and 125 C.
   * - F4
     - Flicker noise of the short NMOS folding sinks gave about 1 mVrms at V_REF.
     - minor
     - 24 x 20 um degenerated sinks and a filtered output-sink gate; the noise bench also prints the density
       at 10 Hz and 1 kHz. The 100 uVrms stretch row is still missed (about 200 uVrms).
     - ``noise`` (stretch).
   * - F5
     - A 2 um trim segment held a negative-resistance equilibrium of res_xhigh_po, with V_REF below zero.
     - serious
     - Every trim segment is built from 8.41 um units of the base's width, series segments as single runs,
       and the core's solver junctions are gone.
     - ``tc_trimmed``, ``trim_error`` and ``start_core_mismatch`` at every corner and sample.
   * - F6
     - Operating-point benches did not check which state they found.
     - serious
     - Every operating point is a transient one from a supply step (300 us), and each bench prints V_REF there.
     - ``stability_state_core``, ``stability_state_prereg``, ``psrr_state``, ``noise_state``, ``line_state``.
   * - F7
     - CI took 75 minutes on 8 cores, with two 30-minute time-outs.
     - serious
     - TRIM4 pull-up as a poly resistor, power-up only where a row judges power-up, line regulation as a DC
       sweep, shorter transients with larger steps, tc by power-ups at each temperature.
     - the whole .ci/run timed on a clean clone (README).
   * - F8
     - At ff_hot the bit counter jumped on a falling clock edge, and a supply step seemed to lose the test word.
     - serious
     - The jump is a truncation-error artefact of the solver with the hd cells' latches; every run uses
       trtol = 2. The lost word was the bench reading V_REF before it had recovered from sharing its charge with
       the pin; the supply steps now come 750 us after the word.
     - ``testmode_half``, ``testmode_veb``, ``step_keeps_test_word`` and ``step_keeps_selection`` at every corner.
   * - F9
     - Hot and cold figures other than TC used the resistor without its coefficient.
     - minor
     - startup, psrr and stability were run once with scaled resistor lengths at both temperature ends
       (``make resistor-tc``), and the figures are in the design notes.
     - that run; ``resistor-tc`` stays listed in ``signoff/pending``.
   * - G1
     - After 20 us at 1.0 V with 1 us edges, at tt, -40 C, V_REF stayed near 0.2 V. Both pnps were off with
       the legs near 30% of their current, VA = VB, so the OTA saw no error, and the detector (a quarter leg
       against bias sinks) stayed released because it engaged again only below 22% to 29%.
     - serious
     - The detector compares VA with a replica pnp fed from the bias (a sixth of Q1's current once released,
       two thirds while starting), so it decides on whether Q1 conducts and injects into VA until it does.
     - ``brownout_restart`` at every corner, -40 C and 125 C; ``dead_state_restart`` in
       ``signoff/pregap_core.toml`` (the former detector also passes it, see the design notes);
       ``core_start_transitions``, ``core_start_residual``.
   * - G2
     - Start-up took 48 to 91 us against 50 us. At ss_cold, -40 C the rail reached its band at 32.5 us, the
       bias its current at 54 us, the folding stage woke at 56 to 61 us, and V_REF's filter (about 6.8 us)
       added about 30 us after the legs.
     - serious
     - The pre-regulator's start-up current is about 2.6 times larger, its VRR capacitor is halved
       (65 pF, 74 degrees of loop margin) and its reference filter is 0.4 pF, the bias start-up holds
       until the bias current flows and the output-sink filter hangs on a diode of its own, followers charge
       the folding sinks' gate while starting, and the VREF capacitor is four units, with the VEB leg's
       cascode gate filtered so that the test mode's disturbance does not grow.
     - ``startup_time`` at every corner and temperature, ``start_time_mismatch`` over 30 samples, the
       startup bench's milestones (``vrr_band_us``, ``bias_us``, ``release_us``), ``testmode_disturb``.
   * - G3
     - At ff_hot, -40 C a return from 1.0 V to 5.5 V lifted VRR to 1.98 V, because the pass gate, held about
       1 V under VDD by its capacitor to VDD, turned the pass hard on.
     - serious
     - The start-up's cut node G is held by its capacitor to VDD instead of VSS, so it follows a fast return
       and the start-up no longer pulls the pass gate down while VRR is low, and the clamp's comparator runs
       at the whole reference current so that it turns within a fraction of a microsecond.
     - ``brownout_vrr_peak`` at every corner, -40 C and 125 C, beside ``vrr_peak_ramp``, ``vrr_peak_startup``
       and ``vrr_peak_step``.
   * - G4
     - The output noise is 237 to 302 uVrms against the 100 uVrms stretch row. 89% of it is thermal, a white
       floor of 1.2 to 1.6 uV/rtHz up to V_REF's pole, half of it from the core's resistors and most of the
       rest from the OTA; a larger OTA current alone leaves about 190 uVrms.
     - minor
     - None on the unbuffered output. The noise bench prints each block's share, and three recorded attempts
       (design notes) show that 100 uVrms needs about 243 pF on VREF with a buffered start-up path, which is
       the buffered, filtered output planned beyond the specification. The stretch row stays printed as missed.
     - ``noise`` at every corner with ``noise_core_resistors_pct``, ``noise_ota_pct``, ``noise_core_pnps_pct``
       and ``noise_bias_pct`` beside it; the three attempt runs in the design notes.
   * - G5
     - The OTA's output-sink filter capacitors were NMOS devices with their gate near threshold at NK, so the
       filter's value followed NK's bias.
     - minor
     - The capacitors are PMOS devices in accumulation (gate on NK, well and diffusions on VSS), which hold
       their value from 0.5 V to 0.9 V at every corner.
     - ``ota_filter_corner`` from benches/ota_filter.sp at every corner.
   * - G6
     - The datasheet allowed a 10 nA load that moves V_REF by 0.5% to 0.6%, and named no leakage limit for the
       tester channel, whose leakage moves V_REF while VREF is selected.
     - minor
     - The datasheet says that the trim holds for the load present during trim, gives V_REF's shift per nA of
       load from the load bench, and limits the tester channel's leakage on TEST.
     - ``load_shift_10na`` and the load curve of the whole run, quoted in the datasheet.
   * - G7
     - The datasheet's curves were drawn by about 400 lines of hand-written ImageMagick drawing code.
     - minor
     - scripts/datasheet.py draws every curve with matplotlib, which ``make datasheet`` installs from a pinned
       requirements file, and adds V_REF's noise density.
     - ``make datasheet`` after the whole run.
   * - H1
     - At ff, 125 C, from 5.5 V with 1 us edges, 20 us dips to 1.3 V, 1.5 V and 1.6 V gave VRR peaks of 1.962 V,
       2.042 V and 1.957 V after the return, and 100 us at 1.5 V gave 2.466 V. In dropout the error amplifier
       drives the pass gate to ground, and the gate capacitor to VDD carries that drive across the return.
     - serious
     - A current limit on the pass device at any VDD. A one-finger replica of the pass is compared with a
       threshold set mostly by a resistor, and four times the excess lifts the pass gate.
     - ``brownout_vrr_peak`` and ``brownout_restart`` on a train of dips to 1.0 V, 1.3 V, 1.5 V and 1.8 V for
       20 us and 100 us, at every corner, -40 C and 125 C.
   * - H2
     - A power-up on a 1 us edge to 5.5 V at ss, -40 C took VRR to 2.21 V: the start-up charged the rail at
       about 4 V/us while the pre-regulator's reference was still starting, and the clamp let go when that
       reference overshot.
     - serious
     - The same current limit bounds the start-up's pass current, and 1 pF on the reference's output holds the
       clamp's threshold while the reference starts.
     - ``vrr_peak_edge``, a power-up on a 1 us edge to 2.4 V and to 5.5 V at every corner, -40 C and 125 C.
   * - H3
     - The OTA and the core carried a VBN port that reached no device, which LVS passes as a floating pin.
     - minor
     - The port is removed from both blocks, the top, the benches and the core's layout.
     - LVS of each drawn block with its port list (``pregap_core.toml``, ``pregap_ota.toml``).
   * - H4
     - The bias start-up and the OTA's boost feed drew about 195 nA once running at ff, 125 C on the macro's
       rail (280 nA at 1.85 V), over the plan's 0.2 uA for start-up currents.
     - minor
     - The bias start-up's pull-up takes its gates from VBNC, which is at VSS only in the zero-current state.
       The two currents are now 127 nA at ff, 125 C.
     - ``block`` bench of ``pregap_bias.toml``, which prints ``pullup_na``, ``boost_feed_na`` and
       ``start_left_na`` at every corner.
   * - H5
     - At the pass drain the pre-regulator loop kept 15 to 21 degrees. The bench's break at VRRS left XCC's
       path closed.
     - serious
     - Two more reference copies into each mirror input raise DB's pole.
     - ``stability_prereg`` and ``prereg_gain_margin`` at the pass drain.
   * - H6
     - The tc and model benches applied 1.7 times the card's resistor coefficient; the shipped model was
       2.4 mV off at 125 C.
     - serious
     - The length factor follows sky130_fd_pr's card; the bench also judges the shipped defaults.
     - ``model_agreement``, ``tc_trimmed``, tests/test_macro_deck.py.
