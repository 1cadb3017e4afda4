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
| pregap_prereg | spice/pregap_prereg.spice | layout/pregap_prereg.tcl | 202.7 x 363.5 um, 73,679 um2 | clean, match | vrr_block | in model/pregap_model.sv |
| pregap_bias | spice/pregap_bias.spice | layout/pregap_bias.tcl | 127.2 x 61.3 um, 7,797 um2 | clean, match | ibias_block | in model/pregap_model.sv |
| pregap_ota | spice/pregap_ota.spice | layout/pregap_ota.tcl | 212.8 x 218.7 um, 46,539 um2 | clean, match | ota_offset_block | in model/pregap_model.sv |
| pregap_core | spice/pregap_core.spice | layout/pregap_core.tcl | 229.4 x 198.1 um, 45,448 um2 | clean, match | vref_block, dead_state_restart | in model/pregap_model.sv |
| pregap_mux | spice/pregap_mux.spice | layout/pregap_mux.tcl | 81.2 x 69.4 um, 5,634 um2 | clean, match | pin_follow | in model/pregap_model.sv |
| pregap_ctrl | rtl/pregap_ctrl.sv, gate netlist build/ctrl/pregap_ctrl.spice | routed by the OpenROAD flow (flow/) | | flow's own checks | logic and flow rows | rtl/pregap_ctrl.sv inside the model |

The extracted netlist of every drawn block is what the macro benches simulate (`signoff extract signoff/pregap_BLOCK.toml` writes it to build/extracted/). The blocks' areas add up to 179,097 um2 before the top's wiring.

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

model/pregap_model.sv is a timed real-number SystemVerilog model of the macro, with the same ports, for top-level simulation. It follows the core's equation with V_EB over temperature, the resistor ratios, the trim step and the OTA's offset and gain, the pre-regulator's and the core's rejection, the start-up delays and the test path with the product's controller inside. Its parameters come from block runs of the model bench (scripts/model_bench.py), which runs the pnp pair and resistor strings of the core's schematic in an ideal balance, the OTA with the bias on one core leg, the pre-regulator alone and the core from an ideal rail, all at the same corner as the comparison. The block runs and the macro both scale every res_xhigh_po length by the body coefficient of sky130_fd_pr's card at each temperature, which ngspice drops. The bench then runs the model in Icarus over -40 C to 125 C, once with the parameters it has just taken and once with the defaults shipped in model/pregap_model.sv, and prints the larger difference from the transistor macro's V_REF (model_agreement), so defaults that a change has left behind fail the row. Because the model reads the core's schematic and the macro simulates the drawn core, a slip in either one shows as a disagreement.

## Controller

The controller (rtl/pregap_ctrl.sv) is checked in two command benches. tests/logic/ holds a self-checking Icarus testbench around the model, which shifts words at 1 MHz and checks the trim override, each mux select, the return to the pin trim, TEN held high through power-up and TEN rising near a TCK edge, and a reset test that drives 3,208 input sequences from power-up and counts unknown outputs (tests/logic/README.md). flow/ctrl_flow.py runs the stock OpenROAD flow on the controller for sky130_fd_sc_hd and reports the routed design's setup and hold slack at the ss_n40C_1v40 and ff_n40C_1v95 libraries, with a 5% derate at 1 MHz, and its route violations. The flow's `make lvs` is not used, because it fails as installed.

## Results

Every figure below comes from one run of `.ci/run` in a clean clone of commit 5d3785f on 2026-12-27, with an empty HOME, which took 54.9 minutes on 8 cores (3293 s) with nothing else running and ended SIGNOFF PASS for signoff/pregap.toml and for the configurations of the five analog blocks. Every macro bench simulated the five extracted analog blocks and the controller's gate netlist, with estimated loads only on the wires between the blocks. The worst value over the row's corners, temperatures and samples is given. The schematic column gives the worst value of `make schematic-run`, the same rows on the blocks' schematics (commit 4d260b7, whose schematics differ from those of 5d3785f only in comments, outside CI), where it differs from the extracted one by more than a tenth of the row's margin. That run passed all 52 of its items in 35 minutes on 8 cores beside a run of `make resistor-tc`. The table was written by `make results-table` (scripts/results_table.py), and the datasheet's table gives the minimum, typical and maximum of every row from the same run.

| Row | Limit | Worst, extracted | Where | Schematic | Status |
|---|---|---|---|---|---|
| vref_typical | 0.594 V to 0.606 V | 0.6013 V | tt |  | met |
| vref_corners | 0.582 V to 0.618 V | 0.5951 V | ff_hot temp=125 |  | met |
| idd_typical | at most 30 uA | 19.82 uA | tt |  | met |
| tc_trimmed | at most 60 ppm/C | 35.9 ppm/C | ff_hot |  | met |
| line_regulation | at most 2 mV | 0.002119 mV | ff_hot temp=-40 |  | met |
| psrr_10k | at least 55 dB | 83.74 dB | ss_cold temp=27 vdd=3.3 | 92.62 dB | met |
| psrr_1m (stretch) | at least 30 dB | 75.61 dB | ss_cold temp=-40 vdd=3.3 | 88.95 dB | met |
| startup_time | at most 50 us | 41.03 us | ss_cold temp=-40 vdd=2.4 | 42.18 us | met |
| start_prereg | 1.45 V to 1.85 V | 1.565 V | ss_cold temp=-40 |  | met |
| start_bias | at least 0.1 uA | 0.3662 uA | ss_cold temp=-40 |  | met |
| start_core | 0.552 V to 0.648 V | 0.5951 V | ff_hot temp=125 |  | met |
| stability_core | at least 45 deg | 73.02 deg | ff_hot temp=-40 |  | met |
| stability_prereg | at least 45 deg | 59.89 deg | ss_cold temp=125 vdd=5.5 | 54.52 deg | met |
| trim_error | -0.5% to 0.5% | -0.2367% | tt sample 25 | 0.2434% | met |
| untrimmed_spread (stretch) | -8% to 8% at 3 sigma | -4.56% | tt, 3sigma of 30 samples | 4.912% | met |
| testmode_settle | at most 1 mV | 0.0017 mV | ff_hot |  | met |
| testmode_disturb | at most 0.5 mV | 0.1616 mV | ff_hot | 0.0958 mV | met |
| noise (stretch) | at most 100 uV | 298.3 uV | ff_hot vdd=3.3 |  | missed |
| model_agreement | at most 1 mV | 0.3412 mV | tt |  | met |
| logic_bench | at most 0 | 0 | tt |  | met |
| logic_reset | at most 0 | 0 | tt |  | met |
| flow_setup | at least 0 ns | 15.14 ns | tt |  | met |
| flow_hold | at least 0 ns | 0.2303 ns | tt |  | met |
| flow_routed | at most 0 | 0 | tt |  | met |
| vrr_band (own) | 1.45 V to 1.85 V | 1.565 V | ss_cold temp=-40 |  | met |
| vrr_peak_ramp (own) | at most 1.95 V | 1.663 V | ff_hot temp=125 |  | met |
| vrr_peak_edge (own) | at most 1.95 V | 1.791 V | ss_cold temp=-40 vdd=5.5 | 1.685 V | met |
| vrr_peak_startup (own) | at most 1.95 V | 1.657 V | ff_hot temp=125 vdd=2.4 |  | met |
| vrr_peak_step (own) | at most 1.95 V | 1.741 V | ff_hot temp=125 | 1.699 V | met |
| vrr_min_step (own) | at least 1.35 V | 1.426 V | ss_cold temp=-40 | 1.527 V | met |
| step_keeps_test_word (own) | at most 2 mV | 0.0022 mV | ff_hot temp=125 |  | met |
| step_keeps_selection (own) | at most 1 mV | 0.0023 mV | ss_cold temp=125 |  | met |
| tenup_mux_off (own) | at most 5 mV | 0.01423 mV | ff_hot temp=125 |  | met |
| tenup_pin_trim (own) | 0.582 V to 0.618 V | 0.5951 V | ff_hot temp=125 |  | met |
| testmode_half (own) | at most 1 mV | 0.0012 mV | ff_hot |  | met |
| testmode_veb (own) | at most 1 mV | 0.0011 mV | ff_hot |  | met |
| psrr_prereg_10k (own, stretch) | at least 30 dB | 45.24 dB | ss_cold temp=-40 vdd=3.3 | 50.34 dB | met |
| psrr_core_10k (own, stretch) | at least 35 dB | 38.28 dB | ss_cold temp=27 vdd=3.3 | 42.28 dB | met |
| tc_plain (own, stretch) | at most 60 ppm/C | 57.75 ppm/C | ff_hot |  | met |
| prereg_gain_margin (own) | at least 10 dB | 31.65 dB | ff_hot temp=-40 vdd=2.4 |  | met |
| stability_state_core (own) | 0.582 V to 0.618 V | 0.5951 V | ff_hot temp=125 |  | met |
| stability_state_prereg (own) | 0.582 V to 0.618 V | 0.5951 V | ff_hot temp=125 vdd=2.4 |  | met |
| psrr_state (own) | 0.582 V to 0.618 V | 0.5951 V | ff_hot temp=125 vdd=3.3 |  | met |
| noise_state (own) | 0.582 V to 0.618 V | 0.5951 V | ff_hot vdd=3.3 |  | met |
| line_state (own) | 0.582 V to 0.618 V | 0.5951 V | ff_hot temp=125 |  | met |
| prereg_step_overshoot (own) | at most 25% | 6.095% | ff_hot temp=125 | 0.2102% | met |
| core_step_overshoot (own) | at most 25% | 0.003331% | ss_cold temp=125 |  | met |
| load_shift_10na (own) | at most 4 mV | 3.506 mV | ss_cold |  | met |
| load_state (own) | 0.582 V to 0.618 V | 0.5951 V | ff_hot |  | met |
| ota_filter_corner (own) | at most 80 kHz | 71.86 kHz | ff_hot | 73.06 kHz | met |
| core_start_transitions (own) | at most 1 | 0 | tt temp=-40 |  | met |
| brownout_restart (own) | -1% to 1% | 0.2084% | ss_cold temp=-40 | 0.1231% | met |
| brownout_vrr_peak (own) | at most 1.95 V | 1.791 V | ff_hot temp=125 | 1.74 V | met |
| start_core_mismatch (own) | 0.552 V to 0.648 V | 0.5835 V | tt temp=-40 vdd=2.4 sample 23 | 0.6266 V | met |
| start_time_mismatch (own) | at most 50 us | 43.82 us | tt temp=-40 vdd=2.4 sample 10 |  | met |
| ota_saturation (own) | at least 50 mV | 99.18 mV | ss_cold temp=-40 |  | met |
| core_start_residual (own) | at most 1 nA | 0.0008482 nA | ff_hot temp=125 |  | met |
| prereg_start_residual (own) | at most 50 nA | 0.01007 nA | ff_hot temp=125 |  | met |

Each block's configuration passed with zero DRC errors in Magic's and KLayout's rules, an LVS match and its row on the block alone at every corner:

| Configuration | Row | Figures at tt, ss_cold, ff_hot | Planted layout fault, caught by |
|---|---|---|---|
| pregap_prereg.toml | vrr_block, 1.45 V to 1.85 V | 1.597, 1.565, 1.662 V | one pass-device finger left without its VDD strip (LVS) |
| pregap_bias.toml | ibias_block, 0.3 uA to 1.0 uA | 0.526, 0.367, 0.829 uA | an XM2 unit of the 1:8 pair drawn as a dummy (LVS) |
| pregap_ota.toml | ota_offset_block, -0.4 mV to 0.15 mV | -0.025, -0.011, -0.207 mV | an input-pair unit wired to the other side (LVS) |
| pregap_core.toml | vref_block (0.582 V to 0.618 V) and dead_state_restart (-1% to 1% at -40 C) | 0.6013, 0.6015, 0.5951 V and 0.001, 0.042, 0.000% | a missing trim unit (LVS) |
| pregap_mux.toml | pin_follow, -0.02 mV to 0.02 mV | 0, 0, -0.0019 mV | the grounding switch's drain on VSS instead of the T-switch's middle (LVS) |

The macro's planted faults were all caught: swapped OTA inputs and a reversed trim bus in the top (vref_typical), R1 typed 2 um short in the core's schematic (model_agreement) and swapped VRR/2 and VEB select codes in the controller (logic bench).

The brown-out bench runs a train of dips to 1.0 V, 1.3 V, 1.5 V and 1.8 V, each for 20 us and 100 us, and the edge bench powers up on a 1 us edge to 2.4 V and to 5.5 V. Both hold VRR under 1.95 V at every corner, -40 C and 125 C, because the pre-regulator limits its pass current at any supply (doc/design_notes.md). The bias start-up and the OTA's boost feed together leave 127 nA once running at ff_hot, 125 C, under the 0.2 uA that the plan allows (bias block bench).

The noise stretch row is missed at 243 uVrms to 298 uVrms. The noise bench prints each block's share of the noise power: the OTA 43% to 52%, the core's resistors 39% to 43% and the core's pnps 7% to 12%. Three trials recorded in doc/design_notes.md show that 100 uVrms on VREF needs about 243 pF there (99.4 uVrms at tt) and a buffered path that charges it while the core starts, which is the buffered output planned beyond the specification, so the row stays a printed miss.

.ci/run is over its aim of 30 minutes on 8 cores. In the run above it used 385 CPU-minutes, and the macro's configuration took 47.9 minutes for its rows and 5.4 minutes for its planted faults. The extracted blocks slow every bench. No row was dropped or eased to save time.

The model's default parameters are the values that its bench took at tt on commit 95761c1, and model_agreement holds the model with those defaults to the macro as well.

## Running it

You need the tools that .ci/run checks for (ngspice, Yosys, Icarus Verilog, Magic, OpenROAD, Python 3 with pytest), the SKY130 kit under $PDK_ROOT and OpenROAD-flow-scripts under $FLOW_HOME. The project also needs `signoff`, the sign-off tool, which runs the benches at the corners and judges every figure against signoff/pregap.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the main bench at the typical corner, which prints V_REF (vref_v) among its figures:

    make main

Run the tests, which is what .ci/run calls:

    make ci

`make ci` builds the controller netlist and every analog block's GDS from source, runs the pytest cases of the measurement code in scripts/, and then runs `signoff run` on every configuration in signoff/.

`make logic` and `make flow` run the controller's testbench and its flow alone. `make layout-plots` draws the blocks' layout pictures in doc/ (layout/plot_layout.py). After a whole run, `make datasheet` draws the datasheet's curves in doc/datasheet/ and writes its results table from build/signoff/pregap (scripts/datasheet.py, which draws with matplotlib, installed by the target from scripts/datasheet-requirements.txt).

`make schematic-run` runs the macro's rows on the blocks' schematics outside CI, and `make results-table` then writes the results table above from build/signoff/pregap beside it. Two longer sweeps run outside CI. `make crossings` runs the main, startup and stability benches where the corners do not reach (doc/crossings.md), and `make resistor-tc` runs startup, psrr and stability at both temperature ends with the res_xhigh_po body coefficient applied by length scaling (doc/design_notes.md).

## Documents

- doc/datasheet.md: the datasheet, for integrating the macro.
- doc/design_review.rst: the cases found in the plan before design, their fixes and the runs that cover them.
- doc/design_notes.md: failures met during design, with cause and fix.
- doc/crossings.md: the runs outside the sign-off corners.
