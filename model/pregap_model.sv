// Pregap real-number model

`timescale 1ns / 1ps

// The defaults are the parameters that scripts/model_bench.py wrote at tt; the bench overrides them at
// each corner it runs. The output and test-path figures are estimates from the schematics' device sizes.
module pregap_model #(
  // Core equation, from the pnp pair and resistor runs
  parameter real BANDGAP_V       = 1.11352,       // V_G0, V_EB extrapolated to 0 K
  parameter real VEB_NOMINAL_V   = 0.676262,      // V_EB of Q1 at 27 C at the core's current
  parameter real VEB_CURVATURE   = 4.02371,       // eta - 1 of V_EB(T) at a PTAT current
  parameter real LOG_RATIO       = 2.10425,       // ln N at 27 C, from the pair's delta V_EB
  parameter real LOG_RATIO_TC    = 1.37719e-05,   // change of ln N per kelvin
  parameter real LOG_RATIO_TC2   = 1.91227e-07,   // change of ln N per kelvin squared
  parameter real R2_R1           = 10.0071,       // R2 / R1 at 27 C
  parameter real R2_R1_TC        = -7.48458e-07,  // relative change of R2 / R1 per kelvin
  parameter real R3_R2           = 0.492748,      // R3 / R2 at 27 C and trim code 16
  parameter real R3_R2_TC        = 2.0989e-06,    // relative change of R3 / R2 per kelvin
  parameter real TRIM_STEP       = 0.00493369,    // relative change of R3 per code
  parameter real TAP_GAIN        = 1.99982,       // R2 node voltage over its tap voltage

  // OTA, from its own run with the bias, its output at the legs' running level
  parameter real OTA_OFFSET_V    = -2.40351e-05,  // input offset at 27 C, INP - INN at balance
  parameter real OTA_OFFSET_TC   = -2.10541e-07,  // offset change per kelvin
  parameter real OTA_OFFSET_TC2  = -2.37795e-09,  // offset change per kelvin squared
  parameter real OTA_GAIN        = 317875,        // DC gain from the taps to the leg gates

  // Supply paths, from the pre-regulator and core runs
  parameter real VRR_NOMINAL_V   = 1.59736,       // VRR at 3.3 V
  parameter real VRR_DROPOUT_V   = 0.402664,      // VDD - VRR while VDD is too low to regulate
  parameter real PREREG_LINE     = 0.000124631,   // VRR change per volt of VDD at 10 Hz
  parameter real PREREG_ZERO_HZ  = 354.813,       // corner where the pre-regulator's rejection starts to fall
  parameter real PREREG_POLE_HZ  = 129558,        // where VRR's own capacitor takes over
  parameter real CORE_LINE       = 0.00022058,    // V_REF change per volt of VRR at 10 Hz, less the OTA's gain term
  parameter real CORE_ZERO_HZ    = 223.872,       // corner where the core's rejection starts to fall
  parameter real CORE_POLE_HZ    = 23329.5, 

  // Start-up, from ramp runs
  parameter real VDD_START_V     = 2.0,           // supply at which the pre-regulator starts
  parameter real PREREG_DELAY_NS = 29602,         // VDD past VDD_START_V to VRR_OK
  parameter real CORE_DELAY_NS   = 25347.6,       // VRR_OK to the core's release
  parameter real CORE_SETTLE_NS  = 5000.0,        // time constant of the last approach

  // Output and test path
  parameter real VREF_OHM        = 3.0e5,         // V_REF source resistance
  parameter real VREF_FARAD      = 7.6e-12,       // V_REF filter capacitor
  parameter real LEG_AMPERE      = 1.97532e-06,   // leg current, which limits V_REF's slew
  parameter real PIN_FARAD       = 100e-12,       // tester load on TEST
  parameter real HALF_OHM        = 6.7e5,         // VRR/2 source with the boost divider
  parameter real VEB_OHM         = 1.3e4,         // replica V_EB source
  parameter real SWITCH_OHM      = 3.0e4,         // one mux gate
  parameter real OFF_NS          = 1000.0,        // pin discharge while no node is selected

  parameter real STEP_NS         = 20.0,          // update interval of the analog state
  parameter real TEMPERATURE_C   = 27.0
) (
  input  real  VDD,
  input  real  VSS,
  output real  VREF,
  output real  TEST,
  input  logic TEN,
  input  logic TCK,
  input  logic TDI,
  input  logic TRIM4,
  input  logic TRIM3,
  input  logic TRIM2,
  input  logic TRIM1,
  input  logic TRIM0
);

  localparam real Boltzmann = 1.380649e-23;
  localparam real Charge    = 1.602176634e-19;
  localparam real Kelvin    = 273.15;
  localparam real Nominal   = 27.0;
  localparam real Supply    = 3.3;
  localparam real Pi        = 3.14159265358979;

  // Die temperature, which a testbench may change while running
  real temperature = TEMPERATURE_C;

  // Analog state
  real vrr, vref_target, vref_state, test_state;
  real prereg_lag, core_lag, veb, half;
  real vdd_up_time, vrr_ok_time;
  logic vrr_ok, core_release, supply_seen, ref_was_selected;

  // Controller pins with their pulls
  logic ten_pin, tck_pin, tdi_pin;
  logic [4:0] trim_pin, trim;
  logic sel_ref, sel_half, sel_veb;

  // Pull down the tester pins and pull the trim pins to code 16
  function automatic logic pulled(input logic level, input logic pull);
    return (level === 1'bz) ? pull : level;
  endfunction

  assign ten_pin  = pulled(TEN, 1'b0);
  assign tck_pin  = pulled(TCK, 1'b0);
  assign tdi_pin  = pulled(TDI, 1'b0);
  assign trim_pin = {pulled(TRIM4, 1'b1), pulled(TRIM3, 1'b0), pulled(TRIM2, 1'b0),
                     pulled(TRIM1, 1'b0), pulled(TRIM0, 1'b0)};

  // Test controller, the product RTL
  pregap_ctrl ctrl (
    .vrr_ok(vrr_ok), .ten(ten_pin), .tck(tck_pin), .tdi(tdi_pin), .trim_pin(trim_pin),
    .trim(trim), .sel_ref(sel_ref), .sel_half(sel_half), .sel_veb(sel_veb)
  );

  // Thermal voltage
  function automatic real thermal_voltage(input real celsius);
    return Boltzmann * (celsius + Kelvin) / Charge;
  endfunction

  // V_EB of Q1 at the core's PTAT current
  function automatic real emitter_base(input real celsius);
    real ratio;
    ratio = (celsius + Kelvin) / (Nominal + Kelvin);
    return BANDGAP_V - (BANDGAP_V - VEB_NOMINAL_V) * ratio
           - VEB_CURVATURE * thermal_voltage(celsius) * $ln(ratio);
  endfunction

  // OTA input error at the taps: its offset, and the swing that its output needs over its gain, since
  // the leg gates follow VRR
  function automatic real ota_error(input real celsius, input real rail);
    real delta;
    delta = celsius - Nominal;
    return OTA_OFFSET_V + OTA_OFFSET_TC * delta + OTA_OFFSET_TC2 * delta * delta
           + (rail - VRR_NOMINAL_V) / OTA_GAIN;
  endfunction

  // Core output, V_O = R3/R2 (V_EB + R2/R1 V_T ln N), with the trim and the OTA's error
  function automatic real core_output(input real celsius, input real rail, input logic [4:0] code);
    real r2_r1, r3_r2, log_ratio, error;
    log_ratio = LOG_RATIO + LOG_RATIO_TC * (celsius - Nominal) + LOG_RATIO_TC2 * (celsius - Nominal) ** 2;
    r2_r1 = R2_R1 * (1.0 + R2_R1_TC * (celsius - Nominal));
    r3_r2 = R3_R2 * (1.0 + R3_R2_TC * (celsius - Nominal)) * (1.0 + TRIM_STEP * ($itor(code) - 16.0));
    error = TAP_GAIN * ota_error(celsius, rail);
    return r3_r2 * (emitter_base(celsius) + r2_r1 * (thermal_voltage(celsius) * log_ratio + error) + error);
  endfunction

  // First-order step of x towards target over dt with time constant tau
  function automatic real approach(input real x, input real target, input real dt, input real tau);
    return (tau <= 0.0) ? target : x + (target - x) * (1.0 - $exp(-dt / tau));
  endfunction

  // Lead-lag response A (1 + s/wz) / (1 + s/wp), split into a direct part and a low-pass part
  function automatic real lead_lag(input real input_level, input real lagged, input real zero_hz, input real pole_hz);
    return (pole_hz / zero_hz) * input_level + (1.0 - pole_hz / zero_hz) * lagged;
  endfunction

  initial begin
    vrr = 0.0; vrr_ok = 1'bx; core_release = 1'b0; supply_seen = 1'b0; ref_was_selected = 1'b0;
    vref_state = 0.0; test_state = 0.0; prereg_lag = 0.0; core_lag = 0.0;
    vdd_up_time = 0.0; vrr_ok_time = 0.0;
    VREF = 0.0; TEST = 0.0;
  end

  // Analog update, one step every STEP_NS
  always begin : analog
    real dt, vdd, excess, ripple, regulated, tau_ref, slew, step;
    #(STEP_NS);
    dt  = STEP_NS * 1e-9;
    vdd = VDD - VSS;

    // Pre-regulator: line and ripple through its lead-lag, dropout at low supply
    excess = vdd - Supply;
    prereg_lag = approach(prereg_lag, excess, dt, 1.0 / (2.0 * Pi * PREREG_POLE_HZ));
    ripple = PREREG_LINE * lead_lag(excess, prereg_lag, PREREG_ZERO_HZ, PREREG_POLE_HZ);
    regulated = VRR_NOMINAL_V + ripple;
    vrr = (vdd < VDD_START_V) ? 0.0 : ((vdd - VRR_DROPOUT_V < regulated) ? vdd - VRR_DROPOUT_V : regulated);

    // Start-up delays
    if (vdd >= VDD_START_V && !supply_seen) begin
      supply_seen = 1'b1;
      vdd_up_time = $realtime;
    end
    if (vdd < VDD_START_V) begin
      supply_seen  = 1'b0;
      vrr_ok       = 1'b0;
      core_release = 1'b0;
    end else begin
      if ($realtime - vdd_up_time >= PREREG_DELAY_NS && vrr_ok !== 1'b1) begin
        vrr_ok = 1'b1;
        vrr_ok_time = $realtime;
      end else if (vrr_ok === 1'bx) begin
        vrr_ok = 1'b0;
      end
      if (vrr_ok === 1'b1 && $realtime - vrr_ok_time >= CORE_DELAY_NS)
        core_release = 1'b1;
    end

    // Core equation, with the rail's line and ripple
    core_lag = approach(core_lag, vrr - VRR_NOMINAL_V, dt, 1.0 / (2.0 * Pi * CORE_POLE_HZ));
    vref_target = core_release
        ? core_output(temperature, vrr, trim) + CORE_LINE * lead_lag(vrr - VRR_NOMINAL_V, core_lag, CORE_ZERO_HZ, CORE_POLE_HZ)
        : 0.0;
    veb  = core_release ? emitter_base(temperature) : 0.0;
    half = 0.5 * vrr;

    // Share V_REF's charge with the pin when it is selected
    if (sel_ref === 1'b1 && !ref_was_selected) begin
      vref_state = (VREF_FARAD * vref_state + PIN_FARAD * test_state) / (VREF_FARAD + PIN_FARAD);
      test_state = vref_state;
    end
    ref_was_selected = (sel_ref === 1'b1);

    // Output filter, slew-limited by the leg current
    if (!core_release)
      tau_ref = CORE_SETTLE_NS * 1e-9;
    else
      tau_ref = VREF_OHM * (VREF_FARAD + (ref_was_selected ? PIN_FARAD : 0.0));
    slew = LEG_AMPERE / (VREF_FARAD + (ref_was_selected ? PIN_FARAD : 0.0)) * dt;
    step = approach(vref_state, vref_target, dt, tau_ref) - vref_state;
    vref_state = vref_state + ((step > slew) ? slew : ((step < -slew) ? -slew : step));

    // Test pin through the mux
    if (sel_ref === 1'b1)
      test_state = vref_state;
    else if (sel_half === 1'b1)
      test_state = approach(test_state, half, dt, (HALF_OHM + SWITCH_OHM) * PIN_FARAD);
    else if (sel_veb === 1'b1)
      test_state = approach(test_state, veb, dt, (VEB_OHM + SWITCH_OHM) * PIN_FARAD);
    else
      test_state = approach(test_state, 0.0, dt, OFF_NS * 1e-9);

    VREF = VSS + vref_state;
    TEST = VSS + test_state;
  end

endmodule
