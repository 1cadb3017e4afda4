# Pregap 0.6 V bandgap reference

Pregap is a 0.600 V bandgap reference hard macro on SKY130. It runs from a raw supply of 2.4 V to 5.5 V over -40 C to 125 C and gives an unbuffered reference on VREF, which you trim to 0.600 V at 27 C. A self-biased pre-regulator built from g5v0d10v5 devices makes an internal 1.6 V rail (VRR). A Banba current-mode core in 1.8 V devices runs from that rail, so the core sees a supply that the regulator has already cleaned. Its output follows

    V_REF = R3/R2 (V_EB + R2/R1 kT/q ln 8)

with one pnp_05v5 against eight, res_xhigh_po resistors throughout and a 5-bit binary trim of R3. A production tester can override the trim code and observe V_REF, half of VRR or a replica V_EB on the TEST pin over three wires.

## Block diagram

    VDD 2.4-5.5 V
      |
    pregap_prereg ---- VRR 1.6 V ------+-----------------+-----------------+
      pass PMOS, error amplifier,      |                 |          R_D 200 kOhm
      self-biased reference,      pregap_bias        pregap_ota            |
      start-up, clamp, VRR_OK     beta multiplier    folded stage 1,    VRRD, C_D
                                  and start-up       PMOS stage 2          |
                                    | VCP, bias        | VG                |
                                    v                  v                   |
                                  pregap_core <---- R2 taps         pregap_ctrl
                                  Q1 and 8 x Q2, R1, two tapped R2,  TEN TCK TDI in
                                  R3 with 5-bit trim, four cascoded  TRIM[4:0] in, VRR_OK
                                  PMOS legs, start-up                trim code and selects out
                                    | VREF     | VEB                       |
                                    v          v                           v
                                  pregap_mux: T-switch on VREF, gates on VRR/2 and VEB ---> TEST

The test controller is logic from the sky130_fd_sc_hd library on a filtered copy of VRR (VRRD). It is held in reset while TEN is low or while VRR is out of its band, and then the mux is off and the core takes its code from TRIM[4:0].

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 2.4 V to 5.5 V | raw supply |
| VSS | ground | 0 V | |
| VREF | analog out | 0.600 V after trim | unbuffered reference, about 300 kOhm source resistance |
| TEST | analog out | 0 V to VRR | test pin for the tester, pulled to VSS when no node is selected |
| TEN | digital in | VRR | test enable with a weak pull-down, low in functional mode |
| TCK | digital in | VRR | test clock with a weak pull-down |
| TDI | digital in | VRR | serial test data with a weak pull-down |
| TRIM[4:0] | digital in | 0 V or 1.5 V to 1.95 V | trim code, TRIM4 is the most significant bit |

Open TRIM pins give code 16, the centre of the range. TEN, TCK and TDI can be left open in functional mode.

## Operating conditions

| Condition | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 2.4 | 3.3 | 5.5 | V |
| Temperature | -40 | 27 | 125 | C |
| DC load current on VREF | | | 10 | nA |
| Load on TEST | | 100 | | pF |
| TRIM[4:0] high level | 1.5 | | 1.95 | V |
| TRIM[4:0] low level | | 0 | | V |
| TEN, TCK and TDI high level | | VRR | | |
| TCK frequency | | | 1 | MHz |

VREF has a source resistance of about 300 kOhm, so you must buffer it or keep its DC load under 10 nA. A load of 10 nA to ground lowers V_REF by 3.05 mV at tt (3.3 V, 27 C), 3.51 mV at ss_cold (2.4 V, -40 C) and 2.60 mV at ff_hot (5.5 V, 125 C), in the load bench of the same run on the extracted blocks, which runs without res_xhigh_po's body coefficient. V_REF's source resistance follows that coefficient, so a load moves V_REF more when cold and less when hot than these figures, which give 0.26 mV to 0.35 mV per nA of DC load. The trim corrects V_REF with the load that is present while you trim, so trim with the final load connected: a load that changes after trim moves V_REF by that much per nA on top of the trim error. Every figure in this datasheet was taken with 1 pF on VREF, the input of the next stage.

TEN, TCK and TDI are 1.8 V inputs of the controller, so the tester drives them at the level of VRR (the benches use 1.5 V at ss_cold, 1.6 V at tt and 1.7 V at ff_hot) and never above 1.95 V. The supply may ramp up in 10 us or more slowly, and it may step between 2.4 V and 5.5 V in 1 us.

## Electrical characteristics

The table below is written from the sign-off run by scripts/datasheet.py (`make datasheet`). Each row is held at the corners, temperatures, supplies and mismatch samples named in signoff/pregap.toml, and the limit is the specification's. The three corners are tt (3.3 V, 27 C), ss_cold (ss devices, 2.4 V, -40 C, high resistors and capacitors) and ff_hot (ff devices, 5.5 V, 125 C, low resistors and capacitors). Rows marked stretch gate nothing, and rows marked own are the project's checks beside the specification's.

<!-- results table: written by scripts/datasheet.py -->
Figures from the whole run of commit 5d3785f. Min and max are taken over every corner, temperature, supply and mismatch sample of the row, and typical is the tt corner at 27 C and 3.3 V.

| Row | Limit | Min | Typical | Max | Netlist | Status |
|---|---|---|---|---|---|---|
| vref_typical | 0.594 V to 0.606 V | 0.6013 V | 0.6013 V | 0.6013 V | extracted blocks | met |
| vref_corners | 0.582 V to 0.618 V | 0.5951 V |  | 0.6015 V | extracted blocks | met |
| idd_typical | at most 30 uA | 19.82 uA | 19.82 uA | 19.82 uA | extracted blocks | met |
| tc_trimmed | at most 60 ppm/C | 16.32 ppm/C | 20.2 ppm/C | 35.9 ppm/C | extracted blocks | met |
| line_regulation | at most 2 mV | 0.0003829 mV | 0.0008405 mV | 0.002119 mV | extracted blocks | met |
| psrr_10k | at least 55 dB | 83.74 dB | 86.43 dB | 90.89 dB | extracted blocks | met |
| psrr_1m (stretch) | at least 30 dB | 75.61 dB | 79.96 dB | 84.18 dB | extracted blocks | met |
| startup_time | at most 50 us | 32.3 us |  | 41.03 us | extracted blocks | met |
| start_prereg | 1.45 V to 1.85 V | 1.565 V |  | 1.661 V | extracted blocks | met |
| start_bias | at least 0.1 uA | 0.3662 uA |  | 0.8366 uA | extracted blocks | met |
| start_core | 0.552 V to 0.648 V | 0.5951 V |  | 0.6015 V | extracted blocks | met |
| stability_core | at least 45 deg | 73.02 deg |  | 77.91 deg | extracted blocks | met |
| stability_prereg | at least 45 deg | 59.89 deg |  | 63.38 deg | extracted blocks | met |
| trim_error | -0.5% to 0.5% | -0.2367% |  | 0.2276% | extracted blocks | met |
| untrimmed_spread (stretch) | -8% to 8% at 3 sigma | -4.56% |  | 4.403% | extracted blocks | met |
| testmode_settle | at most 1 mV | 0 mV | 0 mV | 0.0017 mV | extracted blocks | met |
| testmode_disturb | at most 0.5 mV | 0.1117 mV | 0.1367 mV | 0.1616 mV | extracted blocks | met |
| noise (stretch) | at most 100 uV | 243.2 uV | 269 uV | 298.3 uV | extracted blocks | missed |
| model_agreement | at most 1 mV | 0.3412 mV | 0.3412 mV | 0.3412 mV | model against extracted blocks | met |
| logic_bench | at most 0 | 0 | 0 | 0 | RTL in Icarus | met |
| logic_reset | at most 0 | 0 | 0 | 0 | RTL in Icarus | met |
| flow_setup | at least 0 ns | 15.14 ns | 15.14 ns | 15.14 ns | routed controller | met |
| flow_hold | at least 0 ns | 0.2303 ns | 0.2303 ns | 0.2303 ns | routed controller | met |
| flow_routed | at most 0 | 0 | 0 | 0 | routed controller | met |
| vrr_band (own) | 1.45 V to 1.85 V | 1.565 V | 1.597 V | 1.661 V | extracted blocks | met |
| vrr_peak_ramp (own) | at most 1.95 V | 1.612 V |  | 1.663 V | extracted blocks | met |
| vrr_peak_edge (own) | at most 1.95 V | 1.59 V |  | 1.791 V | extracted blocks | met |
| vrr_peak_startup (own) | at most 1.95 V | 1.593 V |  | 1.657 V | extracted blocks | met |
| vrr_peak_step (own) | at most 1.95 V | 1.683 V |  | 1.741 V | extracted blocks | met |
| vrr_min_step (own) | at least 1.35 V | 1.426 V |  | 1.546 V | extracted blocks | met |
| step_keeps_test_word (own) | at most 2 mV | 0.0005 mV |  | 0.0022 mV | extracted blocks | met |
| step_keeps_selection (own) | at most 1 mV | 0.0001 mV |  | 0.0023 mV | extracted blocks | met |
| tenup_mux_off (own) | at most 5 mV | 0.0002052 mV |  | 0.01423 mV | extracted blocks | met |
| tenup_pin_trim (own) | 0.582 V to 0.618 V | 0.5951 V |  | 0.6015 V | extracted blocks | met |
| testmode_half (own) | at most 1 mV | 0 mV | 0 mV | 0.0012 mV | extracted blocks | met |
| testmode_veb (own) | at most 1 mV | 0.0001 mV | 0.0001 mV | 0.0011 mV | extracted blocks | met |
| psrr_prereg_10k (own, stretch) | at least 30 dB | 45.24 dB | 47.23 dB | 50.25 dB | extracted blocks | met |
| psrr_core_10k (own, stretch) | at least 35 dB | 38.28 dB | 39.2 dB | 40.64 dB | extracted blocks | met |
| tc_plain (own, stretch) | at most 60 ppm/C | 43.73 ppm/C | 44.65 ppm/C | 57.75 ppm/C | extracted blocks | met |
| prereg_gain_margin (own) | at least 10 dB | 31.65 dB |  | 33.77 dB | extracted blocks | met |
| stability_state_core (own) | 0.582 V to 0.618 V | 0.5951 V |  | 0.6015 V | extracted blocks | met |
| stability_state_prereg (own) | 0.582 V to 0.618 V | 0.5951 V |  | 0.6015 V | extracted blocks | met |
| psrr_state (own) | 0.582 V to 0.618 V | 0.5951 V | 0.6013 V | 0.6018 V | extracted blocks | met |
| noise_state (own) | 0.582 V to 0.618 V | 0.5951 V | 0.6013 V | 0.6015 V | extracted blocks | met |
| line_state (own) | 0.582 V to 0.618 V | 0.5951 V | 0.6013 V | 0.6018 V | extracted blocks | met |
| prereg_step_overshoot (own) | at most 25% | 1.381% |  | 6.095% | extracted blocks | met |
| core_step_overshoot (own) | at most 25% | 0% |  | 0.003331% | extracted blocks | met |
| load_shift_10na (own) | at most 4 mV | 2.595 mV | 3.052 mV | 3.506 mV | extracted blocks | met |
| load_state (own) | 0.582 V to 0.618 V | 0.5951 V | 0.6013 V | 0.6015 V | extracted blocks | met |
| ota_filter_corner (own) | at most 80 kHz | 49.96 kHz | 58.87 kHz | 71.86 kHz | extracted bias, ota | met |
| core_start_transitions (own) | at most 1 | 0 |  | 0 | extracted blocks | met |
| brownout_restart (own) | -1% to 1% | -0.002378% |  | 0.2084% | extracted blocks | met |
| brownout_vrr_peak (own) | at most 1.95 V | 1.571 V |  | 1.791 V | extracted blocks | met |
| start_core_mismatch (own) | 0.552 V to 0.648 V | 0.5835 V |  | 0.6161 V | extracted blocks | met |
| start_time_mismatch (own) | at most 50 us | 31.02 us |  | 43.82 us | extracted blocks | met |
| ota_saturation (own) | at least 50 mV | 99.18 mV |  | 136.7 mV | extracted blocks | met |
| core_start_residual (own) | at most 1 nA | 4.407e-08 nA |  | 0.0008482 nA | extracted blocks | met |
| prereg_start_residual (own) | at most 50 nA | 0.0024 nA |  | 0.01007 nA | extracted blocks | met |
<!-- end of results table -->

## Typical curves

The curves are drawn by the same script from the waveform files of the same run. Each title names the netlist that was simulated: the five extracted analog blocks with the controller's gate netlist, or the real-number model. V_REF over temperature is taken after the trim search at 27 C, with the res_xhigh_po body coefficient applied. The trim-code curve is the model's, with the parameters that the model bench took at tt.

![V_REF over temperature](datasheet/vref_temperature.png)

![V_REF over supply](datasheet/vref_supply.png)

![Supply rejection](datasheet/psrr.png)

![Start-up](datasheet/startup.png)

![V_REF before trim](datasheet/untrimmed_spread.png)

![V_REF against load](datasheet/vref_load.png)

![V_REF against trim code](datasheet/vref_trim.png)

![Output noise density](datasheet/noise_density.png)

## Start-up

After a 10 us supply ramp to 2.4 V, V_REF settles within 1% in 32.3 us to 41.0 us over the corners and temperatures, and within 43.8 us over 30 mismatch samples at tt, -40 C (startup curve above, startup_time and start_time_mismatch in the table). Allow 50 us from the start of the ramp before you use V_REF. The power-up runs in four phases, which the startup bench prints as milestones from the start of the ramp:

| Corner, 2.4 V | VRR in its band | Bias at 90% | Core start-up released | V_REF within 1% |
|---|---|---|---|---|
| tt, -40 C | 13.2 us | 12.5 us | 24.8 us | 32.3 us |
| tt, 125 C | 15.4 us | 11.1 us | 20.2 us | 38.2 us |
| ss_cold, -40 C | 15.0 us | 14.3 us | 29.8 us | 41.0 us |
| ss_cold, 125 C | 17.7 us | 12.5 us | 23.0 us | 35.8 us |
| ff_hot, -40 C | 11.7 us | 11.1 us | 21.0 us | 34.9 us |
| ff_hot, 125 C | 13.4 us | 9.9 us | 18.1 us | 33.1 us |

The bias runs before the rail has settled into its band, and the OTA's folding stage is charged by followers while the bias starts. The core's start-up compares Q1's emitter with a replica pnp fed from the bias and injects current into Q1's side until Q1 conducts, so the core leaves both its zero-current state and the state in which both pnps are off. The controller accepts words once VRR_OK is high, which is up to 60 us after the start of the ramp at ss_cold, -40 C, so shift the first test word 70 us after the ramp starts or later.

On a 1 us power-up edge VRR peaks at 1.59 V to 1.79 V (vrr_peak_edge), because the pre-regulator limits its pass device's current at any supply. A 1.8 V device of the bias start-up then sees more than 1.95 V for a fraction of a microsecond on an edge to 5.5 V when slow and cold, so ramp the supply in 10 us or more.

## Brown-out

A dip of the supply ends the way a cold start begins. In the brown-out bench the supply dips from the corner supply to 1.0 V, 1.3 V, 1.5 V and 1.8 V, each for 20 us and for 100 us, with 1 us edges, in one train. 50 us after each return V_REF is back within 0.21% of its value before the first dip at every corner, -40 C and 125 C, and VRR peaks at 1.57 V to 1.79 V on the returns (brownout_restart and brownout_vrr_peak in the table). In dropout the pre-regulator's amplifier drives its pass device fully on, and the pass-current limit keeps that drive from charging VRR past its limit when the supply returns. During a deep dip VRR_OK falls, so the controller resets, a trim override is lost and the mux turns off. Shift the test words again after the supply has returned.

## Noise

V_REF's output noise from 10 Hz to 100 kHz is 243 uVrms at ss_cold, 269 uVrms at tt and 298 uVrms at ff_hot, all at 3.3 V, in the noise bench of the whole run of commit 5d3785f on the extracted blocks. That misses the specification's stretch limit of 100 uVrms. The density is about 9 uV/rtHz at 10 Hz, where the pnps' flicker dominates, and 1.3 uV/rtHz to 1.6 uV/rtHz from 1 kHz up to V_REF's own pole near 35 kHz (noise curve above). The figures are estimates from .noise. The kit's res_xhigh_po makes no thermal noise in ngspice, so the bench adds a 4kT/R noise current across every one of them.

The bench also gives each block's share of the noise power:

| Source | ss_cold | tt | ff_hot |
|---|---|---|---|
| OTA (input pair, folding sinks and their degeneration) | 42.6% | 47.5% | 51.7% |
| Core resistors (mostly R2 below the taps) | 43.1% | 40.8% | 39.2% |
| Core pnps | 12.1% | 9.5% | 7.0% |
| Core MOS devices | 0.7% | 0.9% | 1.1% |
| Bias and pre-regulator | 1.5% | 1.3% | 1.1% |

If your circuit needs less noise, buffer V_REF and filter it after the buffer. A single pole near 2 kHz brought the noise to 99 uVrms at tt in a trial with the filter on VREF itself (design notes), and the pnps' flicker then sets most of what is left.

## Trimming

The trim code sets a segment of R3 in binary steps of 0.5%, so each step of the code moves V_REF by about 3 mV, and a higher code gives a higher V_REF. Code 16 is the centre. Code 0 lies about 8% below it and code 31 about 7.5% above, which covers the untrimmed spread shown above.

You trim at 27 C in test mode:

1. Power up with TRIM[4:0] at code 16 (or open) and wait until V_REF has settled.
2. Raise TEN while TCK is low, and shift word 0x01, which selects VREF onto TEST and keeps the pin code.
3. Wait 1 ms and read TEST, which then follows V_REF within 1 mV.
4. Try codes with override words (0x81 + 4 x code, which keeps VREF selected), waiting 1 ms after each, and keep the highest code whose V_REF does not exceed 0.6015 V.
5. Put that code on TRIM[4:0] and lower TEN.

While VREF is selected, any leakage of the tester channel on TEST is drawn from VREF through the T-switch, with V_REF's source resistance and the switch (about 350 kOhm) behind the pin. Keep the channel's leakage under 1 nA, which moves V_REF and the reading by at most about 0.35 mV, a quarter of half a trim step. A channel that leaks 3 nA already moves them by about 1 mV.

The override lasts only while TEN is high. Once TEN falls the controller resets and the core takes TRIM[4:0] again, so the code must be held on the pins (from fuses or the host) in functional mode.

## Test mode

While TEN is high, TDI is sampled on each rising edge of TCK, most significant bit first, and every eighth rising edge applies the word. The controller counts edges from the rise of TEN, so raise TEN only while TCK is low, and change TDI while TCK is low. TCK runs at up to 1 MHz, so a word takes at least 8 us. Words shifted while VRR is still out of its band are lost, because the controller is held in reset until the pre-regulator is up.

| Bits | Field | Values |
|---|---|---|
| 7 | trim override | 1 uses bits 6:2 in place of TRIM[4:0] |
| 6:2 | trim code | 0 to 31, 16 is the centre |
| 1:0 | mux select | 0 off (TEST to VSS), 1 VREF, 2 VRR/2, 3 VEB |

With the pin code kept, word 0x00 turns the mux off, and words 0x01, 0x02 and 0x03 select VREF, VRR/2 and VEB.

VREF reaches the pin through a T-switch whose middle node is grounded while it is off. VRR/2 comes from a divider of two 4 MOhm resistors that is always on, and VEB is the emitter of a replica pnp leg, so selecting either of them switches nothing inside the core loop. While the mux steps among off, VRR/2 and VEB, V_REF moves by no more than the testmode_disturb row of the table.

## Selecting VREF onto the test pin

The TEST pin sits at VSS while it is deselected. When VREF is selected, the tester's 100 pF shares its charge with the 7.6 pF filter capacitor on VREF, so V_REF dips sharply and then recovers through the core's output resistance with a time constant near 35 us. Every circuit that uses V_REF must therefore ignore it for about 1 ms after VREF is selected.

The testmode bench of the whole .ci/run of commit 5d3785f, with 100 pF on TEST, the words shifted at 1 MHz and the extracted blocks, gives these figures, timed from the eighth rising edge of TCK, which applies the word:

| Corner | Lowest V_REF | V_REF 90 us later |
|---|---|---|
| tt, 3.3 V, 27 C | 0.078 V | 0.561 V |
| ss_cold, 2.4 V, -40 C | 0.075 V | 0.546 V |
| ff_hot, 5.5 V, 125 C | 0.084 V | 0.569 V |

After 1 ms the pin is within 1 mV of V_REF (testmode_settle in the table).

## Layout

Every analog block is drawn and checked in DRC and LVS, and the macro's figures in this datasheet come from the blocks' extracted netlists. The top, which places the blocks, wires them and sets the pins, is not drawn yet, so the macro's outline and pin placement are still to come.

| Block | Contents | Size | Area |
|---|---|---|---|
| Pre-regulator | g5v0d10v5 pass device in 20 fingers with its current limit, error amplifier, reference with its 1:8 pair in common centroid, snake resistors, MIM capacitors, VRR and VRRD decoupling, power-good comparator, start-up | 202.7 um x 363.5 um | 73,679 um2 |
| Bias | beta multiplier with its 1:8 pair in a 5 x 5 common-centroid array, cascode branches, start-up | 127.2 um x 61.3 um | 7,797 um2 |
| OTA | input pair in common centroid on two rows, degenerated load mirror and folding sinks with interdigitated resistors, output stage, 5 pF Miller capacitor, output-sink filter | 212.8 um x 218.7 um | 46,539 um2 |
| Core | 3 x 3 pnp array with Q1 at the centre, interdigitated R1, R2 and R3 with its trim, four cascoded legs in common centroid, start-up, 7.6 pF VREF capacitor | 229.4 um x 198.1 um | 45,448 um2 |
| Test mux | T-switch on VREF, VRR/2 and boost dividers as snakes side by side, VRR/2 and VEB gates, level shifters, pin pull-down | 81.2 um x 69.4 um | 5,634 um2 |
| Macro | sum of the blocks above, before the controller and the top's wiring | | 179,097 um2 |

![Pre-regulator layout](pregap_prereg_layout.png)

![Core layout](pregap_core_layout.png)

## Behavioural model

model/pregap_model.sv is a timed real-number SystemVerilog model of the macro for your top-level simulations. Module pregap_model has the macro's ports: VDD, VSS, VREF and TEST are `real`, and TEN, TCK, TDI and TRIM4 to TRIM0 are logic, where a floating pin reads as its pull does (TRIM4 high, the others low). It contains the product's controller, so compile it with rtl/pregap_ctrl.sv, for example `iverilog -g2012 your_bench.sv model/pregap_model.sv rtl/pregap_ctrl.sv`. The die temperature is the variable `temperature` in C, which you may change while the simulation runs, and its starting value is the parameter TEMPERATURE_C.

The model evaluates every 20 ns (STEP_NS):

| Effect | Model |
|---|---|
| Core | V_REF = R3/R2 (V_EB + R2/R1 (V_T ln N + 2 V_OS) + 2 V_OS), with V_EB(T) of Q1 at its PTAT current, ln N and both ratios over temperature, the trim step, and the OTA's error V_OS at the taps (its offset over temperature, and the rail's change over its gain) |
| Pre-regulator | VRR = VRR_NOMINAL_V plus the line and ripple from VDD through a lead-lag (low-frequency rejection, its corner and the pole of VRR's capacitor), limited to VDD - VRR_DROPOUT_V |
| Core supply | V_REF follows VRR through a second lead-lag, from the core's own rejection |
| Start-up | VRR_OK rises PREREG_DELAY_NS after VDD passes VDD_START_V, and the core is released CORE_DELAY_NS later; V_REF then rises through its filter, slewing at the leg current into 7.6 pF |
| Test path | The controller's selects route VREF, VRR/2 or V_EB to TEST through the path's resistance into 100 pF; selecting VREF shares its charge with the pin |

The default parameters are the ones that the model bench (scripts/model_bench.py) took at tt from block runs: the pnp pair and the resistor strings of the core's schematic held in balance by an ideal amplifier, the OTA with the bias on one core leg, the pre-regulator alone with the core's load, and the bias, OTA and core from an ideal rail. The bench writes the parameters of its corner as defparam lines (pregap_model_parameters.svh in its run folder), runs the model in Icarus and compares it with the transistor macro over temperature at the same trim code. The model does not include noise, mismatch or the process corners other than through those parameters. The bench runs the model once with its own parameters and once with the shipped defaults, and both must agree with the macro. In the whole .ci/run of commit 5d3785f the model's V_REF at code 16 stayed within 0.34 mV of the transistor macro's from -40 C to 125 C at tt in both runs (model_agreement, at most 1 mV), with every res_xhigh_po length scaled by the body coefficient of sky130_fd_pr's card in the macro and in the block runs.
