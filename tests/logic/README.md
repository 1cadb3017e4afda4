# Controller logic benches

The test controller (rtl/pregap_ctrl.sv) is simulated in Icarus Verilog inside the macro's real-number model, so every check sees the pins with their pulls, VRR_OK from the pre-regulator model and the analog nodes that the mux puts on TEST. Two benches are run:

| Bench | Top module | Figure |
|---|---|---|
| Test mode testbench | pregap_tb | failures |
| Reset test | pregap_reset_tb | unknown_outputs (and its own failures) |

Run both from the project root with `make logic` (or `python3 tests/logic/run_logic.py`). The runner compiles each bench with `iverilog -g2012`, runs it with `vvp -n` in $SIGNOFF_DIR (build/logic when that is not set), echoes every check line and ends with `failures = N` and `unknown_outputs = N`. The failures of both benches are added. A bench that fails to compile, fails to run or ends without its summary is counted as one more failure, and the runner then exits with status 1. The whole run takes about 23 s.

## Test mode testbench

The tester drives TCK at 1 MHz, changes TDI on the falling edge and raises TEN while TCK is low. The supply ramps from 0 to 3.3 V in 10 us with TEN already high. Results are compared with the model's own parameters and nodes, never with fixed volts, because V_REF's level and the trim step are model parameters.

| Group | Checks |
|---|---|
| TEN high through power-up | Trim from the pins and the mux off every 100 ns until VRR_OK while TCK clocks ones, then the first two words after VRR_OK |
| Trim override | Every code from 0 to 31 reaches the core, and V_REF over its value at the pin code is 1 + TRIM_STEP (code - 16) within 0.05 of a step |
| Reset by TEN | Trim back to the pins and the mux off as TEN falls, TEST below 1 mV, V_REF back at the pin code, TCK ignored while TEN is low |
| Pin trim in test mode | Trim follows the pins while bit 7 is clear and ignores them while it is set |
| Mux select | TEST within 1 mV of VREF, VRR/2 (half the model's VRR), V_EB or 0 V after ten time constants of each path, in several orders |
| Word framing | Two words back to back, nothing applied after seven bits, a broken word dropped at TEN low |
| TEN near a TCK edge | TEN rising 495, 250 and 5 ns before a rising edge (TCK low) and 5, 250 and 495 ns after it (TCK high) |
| Brown-out with TEN high | A supply dip below VDD_START_V clears the word, and words work once VRR_OK returns |

In RTL the controller frames the word from the first rising edge after TEN, whatever the level of TCK when TEN rises. An edge a few nanoseconds before TEN is ignored and an edge a few nanoseconds after it is the first bit. Note that this says nothing about the recovery and removal times of the synthesised flip-flops, which only the netlist's timing can show. Testers must keep to the datasheet rule and raise TEN while TCK is low.

## Reset test

Every case starts from time 0 in its own copy of the model, so the controller's flip-flops start unknown. A case holds a level on each of TEN, TCK, TDI and TRIM4 to TRIM0 through power-up, then plays TCK edges and the release of TEN (driven low or floated) in a given order. Its outputs are read once TEN is low with VRR_OK high, and again after the pins held at x are floated and the core is released.

| Part | Cases | Content |
|---|---|---|
| Held levels | 2304 | Every 0 and 1 combination of the eight pins, and x and z on each pin in turn with every combination of the other seven |
| Release orders | 504 | Every 0 and 1 combination of TEN, TCK and TDI against 63 sequences: no pulse, one pulse or eight pulses with TEN released before, between or after any edge, all before VRR_OK, across it or after it |
| Random | 400 | Every pin at 0, 1, x or z and a sequence of up to eight pulses, drawn from seed 5eed0001 |

The held-levels part plays the 63 sequences in turn. An output counts once in unknown_outputs if it is x or z at either reading (a trim bit whose own pin is held at x is not read the first time). VREF and TEST count if they are not finite numbers. A case also fails if the controller is not in its reset state (trim from the pulled pins, every select low) at the end.

The start-up delays are shortened to 1 us (PREREG_DELAY_NS) and 0.3 us (CORE_DELAY_NS), and the events are 30 ns apart, so that the 3208 power-ups take about 16 s. The order of the supply, VRR_OK, the core's release and the pin events is the same as at the default delays.

## Planted fault

tests/faults/swapped_half_veb.patch swaps the select codes of VRR/2 and V_EB in the controller. The testbench then reports 17 failures, in the select decode and in TEST against VRR/2 and V_EB.
