// Pregap test mode testbench

`timescale 1ns / 1ps

module pregap_tb;

  localparam real HalfPeriodNs = 500.0;
  localparam real RampNs       = 10000.0;
  localparam real SupplyV      = 3.3;
  localparam real PinToleranceV = 1e-3;
  localparam real RefSettleNs  = 40000.0;
  localparam logic [4:0] CentreCode = 5'd16;

  real vdd = 0.0, vss = 0.0;
  real vref, test;
  logic ten = 1'b1, tck = 1'b0, tdi = 1'b1;
  logic [4:0] pins = CentreCode;

  int failures = 0;
  int group_checks, group_failures;
  string group;
  real vref_centre;

  pregap_model dut (
    .VDD(vdd), .VSS(vss), .VREF(vref), .TEST(test),
    .TEN(ten), .TCK(tck), .TDI(tdi),
    .TRIM4(pins[4]), .TRIM3(pins[3]), .TRIM2(pins[2]), .TRIM1(pins[1]), .TRIM0(pins[0])
  );

  // Check bookkeeping
  task automatic begin_group(input string name);
    group = name;
    group_checks = 0;
    group_failures = 0;
  endtask

  task automatic check(input bit passed, input string what);
    group_checks++;
    if (!passed) begin
      group_failures++;
      failures++;
      $display("  FAIL at %0.3f us, %s: %s", $realtime / 1000.0, group, what);
    end
  endtask

  task automatic end_group();
    $display("check %s: %0d checks, %0d failed", group, group_checks, group_failures);
  endtask

  // Controller output checks
  function automatic string outputs();
    return $sformatf("trim %b sel_ref %b sel_half %b sel_veb %b",
                     dut.ctrl.trim, dut.ctrl.sel_ref, dut.ctrl.sel_half, dut.ctrl.sel_veb);
  endfunction

  task automatic check_reset_state(input string label);
    check(dut.ctrl.trim === pins && {dut.ctrl.sel_ref, dut.ctrl.sel_half, dut.ctrl.sel_veb} === 3'b000,
          $sformatf("%s: expected trim %b from the pins and the mux off, got %s", label, pins, outputs()));
  endtask

  task automatic check_word(input logic [7:0] word, input string label);
    logic [4:0] trim_expected;
    logic [2:0] select_expected;
    trim_expected = word[7] ? word[6:2] : pins;
    select_expected = {word[1:0] == 2'd1, word[1:0] == 2'd2, word[1:0] == 2'd3};
    check(dut.ctrl.trim === trim_expected
          && {dut.ctrl.sel_ref, dut.ctrl.sel_half, dut.ctrl.sel_veb} === select_expected,
          $sformatf("%s: word %b expects trim %b and selects %b, got %s",
                    label, word, trim_expected, select_expected, outputs()));
  endtask

  task automatic check_ratio(input logic [4:0] code, input string label);
    real expected, ratio;
    expected = 1.0 + dut.TRIM_STEP * ($itor(code) - $itor(CentreCode));
    ratio = vref / vref_centre;
    check(ratio > expected - 0.05 * dut.TRIM_STEP && ratio < expected + 0.05 * dut.TRIM_STEP,
          $sformatf("%s: V_REF %.6f V at code %0d is %.6f of code 16, expected %.6f",
                    label, vref, code, ratio, expected));
  endtask

  // Tester
  task automatic clock_pulse();
    #(HalfPeriodNs);
    tck = 1'b1;
    #(HalfPeriodNs);
    tck = 1'b0;
  endtask

  task automatic shift_bits(input logic [7:0] value, input int count);
    for (int index = count - 1; index >= 0; index--) begin
      tdi = value[index];
      clock_pulse();
    end
  endtask

  task automatic shift_word(input logic [7:0] word);
    shift_bits(word, 8);
  endtask

  // Move TEN in the middle of the low half of TCK
  task automatic set_ten(input logic level);
    #(HalfPeriodNs / 2.0);
    ten = level;
    #(HalfPeriodNs / 2.0);
  endtask

  task automatic clock_idle(input int edges);
    repeat (edges) begin
      tdi = ~tdi;
      clock_pulse();
    end
  endtask

  // Wait for VRR_OK, or for the core's release, within a simulated time limit
  task automatic wait_start(input bit core, input real limit_ns);
    real start;
    start = $realtime;
    while ((core ? dut.core_release : dut.vrr_ok) !== 1'b1 && $realtime - start < limit_ns)
      #100;
  endtask

  // Ramp the supply
  task automatic ramp_supply(input real from_v, input real to_v, input real duration_ns);
    for (int index = 1; index <= 1000; index++) begin
      #(duration_ns / 1000.0);
      vdd = from_v + (to_v - from_v) * index / 1000.0;
    end
  endtask

  // Word framing around a TEN rise at offset_ns from a rising TCK edge
  task automatic ten_near_edge(input real offset_ns, input logic [7:0] word, input string label);
    int first;
    bit early;
    string outcome;
    first = (offset_ns < 0.0) ? 0 : 1;
    early = 1'b0;
    clock_idle(2);
    fork
      begin
        #(HalfPeriodNs + offset_ns);
        ten = 1'b1;
      end
      begin
        // Put the opposite of the first bit on the edge before TEN, which must be ignored
        for (int edge_index = 0; edge_index <= first + 7; edge_index++) begin
          tdi = (edge_index >= first) ? word[7 - (edge_index - first)] : ~word[7];
          #(HalfPeriodNs);
          tck = 1'b1;
          #(HalfPeriodNs);
          tck = 1'b0;
          if (edge_index == first + 6) begin
            early = dut.ctrl.trim !== pins;
            check_reset_state({label, ", after seven bits"});
          end
        end
      end
    join
    check_word(word, {label, ", after eight bits"});
    if (early)
      outcome = "applied a word before the eighth edge after TEN";
    else if (dut.ctrl.trim !== word[6:2])
      outcome = "misframed";
    else
      outcome = "framed from the first rising edge after TEN";
    $display("  %s: %s", label, outcome);
    set_ten(1'b0);
  endtask

  task automatic check_pin(input real target, input string label);
    check(test > target - PinToleranceV && test < target + PinToleranceV,
          $sformatf("%s: TEST %.6f V, expected %.6f V within 1 mV", label, test, target));
    $display("  %-8s TEST %.6f V, target %.6f V", label, test, target);
  endtask

  // Select one node and compare TEST with it once settled
  task automatic select_node(input logic [1:0] select);
    logic [7:0] word;
    real settle_ns;
    word = {1'b0, 5'd0, select};
    shift_word(word);
    check_word(word, $sformatf("select %0d", select));
    case (select)
      2'd1: settle_ns = 200000.0;
      2'd2: settle_ns = 10.0 * (dut.HALF_OHM + dut.SWITCH_OHM) * dut.PIN_FARAD * 1e9;
      2'd3: settle_ns = 10.0 * (dut.VEB_OHM + dut.SWITCH_OHM) * dut.PIN_FARAD * 1e9;
      default: settle_ns = 10.0 * dut.OFF_NS;
    endcase
    #(settle_ns < 50000.0 ? 50000.0 : settle_ns);
    case (select)
      2'd1: check_pin(vref, "VREF");
      2'd2: check_pin(vss + 0.5 * dut.vrr, "VRR/2");
      2'd3: check_pin(vss + dut.veb, "V_EB");
      default: check_pin(vss, "off");
    endcase
  endtask

  initial begin
    logic [7:0] word;
    real pulse_end_ns;

    $display("Pregap test mode bench, TCK at 1 MHz, TEST tolerance 1 mV, trim ratio tolerance 0.05 step");

    // Power up with TEN high and the tester clocking ones
    begin_group("TEN high through power-up");
    fork
      ramp_supply(0.0, SupplyV, RampNs);
    join_none
    pulse_end_ns = RampNs * dut.VDD_START_V / SupplyV + dut.PREREG_DELAY_NS - 3000.0;
    fork
      begin
        #1000;
        while ($realtime < pulse_end_ns) begin
          #(HalfPeriodNs);
          tck = 1'b1;
          #(HalfPeriodNs);
          tck = 1'b0;
        end
      end
      begin
        #100;
        while (dut.vrr_ok !== 1'b1 && $realtime < RampNs + 2.0 * dut.PREREG_DELAY_NS) begin
          check_reset_state("before VRR_OK");
          #100;
        end
      end
    join
    check(dut.vrr_ok === 1'b1, "VRR_OK never rose");
    $display("  VRR_OK at %0.2f us", dut.vrr_ok_time / 1000.0);
    #(HalfPeriodNs);
    check_reset_state("after VRR_OK, before any edge");
    word = {1'b1, 5'd20, 2'd3};
    shift_word(word);
    check_word(word, "first word after VRR_OK");
    word = {1'b0, 5'd9, 2'd2};
    shift_word(word);
    check_word(word, "second word after VRR_OK");
    set_ten(1'b0);
    check_reset_state("TEN low");
    end_group();

    // Let the core release and V_REF settle at the pin code
    wait_start(1'b1, 2.0 * dut.CORE_DELAY_NS);
    #(RefSettleNs + 20000.0);
    vref_centre = vref;
    $display("  V_REF %.6f V at the pin code", vref_centre);

    // Override the trim with every code
    begin_group("trim override");
    check(dut.core_release === 1'b1 && vref_centre > 0.1, "the core never released");
    set_ten(1'b1);
    for (int code = 0; code < 32; code++) begin
      word = {1'b1, code[4:0], 2'd0};
      shift_word(word);
      check_word(word, $sformatf("code %0d", code));
      #(RefSettleNs);
      check_ratio(code[4:0], "override");
    end
    end_group();

    // Drop TEN and return to the pins
    begin_group("reset by TEN");
    word = {1'b1, 5'd5, 2'd3};
    shift_word(word);
    check_word(word, "code 5 and V_EB");
    #50000;
    set_ten(1'b0);
    check_reset_state("TEN low");
    #(10.0 * dut.OFF_NS);
    check_pin(vss, "off");
    #(RefSettleNs);
    check_ratio(CentreCode, "back at the pins");
    clock_idle(16);
    check_reset_state("TCK running with TEN low");
    pins = 5'd9;
    #10;
    check_reset_state("pins at code 9");
    pins = CentreCode;
    #10;
    check_reset_state("pins back at code 16");
    end_group();

    // Follow the pins while the override bit is clear
    begin_group("pin trim in test mode");
    set_ten(1'b1);
    word = {1'b0, 5'd7, 2'd0};
    shift_word(word);
    check_word(word, "override clear");
    pins = 5'd9;
    #10;
    check_word(word, "override clear, pins at code 9");
    word = {1'b1, 5'd7, 2'd0};
    shift_word(word);
    pins = 5'd22;
    #10;
    check_word(word, "override set, pins at code 22");
    pins = CentreCode;
    set_ten(1'b0);
    check_reset_state("TEN low");
    end_group();

    // Put each node on TEST
    begin_group("mux select");
    set_ten(1'b1);
    select_node(2'd1);
    select_node(2'd2);
    select_node(2'd3);
    select_node(2'd0);
    select_node(2'd3);
    select_node(2'd1);
    select_node(2'd0);
    word = {1'b1, 5'd20, 2'd1};
    shift_word(word);
    check_word(word, "code 20 and VREF");
    #(12.0 * dut.VREF_OHM * (dut.VREF_FARAD + dut.PIN_FARAD) * 1e9);
    check_pin(vref, "VREF");
    check_ratio(5'd20, "on TEST");
    set_ten(1'b0);
    check_reset_state("TEN low");
    #(RefSettleNs);
    end_group();

    // Frame consecutive and broken words
    begin_group("word framing");
    set_ten(1'b1);
    word = {1'b1, 5'd3, 2'd2};
    shift_word(word);
    check_word(word, "first of two words");
    shift_bits(8'b1_11000_01 >> 1, 7);
    check_word(word, "seven bits of the second word");
    shift_bits(8'b1_11000_01, 1);
    check_word(8'b1_11000_01, "second word");
    set_ten(1'b0);
    set_ten(1'b1);
    shift_bits(8'b0_10101_11 >> 3, 5);
    check_reset_state("five bits of a word");
    set_ten(1'b0);
    set_ten(1'b1);
    word = {1'b1, 5'd30, 2'd1};
    shift_word(word);
    check_word(word, "word after a broken one");
    set_ten(1'b0);
    end_group();

    // Raise TEN close to a rising TCK edge
    begin_group("TEN near a TCK edge");
    ten_near_edge(-495.0, {1'b1, 5'd1, 2'd1}, "TEN 495 ns before the edge, TCK low");
    ten_near_edge(-250.0, {1'b1, 5'd2, 2'd2}, "TEN 250 ns before the edge, TCK low");
    ten_near_edge(-5.0, {1'b1, 5'd4, 2'd3}, "TEN 5 ns before the edge, TCK low");
    ten_near_edge(5.0, {1'b1, 5'd8, 2'd1}, "TEN 5 ns after the edge, TCK high");
    ten_near_edge(250.0, {1'b1, 5'd17, 2'd2}, "TEN 250 ns after the edge, TCK high");
    ten_near_edge(495.0, {1'b1, 5'd27, 2'd3}, "TEN 495 ns after the edge, TCK high");
    end_group();

    // Brown out with a word applied and TEN held high
    begin_group("brown-out with TEN high");
    set_ten(1'b1);
    word = {1'b1, 5'd25, 2'd3};
    shift_word(word);
    check_word(word, "before the dip");
    ramp_supply(SupplyV, dut.VDD_START_V - 0.3, 1000.0);
    #1000;
    check(dut.vrr_ok === 1'b0, "VRR_OK stayed high in the dip");
    check_reset_state("in the dip");
    ramp_supply(dut.VDD_START_V - 0.3, SupplyV, 1000.0);
    wait_start(1'b0, 2.0 * dut.PREREG_DELAY_NS);
    check(dut.vrr_ok === 1'b1, "VRR_OK did not return");
    check_reset_state("VRR_OK back");
    word = {1'b1, 5'd11, 2'd2};
    shift_word(word);
    check_word(word, "first word after the dip");
    set_ten(1'b0);
    check_reset_state("TEN low");
    end_group();

    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a bench that hangs, without a summary
  initial begin
    #20_000_000;
    $display("Error: the bench did not finish in 20 ms of simulated time");
    $finish;
  end

endmodule
