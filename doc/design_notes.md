# Design notes

Each entry is a failure met while designing Pregap, with its cause and the fix that was made.

## Kit and simulator

**res_xhigh_po loses its temperature coefficient.** A one-resistor run (w = 2.85 um, l = 100 um, 1 V) gave 13.9615, 13.9611 and 13.9641 uA at -40, 27 and 125 C, where the kit's card asks for a body coefficient of -1.47e-3/C at typical (-1.62e-3/C and -1.32e-3/C on the high and low resistor corners) and 2.7e-6/C^2. The body is a behavioural resistor, and ngspice ignores the model's tc1 and tc2 on such an element. The tc bench therefore scales every res_xhigh_po length with the coefficient at each temperature step.

**The sheet-resistance parameter cannot be altered.** `alterparam sw_sky130_fd_pr__res_xhigh_po_rs` reports that the parameter is not found, and a later `.param` of the same name is ignored, because the kit defines it with a GAUSS term that ngspice folds in while parsing. The tc bench scales the lengths instead, through a parameter of its own that `alterparam` can reach.

**res_xhigh_po makes no thermal noise.** A one-resistor .noise run gave 1.2 nV/rtHz for a 71.5 kOhm res_xhigh_po, against 34.4 nV/rtHz for an ideal resistor of the same value (only the contact heads are noisy). The noise bench adds a 4kT/R current across every res_xhigh_po from scripts/resistor_noise.py.

**Operating points of power-up decks.** The trim pin sources of the transient decks start at 0 V, so an operating point taken from them reads code 0 (V_REF 0.554 V instead of 0.602 V). The trim pin of code 16 carries a DC value beside its ramp.

**False solution during power-up.** With a largest step of 500 ns, the power-up with TEN high at tt, 125 C jumped within one step at 6.3 us (VRR at 0.32 V) to a state with the lowest trim node NT0 at -3.2 V and V_REF at -0.13 V, and stayed there; the test-mode bench at tt, 27 C ended with V_REF at -2.3 V the same way. With a largest step of 50 ns or 100 ns the same deck powers up to 0.598 V. Every power-up deck and the trim search now take at most 100 ns steps.

**Initial solution at -40 C.** The main bench at tt, -40 C stalled for over 10 minutes in the initial transient solution, with the supply at 0 V. Every power-up deck now starts from zero with `uic`, which is also the physical state before the ramp.

**Operating points land on false states.** A plain operating point of the macro at tt, -40 C, 2.4 V converged to VRR = 1.38 V and V_REF = 0.45 V with the power-good flag low, a state that a transient leaves at once, and three nodesets (VREF, VRR and the pre-regulator reference) did not help. A second operating point taken after a good one converged to VRR = -1.26 V, and a temperature step of the tc sweep to -40 C held R3's internal nodes at 2e9 V. Every operating point of the macro benches (psrr, noise, stability, loopstep, line) is now a transient operating point from a supply step (`optran 0 0 0 2u 300u 0`), and each bench prints the V_REF it found. The tc sweep powers the macro up at each temperature instead of taking operating points.

**Trim pin in operating points.** A PWL source with a DC value beside it still gave 0 V in the operating point under signoff's ngspice settings, so the operating-point benches read code 0. Those benches take their trim pins from benches/trim_pins_steady.spice, plain DC sources.

**Flip-flops flip on a falling clock edge.** With signoff's ngspice settings (ngbehavior=hsa) and the default trtol of 7, latches of the sky130_fd_sc_hd flip-flops changed state with no drive on a falling TCK edge, which framed the test words four bits late at ff_hot. The pass devices of those latches are special_nfet_01v8 devices, and the flips disappear with a smaller trtol, without hsa or with a standard nfet in their place, so they are a truncation-error artefact of the solver and not a circuit fault. With trtol = 2 the controller counted correctly over 96 clocks at tt, ss_cold and ff_hot with largest steps of 20 ns, 200 ns and 1 us, and every bench now runs with trtol = 2.

**Transient operating point too short.** ngspice keeps the last state of its operating-point transient as the operating point, with no settling check. With 80 us, the state at ss_cold, -40 C was still 4% low (V_REF 0.576 V against 0.601 V after a power-up ramp), and a transient started from it drifted to 0.601 V. With 300 us the operating point and the transient agree to 10 uV at ss_cold and tt.

**Temperature points not settled.** Powering up for 120 us at each temperature of the tc sweep left the -40 C point at ss_cold with the coefficient still moving (0.5950 V to 0.5965 V over its last 20 us), and the bench refused it. Each point now powers up for 200 us.

**Device names in the extracted core.** Magic renumbers the devices of an extracted cell, so a probe such as @m.xcore.xmisw[id] finds nothing once the core is drawn. The start-up injection is fed from a pin of the core's own (VINJ, tied to VRR in the top), and the stability bench reads its residue as the current of a 0 V source on that pin. Every inner net of the core carries a label, so probes and the resistor noise sources find it by its schematic name.

## Pre-regulator

**Compensation.** A PMOS pass device with a 15 uA load has a gain of about 40, so a dominant pole or Miller capacitor on the pass gate needs about 100 pF, and a Miller capacitor from the gate to VRR cut the rejection at 10 kHz to 18 dB. The compensation current is fed from VRR into the amplifier's low-impedance mirror node instead.

**Start-up overshoot.** A start-up that only pulled the pass gate down overshot VRR to 3 to 4 V, and its release mistimed into a relaxation oscillation. During start-up a 1:40 replica of the pass device bounds the pass current, and the bias resistor is cut once the reference runs.

**Amplifier bias against VDD.** A bias resistor from VDD made the gain-bandwidth vary 3.4 times over the supply range and left 34 degrees of phase margin at 5.5 V. The amplifier is biased from the reference current through an HV cascode.

**Clamp at low VRR.** The clamp comparator's mirror starved when VRR was low and switched the shunt on. Low-threshold mirror devices and a series device gated by the clamp tap fixed it.

**MOS capacitor pins.** Gate and drain were swapped in the capacitor instances (the pin order is d g s b), so VRRD had no C_D and did not lag VRR. The gate now sits on the net.

**HV mirror ratios.** Mirrors with width ratios in g5v0d10v5 devices gave 1.27 instead of 2, from the narrow-width effect. The mirrors repeat unit devices.

**Start-up latch.** The start-up is cut off by a switch whose gate G is lifted by the reference current. With G high and the reference dead nothing pulled G down, so an operating point at ss, -40 C, 5.5 V sat at VRR = 0.40 V, and a brown-out that stopped the reference would have stayed dead. A 5 MOhm resistor from G to the rail and a reference copy three times stronger re-arm the start-up whenever the reference current is missing.

**Second DC state with VRR at VDD.** Above about 5.1 V, impact ionisation in the reference pair (about 1 uA of substrate current at 4.4 V drain-source) lifted the reference with VRR, and an operating point at tt, 27 C, 5.5 V landed at VRR = 5.49 V. A divider tap at 0.15 VRR now pulls the reference down once VRR passes about 3.5 V.

**False operating points from res_xhigh_po.** The voltage coefficient of the kit's res_xhigh_po turns its body resistance negative at very high voltage, and operating points converged with divider taps at -2275 V or 1e9 V, or fell back to a transient operating point. Every resistor node that drives only gates got small junction devices to VSS and to the rail, in the pre-regulator and on the core's R2 and R3 strings (matched on both R2 halves). The core's junctions were later removed, once every macro operating point came from a transient (see the kit section); the pre-regulator keeps its own, which were not rechecked.

**Ramp overshoot and clamp oscillation.** The start-up left the pass device at about 70 uA at 5.5 V, and the clamp oscillated between 1.53 V and 1.89 V. A 0.15 pF capacitor from G to the pass gate lifts the pass gate in proportion to VDD when the start-up lets go; the ramp peak at ss, -40 C fell from 1.94 V to 1.80 V.

**VRR_OK glitch.** After that change VRR_OK went high for about 1.5 us with VRRD at 0.77 V to 0.97 V during a 1 ms ramp at -40 C, because the reference trails its current by 1 to 3 us. The first inverter of the flag is fed from the reference with 0.3 pF on its output, so the flag rises about 3 us after the comparator and cannot rise while the reference is dead.

**Loop break of the pre-regulator.** With the self-biased reference on VRR, the loop broken at VRRS read +19 dB with 180 degrees at low frequency: VRR also reached the error amplifier through the reference (about 60 mV/V), a path that the break left closed, so the bench measured a ratio and not the loop gain. The reference, its bias and the tap junctions were moved to VRRS, which the top ties to VRR. A break at VRRS still leaves XCC's path from VRR to the pass gate closed (next note), so the stability bench breaks the loop at VRRP, the pass drain, which the top also ties to VRR.

**VRR_OK over temperature.** Standard-threshold inverters failed below about 1.2 V at -40 C, and low-threshold ones leaked about 1 uA at ff, 125 C, enough to hold VRRD below the rising threshold. The first stages are low-threshold with long channels, the output stage standard.

**Pre-regulator mismatch against start-up.** VRR spreads with a sigma of 3.2% over 30 samples, mostly from the reference's small mirrors and 1:8 pair. A trial with a larger pair, a wider bias resistor and mirrors of two 8/20 devices in series gave 0.87% and 86 to 99 degrees, but the mirrors put about 8 pF on VBP, the reference no longer started during the ramp at ss_cold, -40 C, and VRR peaked at 2.36 V. A stronger kick made it worse (83.5 us), the first-cut mirrors with the other changes gave 2.35% with a 2.04 V peak, and halving the VRR capacitor read 99 degrees in AC at the VRRS break but oscillated in the transient. The first cut stays, and VRR's spread does not set a row.

**Slow rail at power-up.** In the startup bench at ss_cold, -40 C, 2.4 V, VRR first reached 1.45 V at 32.5 us, 22.5 us after the ramp. About 1 uA of start-up current could not pull the pass gate away from VDD against XCPG during the ramp, so VRR only began to rise at 15 us, and 133 pF then took about 14 uA. The start-up let go at VRR = 1.08 V, where the amplifier's tail behind XMBC was still starved, so VRR stalled for 5 us and then rose at the amplifier's slew limit (tail current over XCC, about 0.08 V/us). Four fixes were needed:

- The VRR capacitor is 65 pF. The 133 pF came from the bench that opened both loops at once. Tian's double injection at VRRS (which leaves XCC's path closed) with the core loop closed gives the pre-regulator 88 and 93 degrees at ss_cold, -40 C with 65 pF and 32 pF, and 95 and 99 degrees at ff_hot, 125 C, 5.5 V with 16 pF and with no capacitor, while the core loop keeps 74 to 81 degrees.
- XRS is 0.95 MOhm, which gives 1.4 uA to 4.6 uA of start-up current over the supply range.
- The four copies of the bias line that lift G are short devices (w = 3, l = 1). The 0.55 pF of gate of the old 12 x 4 um copies held VBH near VDD during a 0.55 V/us ramp, so the tail was dead until VRR had overshot.
- XCREF is 0.4 pF, and XCK 0.05 pF. Behind 0.8 pF, VREF trailed the reference current by about 3 us, so the amplifier took over while it still saw VRR as too high. The step of the old XCK (0.15 V at 5.5 V, 70 mV at 2.4 V) left the pass short of current right after the hand-over at 2.4 V.

With these, VRR enters its band for good between 12.5 us and 16.5 us at every corner and temperature (table below). The same runs settle V_REF in 73.2 us at ss_cold, -40 C against 90.6 us before, and the rest of that time belongs to the bias, the OTA and the core.

| Corner | Temp | VRR first at 1.45 V | VRR in 1.45 V to 1.85 V from |
|---|---|---|---|
| ss_cold | -40 C | 12.9 us | 14.3 us |
| ss_cold | 125 C | 16.5 us | 16.5 us |
| tt | -40 C | 11.6 us | 13.3 us |
| tt | 125 C | 14.7 us | 14.7 us |
| ff_hot | -40 C | 12.5 us | 12.5 us |
| ff_hot | 125 C | 12.7 us | 12.7 us |

The times come from the startup bench (`signoff sim signoff/pregap.toml startup --corner CORNER -j 2 --samples 0`) at commit d430711, rerun with VRR saved. The stability bench at the same commit, broken at VRRS, gives 74.0 degrees for the pre-regulator at ff_hot, 125 C, 5.5 V (47.9 degrees before) and 72.7 degrees or more for the core loop. With every res_xhigh_po length scaled by 0.795, the body coefficient at 125 C on the low resistor corner, the same bench at ff_hot, 125 C, 5.5 V gives 74.1 degrees for the pre-regulator and 72.7 degrees for the core loop.

**Compensation pole at DB.** XCC's current reaches the pass gate through DB, XMNF and the upper mirror, so XCC makes a zero at about 0.525 gm(XMA) / C(XCC) with the input pair and a pole at DB's conductance over C(XCC). With about 0.2 uA in each mirror input the two lay within a factor of 1.3. With the loop broken at the pass drain, the macro on the extracted blocks kept only 14.8 to 21.0 degrees at 118 kHz to 205 kHz, with 14.8 dB to 17.6 dB of gain margin (stability bench at commit d375422, every corner at 2.4 V and 5.5 V, -40 C and 125 C). Broken at VRRS, where XCC's path stays closed, the same bench had read 64.1 to 73.9 degrees in the whole run of commit fcf352a. In a macro without the controller and mux (extracted blocks, tt, 3.3 V), a 10 uA load step on VRR dipped the rail by 163 mV and rang with successive extremes in a ratio of 0.58, and VRR's output impedance peaked at 50 kOhm near 160 kHz, 3.2 times that of its 64 pF.

Each mirror input now takes two more reference copies from VBH (XMEA1, XMEA2, XMEB1, XMEB2), and the four NMOS and two PMOS mirror devices are 8 um wide, so that DB carries 2.5 reference currents in weak inversion. The loop keeps 59.9 to 63.4 degrees at 167 kHz to 270 kHz with 31.7 dB to 33.8 dB of gain margin (same bench on the extracted blocks at commit 7d8b865). In the macro without the controller and mux the load step dips VRR by 85 mV with an extreme ratio of 0.03, and the impedance peaks at 11.7 kOhm, 1.2 times the capacitor's. The supply current at tt rises from 17.48 uA to 19.82 uA (main bench). In that macro, at 5.5 V and 125 C, the larger mirror currents lower VRR's rejection at 10 kHz from about 52 dB to 42 dB on the schematic, where no row reads it, and at 3.3 V they leave it unchanged.

Tried first, in the macro without the controller and mux and with the pre-regulator's schematic at tt, 125 C, 5.5 V: 8 um mirrors alone gave 21.6 degrees. One copy per side gave 44.0 degrees, and 36.3 to 46.3 degrees with XCC of 25 um to 50 um or XCPG of 60 um, because a larger XCC moves the crossover towards DB's pole. An input pair in strong inversion (w = 1, l = 16) gave 38.7 degrees, left 0.22 V across the tail at ss, -40 C, 2.4 V and cut VRR's rejection at 10 kHz by 9 dB there. With 1 MOhm to 3 MOhm of res_xhigh_po in the pair's sources the macro stayed in its zero-current state after a supply step, with DB at 2.9 V and the upper mirror holding the pass gate at VDD against the start-up, and that was not followed further. Three copies per side gave 59.9 degrees against 55.2 degrees with two, for about 1 uA more.

**Start-up trials that failed.** A release of the start-up taken from the amplifier's balance (G lifted by a copy of DP) let go too early, because the Miller current of a fast VRR rise also pulls DP down, and at ff_hot, -40 C, 5.5 V the start-up re-armed and VRR oscillated up to 3.4 V. A slew boost with a dead zone, driven from the amplifier's branch currents, raised the brown-out peak to 2.33 V, and its pull-up half shifted VRR in the steady state. A 1.5 pF XCC left 31.8 degrees at ff_hot, 125 C at the VRRS break. With XCREF at 0.2 pF the reference followed a fast VRR rise, VREF overshot by 4%, and the brown-out peak reached 1.93 V at ff_hot, 125 C. A clamp at 1.06 times the set point made VRR relax between 1.36 V and 1.88 V for 15 us after a 10 us ramp to 5.5 V at ss_cold, -40 C, so the clamp stays at 1.125 times the set point.

**Rail overshoot after a brown-out.** When VDD returned from 1.0 V to 5.5 V in 1 us at ff_hot, -40 C, VRR reached 1.978 V. XCG held G near 1 V against VSS while VDD rose, so the cut switch conducted and the start-up pulled the pass gate down for about 0.7 us. On top of the 1.13 V of gate drive left from the dip, and the 6% by which the pass gate falls behind VDD through XCPG, the pass came back with 1.32 V of gate drive. XCG now ties G to VDD, so G follows a fast supply edge and the start-up stays off. XRG still arms the start-up on 10 us and 1 ms ramps. The clamp comparator's tail carries the whole reference current instead of a quarter, which costs about 0.2 uA. The brownout bench at commit d430711 gives these peaks after the return:

| Corner | -40 C | 125 C |
|---|---|---|
| ss_cold | 1.809 V | 1.844 V |
| tt | 1.840 V | 1.870 V |
| ff_hot | 1.870 V | 1.898 V |

**Supply return from dropout.** Between about 1.2 V and 2.0 V the error amplifier still works, and in dropout it drives the pass gate to ground. The gate capacitor to VDD carries that drive across the return, so the pass turns hard on. A train of dips at ff_hot, 125 C on the blocks' schematics gave VRR peaks of 1.893 V and 1.922 V after 20 us and 100 us at 1.0 V, 1.983 V and 2.253 V at 1.3 V, 2.072 V and 2.407 V at 1.5 V, and 1.717 V at 1.8 V. A current limit on the pass now bounds its current at any VDD: a replica compares the pass current with a threshold, and four times the excess lifts the pass gate. The worst return of the same train is now 1.789 V.

**Limit that followed the reference.** The limit's first threshold was four copies of the reference current alone, with a 1 um replica at 1:40. The reference runs from VRR, so the limit shrank with the rail, and with a 107 kOhm load at ss, -40 C, 2.4 V the pre-regulator held VRR at 0.74 V. In the macro, the brown-out train at ss_cold, -40 C left V_REF 86% low after one return. A resistor from the replica's node to VSS now sets most of the threshold (XRLF), which falls with temperature as the diode's V_GS does, while the reference copies rise with it.

**Narrow replica.** A 1 um wide replica of the 40 um pass carried several times its 1:40 share in the kit's models, because a narrow g5v0d10v5 device has a lower threshold per micron. At ss, -40 C, 2.4 V the limit then held its node at 0.49 V with the normal 15 uA load, and the core's settling slowed to 52.0 us. The pass is now 20 fingers of 2 um and the replica is one such finger, so the ratio is 1:20 at every corner. The limit node stays at 0.11 V to 0.18 V with the load (fully off), and the pass gives 100 uA to 125 uA into an overload at 5.5 V.

**Power-up on a 1 us edge.** At ss, -40 C to 5.5 V the start-up charged the rail at about 1 V/us while the pre-regulator's reference was still starting. The reference current overshot as VRR rose fast, VREF followed it to 1.0 V against 0.85 V running, and the clamp's threshold (2.14 times VREF) rose to 2.1 V and let VRR pass 1.95 V. Tried on that case: half the start-up's sink (1.61 V, but start-up at ss_cold, -40 C took 58.8 us), a limit gain of 8 and 16 (1.85 V and 1.81 V), 0.2 pF from the reference's mirror gates to VRRS (2.14 V), and fewer reference copies in the threshold (1.80 V with four, 1.58 V with two, which starved the rail at ss, -40 C). 1 pF on VREF instead of 0.4 pF slows VREF to about 3 us, holds the clamp's threshold while the reference starts, and with the one-finger replica gives 1.625 V. Start-up at ss_cold, -40 C takes 37.2 us and at ss_cold, 125 C 44.7 us (42.0 us before).

## Core, OTA and bias

**PMOS threshold.** A plain pfet_01v8 needs about 1.28 V of source-gate voltage at 2 uA (1.36 V at ss, -40 C), which leaves no headroom on a 1.45 V rail. Every PMOS current source, cascode and OTA device, and the bias PMOS, are pfet_01v8_lvt.

**Core start-up comparator.** The first comparator had long-channel NMOS gates driven straight from V_EB. They sat in strong inversion with too little gain and never released at -40 C (0.44 uA still injected, V_REF 7% high). A weak-inversion pair with a tail current replaced them.

**Missing model.** A pfet_01v8 of w = 0.42 um, l = 20 um fails at ss with "Pclm not positive". The pull-ups use l = 15 um.

**False transient solution.** In one temperature step the transient of the core jumped to 6.4 V, most likely where the voltage term of res_xhigh_po turns the resistance negative at large voltage. Starting from `uic` with a 0.5 us largest step removed it.

**Zero-current operating point.** A plain operating point of the core lands in its zero-current state. The block benches set `.nodeset` on VREF, the Q1 and Q2 nodes and VEB, and print the operating V_REF beside the transient one.

**Core loop margin in the macro.** The core loop read 31 degrees in the macro against 71 to 74 degrees in its own bench. The legs draw from VRR while the gate line follows VRR, so a soft VRR (3.4 pF) adds a near-unity path with 180 degrees of phase. VRR now has about 133 pF of split NMOS and PMOS capacitance, and the pre-regulator's Miller capacitor is about 3 pF. A larger OTA compensation capacitor only moved the phase figure and left about 2 dB of gain margin.

**All-PMOS VRR capacitor.** With the whole VRR capacitance in PMOS devices, the operating point at ff, -40 C found VRR at 4.88 V and V_REF at 6.9 V, and a start-up run jumped to -0.36 V. Splitting the capacitance between NMOS and PMOS devices removed both.

**Start-up time with the larger VRR capacitor.** With 133 pF on VRR, V_REF settled in 53.4 us at ss, -40 C, 2.4 V. Halving the pre-regulator's start-up resistor gave 43.6 us in a run of that bench alone; that change is not yet in the design (see signoff/pending).

**Poly-only node between series trim units.** With the 8% and 4% trim segments as 8.41 um units in series, trim sample 18 at tt parked the node between two units at -4.7e8 V, where the body term of res_xhigh_po is negative, and read V_REF = 2.85 V. A node that meets nothing but poly can sit there. The series segments are single runs of two and four unit lengths, and the 1% and 0.5% segments are two and four units in parallel.

**Leg matching.** The 8 x 8 um lvt legs gave 0.66% to 0.98% sigma between legs over 30 samples. Each leg now has a res_xhigh_po source resistor (0.14 V) and a 16 x 16 um mirror, which gives 0.28% to 0.33% at tt and 0.32% to 0.38% at ss_cold with VRR at 1.45 V. The old 4/1 cascode then left 40 mV of mirror margin at ss_cold, so the cascodes are 40 x 0.5 um.

**False states in block operating points.** A second operating point of the leg bench after an offset step landed with R1's body near -8.7e8 V and VRR at 13.5 V, and another seed converged through gmin stepping with R3's body at 1e10 V although its junction guard was in place (a junction clamps only negative swings). The leg bench reads its gains from a power-up transient.

**Start-up detector fed by its own injection.** The first detector compared V_EB of Q1 with a sense pnp while the injection fed Q1, and its release bench showed no hysteresis at -40 C and 27 C; sensing VB instead released at 85% to 93% with about 3 mV of hysteresis. VEB and VREF cannot be sensed either, because selecting them on the test pin pulls them down. The detector now compares a quarter leg of its own with a sink from the bias, and a second sink is switched in while starting. It releases at 50%, 60% and 74% of the leg current at ss_cold, tt and ff_hot, and engages again at 22%, 29% and 39%. With that detector and without the core's junction guards, 30 mismatch samples powered up at -40 C and 2.4 V, and the 1 ms ramp counted no detector change after the release at tt, -40 C.

**OTA offset.** The 12 x 4 um lvt pair, the 1 x 4 um load and the 2 x 4 um sinks gave 3 mV to 4.4 mV of input offset by the kit's constants, about 10% on V_REF. The pair is now four 13 x 15 um lvt units a side, and the load and the folding sinks are long devices degenerated by res_xhigh_po, which gives 0.60 mV sigma over 30 samples at tt.

**OTA output stage.** An lvt output device of w = 2, l = 8 um in strong inversion put a right-half-plane zero and the output pole near 100 kHz and left 35.5 degrees with 8 pF on VG. A standard-threshold device left the cascode 55 mV and a wide lvt one drove the load mirror out of saturation at ff_hot, 125 C. The output device is lvt w = 4, l = 3 um, and the nulling resistor rose from 57 kOhm to 230 kOhm.

**Flicker noise.** The 8 x 15 um folding sinks with 108 kOhm of degeneration gave 313 nV/rtHz each at 10 Hz, and noise of the bias diode on VBN reached VG through the output sink (190 of 317 uVrms at V_REF). The sinks are 24 x 20 um with 217 kOhm, and the output sink's gate is filtered by 1.8 MOhm and 6.8 pF. The output noise fell from 1019 uVrms to 225 uVrms, still above the 100 uVrms stretch row.

**Folding node over temperature.** The folding node rises from about 0.27 V at -40 C to 0.40 V at 125 C and squeezed the input pair at ff_hot, 125 C. The cascode bias resistor is 1.16 MOhm as the compromise.

**Slow core power-up with the new OTA.** With the OTA resized for offset and noise, V_REF took 90 us to settle at tt, -40 C, 2.4 V against 43 us before. The sink replica charged the 10 pF of folding-sink gates from 0.25 uA, so the folding stage stayed dead for about 15 us after VRR came up, and the 10 pF Miller capacitor then slewed VG at about 25 mV/us. The Miller capacitor is now 5 pF. V_REF follows the legs with R3 against the VREF capacitor (about 6 us with 15 pF), and 8 pF there saved about 9 us, but the whole run then gave 0.67 mV of V_REF movement while the mux switched at ss_cold, against 0.5 mV, so the capacitor is back at 15 pF. A replica at 1 uA (four thirds of a sink) gave 61 us, but a power-up from a supply step at tt, 125 C then stalled in the solver for over 10 minutes; a replica at 0.5 uA (two thirds of a sink) powers up there in about 40 s and gave 66.5 us at tt, -40 C and 51.3 us at 125 C with 8 pF in runs of the startup bench alone, still above the 50 us limit.

**Detector count from a dead bias.** The first count of the slow ramp's detector changes gave 2 on the extracted core at tt, -40 C, where it had given 0 on the schematic. Before the bias runs, the detector node follows the rail, so it read a release and an engage at VRR = 0.94 V with no injection to cut. The bench counts only while VRR is above 1.3 V.

**Core step read on VG.** The closed-loop step of the core read 50% overshoot on VG, because VG also follows the rail's own answer to the load change. The step bench reads the legs' gate drive VRR - VG, which settles with 3.7% overshoot at tt.

**Bias start-up let go at a few nA.** XM10 (four times XM1's density) pulled NX low against a standard-threshold pull-up with VBN at only 0.45 V to 0.58 V, where the bias carried a few nA, and VBN then had to charge the output sink filter on NK (about 5.7 pF behind 370 kOhm) from that current. In the startup bench at ss_cold, -40 C, 2.4 V the bias reached 90% of its current 21.7 us after VRR passed 1.45 V, and in benches/blocks/bias_startup.sp NX toggled three times before the bias ran. XM10 now has XM1's density at 0.42 of its width, the pull-up is three lvt devices of 0.42 x 15 um in series, and 0.25 pF on NX holds the kick. The pull-up and the NR detector feed draw 63 nA to 178 nA once the bias runs (same bench, ss, -40 C to ff, 125 C).

**Output sink filter on its own diode.** Half of the NK filter capacitance as an lvt PMOS to VRR let NK rise with the rail, but it coupled VRR into the output sink and cut psrr_core_10k from 41.5 dB to 22.6 dB and psrr_10k from 88.7 dB to 69.7 dB (psrr bench, ss_cold, 125 C). A follower that charged NK while starting lifted VBN through the filter resistor, so the kick let go with VBN at 0.47 V and almost no bias current (bias at 90% 7.9 us after the rail's band at ss, -40 C in benches/blocks/bias_startup.sp). The filter now hangs on NKD, a half-size copy of the bias diode fed by a half slice (0.25 uA), and is charged by its own follower while starting, so VBN carries only the bias.

**Sink replica slow to charge NR.** The replica charges about 10 pF of sink gates on NR from 0.5 uA, which takes about 15 us after the bias runs. A source follower (XMBS) now drives NR from VRR while NB is high. NB is fed by a sixteenth of a bias slice (XMBP) and pulled low by XMBN on NR once NR passes about VBN, below NR's working point at every corner (0.09 V to 0.15 V above VBN), so the followers are off in the running state (below 0.01 pA left in them at every corner of benches/blocks/bias_startup.sp).

**False state on the slow ramp with a stronger kick.** With XM11 at 1 x 1 um, the 1 ms ramp at ss_cold, -40 C stopped at 545 us (VRR at 0.87 V, the kick firing) with "timestep too small", after the core's trim node NT0 had jumped to -20 V inside its res_xhigh_po units. XM11 is back at 0.42 x 1 um, which passes, at the cost of a slower kick: in benches/blocks/bias_startup.sp the bias reaches 90% 2.7 us after the rail's band at ss, -40 C and 3.6 us at ff, -40 C, against 8 us to 10 us before the band with the larger XM11.

**Dead state after a brown-out.** After 20 us at 1.0 V, the brown-out bench read V_REF 63.9% low at tt, -40 C (schematic core). At -40 C the pnps conduct only with VA above about 0.6 V. Below that both sides see only R2, VA = VB at any leg current, and the OTA has no error, so the legs stayed near 30% of their current. The detector compared a quarter leg with sinks from the bias and engaged again only below 22% to 29%, so it stayed released and nothing was injected. A fraction of the bias current cannot tell this state from a running core.

The detector now decides on whether Q1 conducts. A weak-inversion PMOS pair compares VA with the emitter VS of a replica pnp (XQS), which carries a quarter slice of the bias (a sixth of Q1's current) once released and four quarter slices (two thirds) while starting. Both currents are PTAT, so VA - VS = V_T ln(I_Q1 / I_replica) at every temperature. The injection into VA is a half slice, half the starting replica. It cannot lift VA past the replica on its own, and when it is cut at the release Q1 still carries twice the running replica's current. The gate-drive block bench (benches/blocks/core_drive.sp, tt) gives 35.8 mV of VA above the running replica at -40 C and 65.4 mV at 125 C, and a gate drive of 0.78 V for legs at 30% at -40 C, where VA is 0.37 V.

**Weak first injection.** With a quarter slice of injection and a starting replica of three quarter slices, the core alone settled 1.6 us later than with the former detector (86.2 us against 84.6 us) in runs of the set-up of benches/core_block.sp at ss_cold, -40 C, because the injection moved the OTA's input only about 37 mV in the dead region. The half-slice injection with four quarter slices of starting replica gives 84.8 us and still releases with about V_T ln 2 to spare.

The startup bench on the extracted core (`signoff sim signoff/pregap.toml startup --samples 0`, 2.4 V) at commit 7e1cc62, which has the new detector but the former pre-regulator, bias and OTA, gives the settling times below, with the detector's release read from a rerun of each run that saves NX. The release comes 15 to 31 us before V_REF settles, whose settling is still set by the rail, the bias and the OTA.

| Corner | Settle at -40 C | Release at -40 C | Settle at 125 C | Release at 125 C |
|---|---|---|---|---|
| tt | 75.2 us | 53.6 us | 61.4 us | 38.2 us |
| ss_cold | 90.5 us | 63.4 us | 75.2 us | 44.6 us |
| ff_hot | 60.9 us | 45.4 us | 49.5 us | 32.6 us |

**Dead-state block run.** The block run holds VG of a running core at a partial gate drive (legs near 30%) for 50 us at -40 C and then hands it to the OTA. The former detector also restarts in this run at tt, with the ideal rail and no OTA offset, because the OTA then drifts up out of the dead region on its own, so the macro brown-out bench stays the test that shows the fault.

**V_REF's filter in the start-up.** R3 against about 17 pF gave V_REF a time constant near 6.8 us at ss_cold, so V_REF needed about 30 us after the legs to come within 1%, more than half of the start-up budget. The 15 pF had been kept against the test mode's disturbance, and that disturbance came from one place: selecting VEB onto the discharged pin drops VEB by 0.8 V at once, which kicked the shared cascode gate VCP by 3.6 mV through XMC4's overlap and V_REF by 0.32 mV (testmode bench, ss_cold, every node saved). XMC4's gate now sits behind 1 MOhm with 1.9 pF to VRR, and the VREF capacitor is four units (about 7.6 pF). In testmode and startup runs on the schematic core at ss_cold, before the pre-regulator, bias and OTA changed, that gave 0.14 mV of disturbance and 10 us less start-up. The whole run of commit c1953db gives 0.17 mV to 0.18 mV on the extracted core, which also shields VREF from the VEB track.

**Faster core loop against the test mode.** Halving the OTA's Miller capacitor to 2.5 pF (with 460 kOhm of nulling resistance, 59 degrees at ff_hot, 125 C) brought V_REF within 1% 8 to 17 us after the release instead of 14 to 23 us. It also let V_REF follow the ringing of VRR after the mux switches in the VRR/2 divider boost (a step of about 1 uA on VRR, 12 mV of dip), and the disturbance at ss_cold rose to 0.38 mV against 0.18 mV with 5 pF (schematic). The Miller capacitor stays at 5 pF, which leaves 40 us at ss_cold, -40 C.

## Noise

**Output-sink filter capacitors at their bias.** The filter on NK (the gate of the OTA's output sink) used two nfet_01v8 capacitors of 20 x 20 um with their gate at 0.66 V to 0.73 V, near the threshold. In a capacitance deck at 1 kHz they gave 2.80 pF each at 0.7 V at every corner, but 2.0 pF at ss, -40 C and 2.5 pF at ff, 125 C with the gate at 0.5 V, so the filter's value followed NK's bias. They are now pfet_01v8 devices in accumulation, with the gate on NK and the well and diffusions on VSS, which hold 2.77 pF to 3.23 pF from 0.5 V to 0.9 V at every corner. A PMOS to VRR is not used, because it coupled VRR into the output sink (see the output sink filter note above). The filter's corner in benches/ota_filter.sp went from 55.2, 64.9 and 77.5 kHz to 50.7, 59.8 and 73.2 kHz at ss_cold, tt and ff_hot. An accumulation capacitor also keeps its value while NK is still low at power-up, where the NMOS had about half, so the follower that charges NK was too weak: the whole run of commit efc6099 gave startup_time 32.5 us to 42.0 us (37.1 us at tt, 125 C, against 28.0 us) and start_time_mismatch up to 43.8 us. A follower XMBK of 1 um instead of 0.42 um gave 28.8 us to 37.6 us in runs of the startup bench at every corner and 28.7 us to 40.5 us over the 30 mismatch samples at tt, -40 C, and one of 2 um was slower again (31.1 us to 39.0 us). The whole run with the 1 um follower (commit 6f6c550) then failed vref_corners, vrr_band and vrr_peak_ramp in the main bench at ff_hot, 125 C, with V_REF at 7.45 V, VRR at 6.45 V above the 5.5 V supply and the supply taking 1.6 mA back. A rerun with every node saved showed the nodes between the four series units of R3's base (NR1 to NR3, which meet nothing but poly) at up to -1.06e7 V from about 22 us on, the negative-resistance state of res_xhigh_po's body term that the trim segments met before, reached by a different solver path. The follower is back at 0.42 um, where the whole run of commit efc6099 passed every row, and the poly-only nodes of R3's base stay a hazard for any change of the start-up's path.

**Where the noise comes from.** The noise bench now writes the integrated output noise of every source and prints each block's share of the power. In a run of the noise bench on the extracted core at tt (3.3 V, 27 C, 269.4 uVrms), the OTA gave 47.2% (input pair, folding sinks and their degeneration), the core's resistors 41.6% (mostly the R2 segments below the taps), the core's pnps 9.5% (Q1's flicker), the core's MOS devices 0.9% and the bias 0.7%. V_REF's density is 9.3 uV/rtHz at 10 Hz and 1.3 uV/rtHz to 1.6 uV/rtHz from 1 kHz up to V_REF's pole near 35 kHz, and the integral passes 100 uVrms at 3.2 kHz. The row therefore needs V_REF's bandwidth near 1.5 kHz, or the white floor cut about four times, which takes about sixteen times the current of the core and the OTA against the 30 uA supply limit.

**Three attempts at 100 uVrms on VREF.** Each was a copy of the macro's schematic (`signoff sim ... --schematic`), run in the noise bench at tt and the startup bench at ss_cold, -40 C, 2.4 V. The same runs of the unchanged schematic gave 271.1 uVrms and 36.2 us.

| Attempt | Noise at tt | Start-up at ss_cold, -40 C |
|---|---|---|
| VREF capacitor four times larger (16 units, about 30 pF) | 194.7 uVrms | 77.2 us |
| VREF capacitor 32 times larger (128 units, about 243 pF) | 99.4 uVrms | V_REF still at 0.349 V after 110 us |
| OTA Miller capacitor four times larger (20 pF), a slower core loop | 202.1 uVrms | 90.3 us, release at 34.0 us |

Only the 243 pF filter reaches the row, and there the pnps' flicker is 43% of what is left. It would need a start-up path that charges 243 pF to within about 0.2% of V_REF before it is joined to VREF, which takes a unity-gain buffer that follows V_REF while the core starts, and about 120,000 um2 of MIM (about 60,000 um2 stacked over MOS capacitance), more than twice the drawn core. The trim search also settles 30 us a bit, against the filter's 72 us time constant, so the filter would have to stay off VREF in test mode. A buffer, a switched filter capacitor and its area are the buffered, filtered output planned beyond the specification, so the stretch row stays a printed miss on the unbuffered output.

## Test mux and controller

**VRR/2 settling.** The 2 MOhm Thevenin resistance of the always-on divider against the 100 pF tester load (200 us) left the pin 5 to 7 mV short of VRR/2 after 1 ms. A second divider of 2 x 2 MOhm is switched in parallel while VRR/2 is selected.

**VEB ringing in simulation.** With trapezoidal integration the VEB node rang against the 100 pF load and read a false 4 mV pin error. The benches integrate with Gear's method.

**Flip-flops in ngspice.** With 2 ns or 10 ns largest steps, or the default reltol, some flip-flops of the gate netlist captured on the falling TCK edge and the words came out wrong. Synthesis buffers TCK (clkbuf_4), and the benches run with reltol = 1e-4 and Gear's method.

**Input pulls too strong.** A single nfet of w = 0.42 um, l = 15 um passed 1 to 5 uA when its pin was driven high. The pulls are 1:1 mirrors of a reference made of six long hvt pfets in series, 9 to 124 nA when driven against.

**Invalid model result.** An nfet_01v8 of l = 20 um gave 3 mA at ss, 125 C. Every device stays at l of 15 um or less.

**Reset at time zero in Icarus.** With reset_n already low at time 0 there is no falling edge, so the RTL flip-flops stay unknown. A logic bench must toggle TEN or VRR_OK after time 0.

**Test word lost across supply steps.** The supply-step bench read V_REF 20 us before the step and 80 us after the word that selects VREF, while V_REF was still recovering from sharing its charge with the 100 pF pin (R3 against 115 pF, about 70 us). The 41 mV to 78 mV it recorded were that recovery, not a lost word. The word now comes at 41 us and the first step at 800 us.

**Slow power-up at 125 C.** The power-up at 125 C took about 2,400 time points in its first 10 us, most of them where the TRIM4 pull-up stack of five series PMOS devices had floating internal nodes swinging to -1.9 V while VRRD was still near 0 V and the pin was driven. The pull-up is now a 13 MOhm poly resistor, which has no floating node and no junction that a driven pin could forward-bias into VRRD.

**Test word before VRR_OK.** The linestep bench shifted its word at 41 us. With the extracted blocks VRR enters its band later at ss_cold, -40 C (23.6 us), VRR_OK rose between 40 us and 60 us, and the controller was still in reset when the word came, so neither the trim override nor the selection was applied. step_keeps_selection caught it (601 mV), but step_keeps_test_word passed without an override to keep. The word now starts at 71 us, as in the testmode bench.

## Layout of the core

**MIM generator width.** The kit's generator refuses a MIM capacitor wider than 30 um, so the VREF capacitor units are 30 x 31 um, the same area.

**Drawing slips.** The VA track first ended at a mistyped Q1 emitter position, a capacitor column was left open where a metal 3 link stopped 0.1 um short of its via, a switch's gate via sat 0.115 um from its source and drain (m1.2), and lone via pads were under the minimum metal 1 and metal 3 areas (m1.6, m3.6). Each was found by LVS or DRC and mended in the script.

**Start-up replica and rows.** The replica pnp of the start-up takes the ring place to the right of Q1, two pitches from it, in place of a dummy. The start-up devices sit in an NMOS row and a PMOS row around a shared channel of metal 3 tracks, each row aligned on its ring edge next to the channel, so the 8 x 8 um comparator pair and the small switches share it.

**VREF beside VEB.** The VREF and VEB tracks of the leg outputs first ran side by side for about 100 um and coupled 8.2 fF between them. Once the VREF capacitor was cut to four units, the 0.8 V step of VEB when the test mux selects it moved V_REF by 0.71 mV at ss_cold on the extracted core, against the 0.5 mV limit. A VSS track now runs between the two and is tied to the VSS trunk at x = 111.65 um. That leaves 0.4 fF and 0.12 mV.

**VBN port with no device.** The OTA and the core carried a VBN port that reached no device after the start-up changes. LVS passes such a pin as floating, which invites a wrong connection at the top. The port is gone from both subcircuits, the top, the benches and the core's layout.

## Layout of the bias, OTA, mux and pre-regulator

**Narrow units against one wide device.** The bias block's 1:8 pair was one w = 8 um device in the schematic and eight w = 1 um units in the layout. In the kit's models a wide device carries about 35% more current per micron than a 1 um unit, so the extracted bias current came out 8% to 21% below the schematic's. XM2 is now eight unit instances in the schematic too, and XRS was shortened to l = 25.2 um, which puts the current back near 0.53 uA at tt.

**Resistor widths.** The kit's res_xhigh_po generator offers only 0.35, 0.69, 1.41, 2.85 and 5.73 um. The bias resistors were 0.5 um wide and are now 0.35 um, with lengths that keep their resistance.

**Bias start-up standing current.** With its gates on VBN, the three-device pull-up of the bias start-up kept 86 nA at ff_hot, 125 C on a 1.6 V rail (170 nA at 1.85 V) for as long as the macro ran. Its gates now take VBNC, which is at VSS in the zero-current state and near 1.05 V once running, so the pull-up kicks as before and leaves 12 nA. With the OTA's boost feed (116 nA) the standing start-up current is 127 nA at ff_hot, 125 C, under the plan's 0.2 uA, and the start-up time moved by at most 3.1 us (39.1 us at ss_cold, -40 C).

**XCX is no capacitor.** The bias start-up's XCX has its drain on NX and its gate on VSS, so it gives NX a few fF of junction and not the 0.25 pF its comment claimed. The start-up was tuned with the device as it is, and it is drawn as the schematic has it. The comment now says what it is.

**Poly-only nodes of the mux divider.** The mux's 4 MOhm divider legs were drawn as 16 series units each, interleaved with the boost divider. Run by hand on the extracted mux at tt, benches/blocks/mux_select.sp settled in a false operating point with VRR at 4.5 V and the units' body nodes near 1e14 V (with that deck's 2 kOhm rail and its pnp on VEB). In the whole run of commit 229fdf6 the slowramp bench at ff_hot, 125 C then ended with VRR at 1.91 V, swinging between 1.78 V and 2.07 V at about 700 kHz with the pass device off and the clamp on, and start_prereg missed. A rerun with every node saved showed the nodes between the divider's units near -8e7 V by 420 us, where the body term of res_xhigh_po turns negative and the units fed the rail. Each divider resistor is now one snake, the halves side by side and the boost pair beside them between dummies, so no node of the mux meets only poly. The slowramp bench then gives VRR 1.565 V to 1.661 V at every corner, -40 C and 125 C. R3's base in the core and the bias block still have nodes between poly units.

**Split units in the OTA.** The OTA's folding sinks (w = 24 um) and load mirror halves (w = 8 um) are drawn as two units each for their common centroid. With the schematic's single devices the offset at ff_hot was -0.152 mV against -0.207 mV on the extraction, and a schematic with only that split gave the extraction's figure, so the wiring adds about 0.2 uV. The schematic now carries the units.

**Start-up boost line.** XMBP feeds the OTA's start-up boost line NB with only 30 nA. Routed round the left trunk column it carried 52 fF, and the start-up at ss_cold, -40 C took 3.3 us longer on the extracted OTA. A short local trunk with XMBP's drain turned towards it brings NB to 22 fF and the start-up to 39.9 us.

**Miller capacitor.** The kit's MIM generator stops at 30 um, so the OTA's 50 x 50 um XCC1 is drawn with the generator's wmax raised. It passes both DRC decks.

**Reference pair of the pre-regulator.** XMR2 is drawn as eight w = 4 um units around XMR1. Against the schematic's one w = 32 um device they gave a smaller V_GS difference, so the extracted VRR came out 80 mV low at tt and 118 mV low at ss_cold (1.484 V against the 1.45 V floor). The schematic now has the eight units (and XMLI as two), and XRBM is 36 um instead of 39 um, which puts VRR at 1.56 V to 1.63 V over the corners on the schematic.

**Snake resistors.** Every long res_xhigh_po of the pre-regulator, and each resistor of the mux's divider, is one snake from the kit's generator, which extracts as one device within 0.01% of the schematic's length, so no node lies between two poly units. The generator leaves the snake's ends on local interconnect, so the script adds their contacts to metal1.

**Divider beside the supply-swinging nets.** The pre-regulator's script first ordered the tracks of each channel and the metal 4 trunks by name, so FB sat beside G (20.8 fF) and DP (10.7 fF), and GT beside G (12.6 fF). G and DP follow VDD, and a 1 us step from 2.4 V to 5.5 V lifted the divider far enough that the clamp fired and pulled VRR down to 0.88 V at ss_cold, 125 C (the schematic held 1.54 V). The nets that swing with VDD now come first in every channel and in the trunk row, with 3 um and a VSS trunk between them and the quiet nets. The largest coupling from a swinging net to a quiet one is now 3.9 fF (G to the power-good comparator's Z2), and the same step leaves VRR at 1.45 V or more.

## Resistor coefficient

**Hot and cold runs with the coefficient.** ngspice drops the body coefficient of res_xhigh_po, so `make resistor-tc` (scripts/resistor_tc_runs.py) ran startup, psrr and stability once on the schematic with every res_xhigh_po length scaled by the coefficient of sky130_fd_pr's card (x1.107 at tt and x1.117 at ss_cold at -40 C, x0.880 at tt and x0.895 at ff_hot at 125 C), at commit 4d260b7. V_REF settled in 40.2 us at tt and 41.5 us at ss_cold at -40 C, and in 35.3 us and 30.6 us at tt and ff_hot at 125 C. PSRR at 10 kHz stayed at 91.9 dB or more (50.0 dB or more from VDD to VRR, 41.9 dB or more from VRR to V_REF), the core loop kept 74.8 degrees or more and the OTA 99 mV of saturation margin. The pre-regulator, broken at the pass drain, kept 54.3 to 56.4 degrees with 32.2 dB or more of gain margin. No row of these benches misses with the coefficient.

## Model

**False operating points in the block runs.** The balanced core devices, held by an ideal amplifier, settled in the zero-current state at -40 C and -25 C even from a nodeset, and then in a state with negative leg current. The amplifier now has a floor of 0.1 uA (max in its expression), which leaves only the running state. The pre-regulator's AC run first took its operating point at VRR = -0.69 V, a false state of the poly resistors, because the supply source also carried the 10 us ramp, so the transient operating point ended at 2.4 V. The rejection is now run from a plain DC source, and the run stops unless VRR sits in its band.

**Pre-regulator line from a DC sweep.** A DC sweep of the supply after the transient operating point gave VRR flat to ten digits from 2.05 V to 5.5 V, and its first point at -0.69 V, while the AC response at the running point levels off at 4.6e-5 V/V near 10 Hz and the ends of 300 us ramps to 2.4 V and 5.5 V differ by 0.24 mV, still settling. The DC solution holds nodes that only leakage sets, so it describes seconds, not the supply ripple that the model is for. The model takes the AC level at 10 Hz as the pre-regulator's low-frequency line. The macro's line_regulation is taken from a DC sweep too, but the whole macro's rejection from VDD to V_REF is about 156 dB at 100 Hz at tt, so at either time scale the line stays far inside its 2 mV limit.

**Fit of ln N.** V_EB(Q1) - V_EB(Q2) over V_T is not constant (2.1039 to 2.1076 at tt, lowest near 5 C), and a straight fit left V_REF 0.41 mV low at -40 C against the transistors. A quadratic fit brings the largest difference to 0.26 mV.

**OTA offset in the model.** The OTA's input offset at tt is -23 uV at -40 C and -58 uV at 125 C. Through the taps, R2/R1 and R3/R2 it moves V_REF by about 11 times that, so the OTA run holds the OTA's output at the level that gives the core's own leg current, and the model takes a quadratic in temperature.

**Port lists in the model bench.** The model bench writes its own decks with the OTA's and the core's port lists. After the VBN port was removed, its core run stopped with 'incomplete or empty netlist' and model_agreement was not measured, and the reversed-trim-bus fault patch still named VBN, so it broke the netlist instead of reversing the bus. Both now use the new port lists.

**Coefficient 1.7 times the card's.** The length factor of the tc and model benches took tc1 = -1.47e-3 - 5e-7 x rs with rs at 2000, 2300 and 1700 ohm/sq, as the combined library's res_xhigh_po card reads, which is -2.47e-3/C at typical. sky130_fd_pr's card gives the body element tc1 = -1.47e-3, and its resbody model adds only the corner's shift, 5e-7 x var_mult x rsheet (var_mult 0 at typical and 0.15 on the high corner, rsheet 2000 ohm/sq), so the factor at 125 C is 0.880 at typical and was 0.780. The model bench fitted the model to block runs under the same factor as its macro, so the two agreed with each other (0.33 mV) and not with the card. With the factor corrected, the model with its shipped defaults differed from the macro by -0.90 mV at -40 C and +2.36 mV at 125 C (model bench at tt with the factor of commit 95761c1 and the former defaults), while the bench's own fit kept 0.34 mV. The factor now follows sky130_fd_pr's card, the defaults come from that run, and the bench also runs the model with its shipped defaults and reports the larger difference, 0.34 mV for both at commit 95761c1. tc_trimmed is 20.2, 16.3 and 35.9 ppm/C at tt, ss_cold and ff_hot (tc bench at each corner), against 25.9, 27.4 and 23.1 ppm/C under the old factor in the whole run of commit fcf352a. R2/R1 stays as drawn.

## Controller flow

**Slack read as zero.** OpenSTA's `sta::worst_slack_cmd` returns seconds, so the first slack script printed 0.0000 ns for every corner. The script reads `worst_slack -max` and `-min` instead, which give nanoseconds.

**Path groups with spaces.** A group name such as "path delay" was split into two words by `find_timing_paths -path_group`, which then found no path. Each name is passed as a one-element list.

**check_setup's sense.** `check_setup` returns 1 when the constraints are clean and 0 when it finds a gap, the reverse of a shell status. The script stops when it returns 0.

**Slow tester edges at the fast corner.** The tester's 5 ns edges exceed the fast library's 1.5 ns input transition limit, so the flow reports 9 slew violations at the input buffers and the clock root, where the timer extrapolates past its tables. The routed design still meets setup and hold with large margins at 1 MHz, but the delays of those buffers are not reliable at the fast corner.

## Datasheet

**Hand-drawn plots.** matplotlib is not installed on the machine, and ImageMagick's SVG renderer dropped lines and rotated text, so the first datasheet script drew each curve in ImageMagick's own drawing language, about 175 lines of axes, ticks and legends. `make datasheet` now installs matplotlib from scripts/datasheet-requirements.txt (pinned) and the script draws every curve with it.

**Start-up curve crowded by samples.** The first start-up plot drew every run of the startup bench, the 30 mismatch samples of start_core_mismatch among them. The curves now leave out the sample runs.

