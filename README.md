# Pregap

Pregap is a 0.6 V bandgap reference hard macro on SKY130 for automotive and industrial sensor-interface chips. It runs from a raw 2.4 V to 5.5 V supply over -40 C to 125 C and is trimmed to 0.600 V. A self-biased pre-regulator in g5v0d10v5 devices makes a quiet 1.6 V rail (VRR), and a Banba current-mode core in 1.8 V devices with cascoded current sources runs from that rail, so the core sees a supply already cleaned by the regulator's rejection. A production tester trims and observes the reference over three wires and one analog test pin.

The core follows

    V_REF = R3/R2 * (V_EB + R2/R1 * kT/q * ln 8)

with one pnp_05v5 against eight, res_xhigh_po resistors throughout and a 5-bit binary trim of R3.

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

Each block is one hand-written SPICE subcircuit in spice/, and spice/pregap.spice is the macro top. The test controller is SystemVerilog in rtl/pregap_ctrl.sv. The build maps it to sky130_fd_sc_hd cells with Yosys and writes build/ctrl/pregap_ctrl.spice, which the benches simulate on the kit's transistor models.

Each analog block is drawn by a short Magic script in layout/ on the kit's device generators, with the drawing primitives shared in layout/draw.tcl. `make layout` writes each block's GDS under build/layout/, and each block has a sign-off configuration of its own (signoff/pregap_BLOCK.toml) with zero DRC errors, an LVS match, one row on the block alone and one planted layout fault. Every macro bench simulates the five extracted analog blocks and the controller's gate netlist. Only the wires between the blocks are still estimated, in spice/pregap.spice, until the top is drawn.

| Block | Schematic | Layout | Size | DRC, LVS | Row on the block alone | Model |
|---|---|---|---|---|---|---|
| pregap_prereg | spice/pregap_prereg.spice | layout/pregap_prereg.tcl | 200.2 x 357.5 um, 71,573 um2 | clean, match | vrr_block | in model/pregap_model.sv |
| pregap_bias | spice/pregap_bias.spice | layout/pregap_bias.tcl | 127.2 x 61.3 um, 7,797 um2 | clean, match | ibias_block | in model/pregap_model.sv |
| pregap_ota | spice/pregap_ota.spice | layout/pregap_ota.tcl | 212.8 x 218.7 um, 46,539 um2 | clean, match | ota_offset_block | in model/pregap_model.sv |
| pregap_core | spice/pregap_core.spice | layout/pregap_core.tcl | 229.4 x 198.1 um, 45,448 um2 | clean, match | vref_block, dead_state_restart | in model/pregap_model.sv |
| pregap_mux | spice/pregap_mux.spice | layout/pregap_mux.tcl | 81.2 x 74.3 um, 6,033 um2 | clean, match | pin_follow | in model/pregap_model.sv |
| pregap_ctrl | rtl/pregap_ctrl.sv, gate netlist build/ctrl/pregap_ctrl.spice | routed by the OpenROAD flow (flow/) | | flow's own checks | logic and flow rows | rtl/pregap_ctrl.sv inside the model |

The extracted netlist of every drawn block is what the macro benches simulate (`signoff extract signoff/pregap_BLOCK.toml` writes it to build/extracted/). The blocks' areas add up to 177,390 um2 before the top's wiring.

| Pre-regulator | Bias | OTA |
|---|---|---|
| ![Pre-regulator layout](doc/pregap_prereg_layout.png) | ![Bias layout](doc/pregap_bias_layout.png) | ![OTA layout](doc/pregap_ota_layout.png) |

| Core | Test mux |
|---|---|
| ![Core layout](doc/pregap_core_layout.png) | ![Mux layout](doc/pregap_mux_layout.png) |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 2.4 V to 5.5 V | raw supply |
| VSS | ground | 0 V | |
| VREF | analog out | 0.600 V after trim | unbuffered, about 300 kOhm source resistance, so keep the DC load under 10 nA |
| TEST | analog out | 0 V to VRR | test pin for a 100 pF tester load, pulled to VSS when no node is selected |
| TEN | digital in | VRR level | test enable, weak pull-down; low holds the controller in reset; raise it only while TCK is low |
| TCK | digital in | VRR level | test clock up to 1 MHz, weak pull-down |
| TDI | digital in | VRR level | serial data, sampled on the rising edge of TCK, weak pull-down |
| TRIM[4:0] | digital in | 0 V or 1.5 V to 1.95 V | trim code from the host; open pins give code 16 |

## Test mode

While TEN is high, TDI shifts in on each rising edge of TCK, most significant bit first, and every eighth edge applies the word. The controller resets while TEN is low or while its own rail is not up, and then the mux is off and the core takes TRIM[4:0].

| Bits | Field | Values |
|---|---|---|
| 7 | trim override | 1 uses bits 6:2 in place of TRIM[4:0] |
| 6:2 | trim code | 0 to 31, 16 is the centre |
| 1:0 | mux select | 0 off (pin to VSS), 1 VREF, 2 VRR/2, 3 VEB |

The datasheet (doc/datasheet.md) gives the trim procedure, the timing of the test words and the dip of V_REF when it is selected onto the pin.

## Model

model/pregap_model.sv is a timed real-number SystemVerilog model of the macro, with the same ports, for top-level simulation. It follows the core's equation with V_EB over temperature, the resistor ratios, the trim step and the OTA's offset and gain, the pre-regulator's and the core's rejection, the start-up delays and the test path with the product's controller inside. Its parameters come from block runs of the model bench (scripts/model_bench.py), which runs the pnp pair and resistor strings of the core's schematic in an ideal balance, the OTA with the bias on one core leg, the pre-regulator alone and the core from an ideal rail, all at the same corner as the comparison. The bench then runs the model in Icarus over -40 C to 125 C and prints the largest difference from the transistor macro's V_REF (model_agreement). Because the model reads the core's schematic and the macro simulates the drawn core, a slip in either one shows as a disagreement.

## Controller

The controller (rtl/pregap_ctrl.sv) is checked in two command benches. tests/logic/ holds a self-checking Icarus testbench around the model, which shifts words at 1 MHz and checks the trim override, each mux select, the return to the pin trim, TEN held high through power-up and TEN rising near a TCK edge, and a reset test that drives 3,208 input sequences from power-up and counts unknown outputs (tests/logic/README.md). flow/ctrl_flow.py runs the stock OpenROAD flow on the controller for sky130_fd_sc_hd and reports the routed design's setup and hold slack at the ss_n40C_1v40 and ff_n40C_1v95 libraries, with a 5% derate at 1 MHz, and its route violations. The flow's `make lvs` is not used, because it fails as installed.

## Results

Every figure below comes from one run of `.ci/run` in a clean clone of commit 4bd19da on 2026-12-26, with an empty HOME and nothing else running, which took 40.0 minutes on 8 cores and ended SIGNOFF PASS for both signoff/pregap.toml and signoff/pregap_core.toml. A run of commit efc6099, whose circuits, benches and scripts are the same, took 31.7 minutes and wrote the same spec/values.csv, and a run of commit 17ca70f, which adds the documents and renames three test-case files, took 35.9 minutes, ended SIGNOFF PASS for both configurations and gave the same minimum and maximum of every row. The core is simulated from its extracted layout (marked extracted); the other blocks from their schematics, with the controller as its synthesised gate netlist on the kit's transistor models. The worst value over the row's corners, temperatures and samples is given. The datasheet's table gives the minimum, typical and maximum of every row from the same run.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| vref_typical | 0.594 V to 0.606 V | 0.6013 V | tt, 27 C | extracted | met |
| vref_corners | 0.582 V to 0.618 V | 0.5960 V to 0.6013 V | every corner, -40 C and 125 C | extracted | met |
| idd_typical | at most 30 uA | 16.7 uA | tt, 3.3 V | extracted | met |
| tc_trimmed | at most 60 ppm/C | 29.2 ppm/C | ss_cold | extracted | met |
| line_regulation | at most 2 mV | 0.0002 mV | every corner, 2.4 V to 5.5 V | extracted | met |
| psrr_10k | at least 55 dB | 89.4 dB | ss_cold, 125 C | extracted | met |
| psrr_1m (stretch) | at least 30 dB | 95.3 dB | ff_hot, -40 C | extracted | met |
| startup_time | at most 50 us | 42.0 us | ss_cold, 125 C, 2.4 V (32.5 us at ff_hot, 125 C) | extracted | met |
| start_prereg | 1.45 V to 1.85 V | 1.567 V | ss_cold, 125 C | extracted | met |
| start_bias | at least 0.1 uA | 0.400 uA | ss_cold, -40 C | extracted | met |
| start_core | 0.552 V to 0.648 V | 0.5960 V | ff_hot, 125 C | extracted | met |
| stability_core | at least 45 deg | 74.7 deg | ff_hot, 125 C | extracted | met |
| stability_prereg | at least 45 deg | 74.6 deg | ff_hot, 125 C, 5.5 V | extracted | met |
| trim_error | -0.5% to 0.5% | -0.20% to 0.24% | 30 samples at tt | extracted | met |
| untrimmed_spread (stretch) | -8% to 8% at 3 sigma | -4.8% to 4.8% | 30 samples at tt | extracted | met |
| testmode_settle | at most 1 mV | 0.002 mV | ff_hot | extracted | met |
| testmode_disturb | at most 0.5 mV | 0.184 mV | tt | extracted | met |
| noise (stretch) | at most 100 uVrms | 302 uVrms | ff_hot | extracted | missed |
| model_agreement | at most 1 mV | 0.256 mV | tt, -40 C | model against extracted | met |
| logic_bench, logic_reset | 0 | 0, 0 | one run | RTL in Icarus | met |
| flow_setup, flow_hold | at least 0 ns | 15.14 ns, 0.230 ns | ss_n40C_1v40, ff_n40C_1v95 | routed controller | met |
| flow_routed | 0 | 0 | one run | routed controller | met |
| brownout_restart (own) | -1% to 1% | 0.046% | ss_cold, -40 C | extracted | met |
| brownout_vrr_peak (own) | at most 1.95 V | 1.893 V | ff_hot, 125 C | extracted | met |
| start_time_mismatch (own) | at most 50 us | 43.8 us | 30 samples at tt, -40 C, 2.4 V | extracted | met |
| dead_state_restart (own, pregap_core.toml) | -1% to 1% | 0.022% | ss_cold, -40 C | extracted core, ideal rail | met |
| vrr_band (own) | 1.45 V to 1.85 V | 1.567 V | ss_cold, 125 C | extracted | met |
| vrr_peak_ramp, vrr_peak_startup, vrr_peak_step (own) | at most 1.95 V | 1.650 V, 1.637 V, 1.876 V | ff_hot, -40 C; ff_hot, -40 C; ss_cold, -40 C | extracted | met |
| vrr_min_step (own) | at least 1.35 V | 1.467 V | ss_cold, 125 C | extracted | met |
| step_keeps_test_word, step_keeps_selection (own) | at most 2 mV, 1 mV | 0.0018 mV, 0.0026 mV | ss_cold | extracted | met |
| tenup_mux_off, tenup_pin_trim (own) | at most 5 mV, 0.582 V to 0.618 V | 0.015 mV, 0.5960 V | ff_hot, 125 C | extracted | met |
| testmode_half, testmode_veb (own) | at most 1 mV | 0.0014 mV, 0.0011 mV | ff_hot | extracted | met |
| psrr_prereg_10k, psrr_core_10k (own, stretch) | at least 30 dB, 35 dB | 47.3 dB, 42.1 dB | ss_cold, 125 C | extracted | met |
| tc_plain (own, stretch) | at most 60 ppm/C | 49.5 ppm/C | ff_hot | extracted | met |
| stability, psrr, noise and line state rows (own) | 0.582 V to 0.618 V | 0.5960 V to 0.6017 V | every run | extracted | met |
| prereg_step_overshoot, core_step_overshoot (own) | at most 25% | 5.9%, 0.002% | ff_hot, 125 C; ss_cold, 125 C | extracted | met |
| core_start_transitions (own) | at most 1 | 0 | every corner, -40 C and 125 C | extracted | met |
| start_core_mismatch (own) | 0.552 V to 0.648 V | 0.581 V to 0.621 V | 30 samples at tt, -40 C, 2.4 V | extracted | met |
| ota_saturation (own) | at least 50 mV | 110 mV | ss_cold, -40 C | extracted | met |
| core_start_residual, prereg_start_residual (own) | at most 1 nA, 50 nA | 0.0008 nA, 0.002 nA | ff_hot, 125 C | extracted | met |
| load_shift_10na, load_state (own) | at most 4 mV, 0.582 V to 0.618 V | 3.51 mV, 0.5960 V | ss_cold; ff_hot | extracted | met |
| ota_filter_corner (own) | at most 80 kHz | 73.2 kHz | ff_hot | schematic | met |

The startup bench prints the power-up's milestones beside settle_us. At ss_cold, 125 C, 2.4 V, VRR is in its band at 17.2 us, the bias at 90% of its current at 11.3 us, the core's start-up released at 20.5 us and V_REF within 1% at 42.0 us (the datasheet gives every corner). The planted faults were all caught: swapped OTA inputs and a reversed trim bus in the top (vref_typical), R1 typed 2 um short in the core's schematic (model_agreement), swapped VRR/2 and VEB select codes in the controller (logic bench), and a missing trim unit in the core's layout (LVS). signoff/pregap_core.toml reports zero DRC errors, an LVS match of the core's 88 devices and 16 ports, vref_block within 0.582 V to 0.618 V and dead_state_restart within 1% at every corner.

The noise stretch row is missed at 241 uVrms to 302 uVrms. The noise bench prints each block's share of the noise power: the OTA 40% to 53%, the core's resistors 38% to 46% and the core's pnps 7% to 13%. Three trials recorded in doc/design_notes.md show that 100 uVrms on VREF needs about 243 pF there (99.4 uVrms at tt) and a buffered path that charges it while the core starts, which is the buffered output planned beyond the specification, so the row stays a printed miss. The OTA's output-sink filter capacitors are PMOS devices in accumulation, which hold their value at NK's bias at every corner (ota_filter_corner), and they cost the start-up about 4.5 us at ss_cold, 125 C and 9 us at tt, 125 C against the run of commit c1953db, still inside the 50 us limit. The dead-state block run of the core also passes with the former detector, because the OTA then drifts out of the dead region on its own in that run, so the macro's brown-out bench is the test that shows the fault of that detector (-63.6% at tt, -40 C).

The model's default parameters are the values that its bench took in the run of commit c1953db, and model_agreement, the logic bench and the flow gave the same figures in this run. The bench overrides every default with its own figures, so model_agreement does not depend on them.

## Running it

You need the tools that .ci/run checks for (ngspice, Yosys, Icarus Verilog, Magic, OpenROAD, Python 3 with pytest), the SKY130 kit under $PDK_ROOT and OpenROAD-flow-scripts under $FLOW_HOME. The project also needs `signoff`, the sign-off tool, which runs the benches at the corners and judges every figure against signoff/pregap.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the main bench at the typical corner, which prints V_REF (vref_v) among its figures:

    make main

Run the tests, which is what .ci/run calls:

    make ci

`make ci` builds the controller netlist and every analog block's GDS from source, runs the pytest cases of the measurement code in scripts/, and then runs `signoff run` on every configuration in signoff/.

`make logic` and `make flow` run the controller's testbench and its flow alone. `make layout-plots` draws the blocks' layout pictures in doc/ (layout/plot_layout.py). After a whole run, `make datasheet` draws the datasheet's curves in doc/datasheet/ and writes its results table from build/signoff/pregap (scripts/datasheet.py, which draws with matplotlib, installed by the target from scripts/datasheet-requirements.txt).

Two longer sweeps run outside CI. `make crossings` runs the main, startup and stability benches where the corners do not reach (doc/crossings.md), and `make resistor-tc` runs startup, psrr and stability at both temperature ends with the res_xhigh_po body coefficient applied by length scaling (doc/design_notes.md).

## Documents

- doc/datasheet.md: the datasheet, for integrating the macro.
- doc/design_review.rst: the cases found in the plan before design, their fixes and the runs that cover them.
- doc/design_notes.md: failures met during design, with cause and fix.
- doc/crossings.md: the runs outside the sign-off corners.
