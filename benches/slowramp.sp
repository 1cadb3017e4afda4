* Pregap start-up from a 1 ms supply ramp
.include ../spice/pregap.spice
.include wires_idle.spice
.include trim_pins.spice
.include loads.spice
.param host_ramp=1m

* slow ramp to the corner supply
Vsupply supply_drive 0 PWL(0 0 1m {vdd})
Rsupply supply_drive VDD 1
Xdut VDD 0 VREF TEST TEN TCK TDI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pregap

* copy of the bias diode XM1 at VBN, because the extraction renumbers the bias's devices
EREP RG 0 xdut.vbn 0 1
VREP RG RD 0
XREP RD RG 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.control
save v(VREF) v(xdut.vrr) v(xdut.xcore.nx) i(VREP)
tran 1u 1100u 0 1u uic

* rail, bias current and reference once the ramp is over
meas tran vrr_v avg v(xdut.vrr) from=1050u to=1100u
meas tran vref_v avg v(VREF) from=1050u to=1100u
meas tran ibias avg i(VREP) from=1050u to=1100u
let ibias_ua = 1e6*ibias
print ibias_ua

* core start-up detector transitions after its first release
* Count only while VRR is above 1.3 V. Lower down the bias that sets the detector's threshold is not yet
* running, and the detector node follows the rail with no injection to cut.
let released = v(xdut.xcore.nx) gt v(xdut.vrr)/2
let valid = v(xdut.vrr) gt 1.3
let last = length(released) - 1
let detector_transitions = 0
let started = 0
let freed = 0
let index = 1
while index le last
  if valid[index] eq 1
    if started eq 0
      let started = 1
      let freed = released[index]
    else
      if released[index] ne released[index - 1]
        if freed eq 1
          let detector_transitions = detector_transitions + 1
        end
        if released[index] eq 1
          let freed = 1
        end
      end
    end
  end
  let index = index + 1
end
print detector_transitions
.endc
.end
