// Pregap controller reset test

`timescale 1ns / 1ps

module pregap_reset_tb;

  // Pin order in a level vector: TEN, TCK, TDI, TRIM4 to TRIM0
  localparam int Pins = 8;
  localparam int HeldCases = 256 + Pins * 2 * 128;
  localparam int Sequences = 21 * 3;
  localparam int OrderCases = Sequences * 8;
  localparam int RandomCases = 400;
  localparam int Cases = HeldCases + OrderCases + RandomCases;
  localparam int MaximumPulses = 8;
  localparam logic [31:0] Seed = 32'h5eed_0001;

  // Space the events 30 ns apart so that none lands on a 20 ns model step. Only their order matters
  // in RTL, so they run faster than the tester's TCK.
  localparam real EventNs = 30.0;

  // Shorten the start-up delays so that thousands of power-ups fit in a few seconds. The order of
  // supply, VRR_OK and core release is unchanged.
  localparam real PreregDelayNs = 1000.0;
  localparam real CoreDelayNs = 300.0;

  real vdd = 0.0, vss = 0.0;
  int unknown_outputs = 0, failures = 0, finished = 0, reports = 0;
  int part_unknown [3] = '{0, 0, 0};
  int part_failures [3] = '{0, 0, 0};

  // Fixed-seed random words
  function automatic logic [31:0] scramble(input logic [31:0] value);
    value = value ^ (value << 13);
    value = value ^ (value >> 17);
    value = value ^ (value << 5);
    return value;
  endfunction

  function automatic logic [31:0] draw(input int index, input int which);
    return scramble(scramble(Seed ^ (index * 32'h9e37_79b9)) + which * 32'h85eb_ca6b);
  endfunction

  function automatic logic level(input logic [1:0] code);
    case (code)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  // Part of each case: 0 held levels, 1 release orders, 2 random
  function automatic int case_part(input int index);
    if (index < HeldCases) return 0;
    if (index < HeldCases + OrderCases) return 1;
    return 2;
  endfunction

  // Sequence number for the first two parts: pulses, TEN position and timing
  function automatic int case_sequence(input int index);
    if (index < HeldCases) return index % Sequences;
    return (index - HeldCases) % Sequences;
  endfunction

  // Levels held through power-up
  function automatic logic [7:0] case_levels(input int index);
    logic [7:0] levels;
    int offset, pin, others, other;
    case (case_part(index))
      0: begin
        if (index < 256) begin
          levels = index[7:0];
        end else begin
          offset = index - 256;
          pin = offset / 256;
          others = offset % 128;
          other = 0;
          for (int bit_index = 0; bit_index < Pins; bit_index++) begin
            if (bit_index == 7 - pin) begin
              levels[bit_index] = ((offset / 128) % 2) ? 1'bz : 1'bx;
            end else begin
              levels[bit_index] = others[other];
              other++;
            end
          end
        end
      end
      1: begin
        offset = (index - HeldCases) / Sequences;
        levels[7:5] = offset[2:0];
        levels[4:0] = draw(index, 0);
      end
      default: begin
        for (int bit_index = 0; bit_index < Pins; bit_index++)
          levels[bit_index] = level(draw(index, 1) >> (2 * bit_index));
      end
    endcase
    return levels;
  endfunction

  // TCK pulses before reset
  function automatic int case_pulses(input int index);
    int sequence_index;
    if (case_part(index) == 2) return draw(index, 2) % (MaximumPulses + 1);
    sequence_index = case_sequence(index) / 3;
    if (sequence_index < 1) return 0;
    if (sequence_index < 4) return 1;
    return MaximumPulses;
  endfunction

  // Number of TCK edges before TEN is released
  function automatic int case_position(input int index);
    int sequence_index;
    if (case_part(index) == 2) return draw(index, 3) % (2 * case_pulses(index) + 1);
    sequence_index = case_sequence(index) / 3;
    if (sequence_index < 1) return 0;
    if (sequence_index < 4) return sequence_index - 1;
    return sequence_index - 4;
  endfunction

  // Timing of the sequence: 0 before VRR_OK, 1 across it, 2 after it
  function automatic int case_timing(input int index);
    if (case_part(index) == 2) return draw(index, 4) % 3;
    return case_sequence(index) % 3;
  endfunction

  // Float TEN instead of driving it low
  function automatic bit case_float(input int index);
    if (case_part(index) == 2) return draw(index, 5) % 2;
    return (index / Sequences) % 2;
  endfunction

  function automatic bit not_number(input real value);
    return value != value || value > 1e300 || value < -1e300;
  endfunction

  // Ramp the shared supply
  initial begin
    for (int index = 1; index <= 20; index++) begin
      #10;
      vdd = 3.3 * index / 20.0;
    end
  end

  genvar g;
  generate
    for (g = 0; g < Cases; g++) begin : lane
      localparam logic [7:0] Held = case_levels(g);
      localparam int Pulses = case_pulses(g);
      localparam int Position = case_position(g);
      localparam int Timing = case_timing(g);
      localparam bit FloatTen = case_float(g);
      localparam int Part = case_part(g);

      logic ten = Held[7], tck = Held[6], tdi = Held[5];
      logic [4:0] trim = Held[4:0];
      real vref, test;

      pregap_model #(.PREREG_DELAY_NS(PreregDelayNs), .CORE_DELAY_NS(CoreDelayNs)) dut (
        .VDD(vdd), .VSS(vss), .VREF(vref), .TEST(test),
        .TEN(ten), .TCK(tck), .TDI(tdi),
        .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0])
      );

      // Release TEN at its position, else play the next TCK edge
      task automatic play(input int event_index);
        if (event_index == Position)
          ten = FloatTen ? 1'bz : 1'b0;
        else
          tck = ((event_index > Position ? event_index - 1 : event_index) % 2 == 0) ? 1'b1 : 1'b0;
      endtask

      initial begin : run
        int events, early;
        bit [9:0] unknown;
        logic [4:0] pulled;
        string names [10];
        names = '{"trim0", "trim1", "trim2", "trim3", "trim4", "sel_ref", "sel_half", "sel_veb", "VREF", "TEST"};
        events = 2 * Pulses + 1;
        early = (Timing == 0) ? events : ((Timing == 1) ? events / 2 : 0);
        unknown = '0;

        // Play the early events once the supply is up, then the rest after VRR_OK
        #(305);
        for (int event_index = 0; event_index < early; event_index++) begin
          play(event_index);
          #(EventNs);
        end
        if (early > 0 && dut.vrr_ok !== 1'b0) begin
          part_failures[Part]++;
          failures++;
          $display("  FAIL case %0d: VRR_OK rose before the early events ended", g);
        end
        while (dut.vrr_ok !== 1'b1 && $realtime < 4.0 * PreregDelayNs)
          #(EventNs);
        #(EventNs);
        for (int event_index = early; event_index < events; event_index++) begin
          play(event_index);
          #(EventNs);
        end

        // Look at the register outputs and the trim bits of known pins
        for (int bit_index = 0; bit_index < 5; bit_index++)
          if (Held[bit_index] !== 1'bx && $isunknown(dut.ctrl.trim[bit_index]))
            unknown[bit_index] = 1'b1;
        unknown[5] = $isunknown(dut.ctrl.sel_ref);
        unknown[6] = $isunknown(dut.ctrl.sel_half);
        unknown[7] = $isunknown(dut.ctrl.sel_veb);

        // Release every pin held at x, then look again once the core is up
        if (tck === 1'bx) tck = 1'bz;
        if (tdi === 1'bx) tdi = 1'bz;
        for (int bit_index = 0; bit_index < 5; bit_index++)
          if (trim[bit_index] === 1'bx) trim[bit_index] = 1'bz;
        while (dut.core_release !== 1'b1 && $realtime < 4.0 * (PreregDelayNs + CoreDelayNs))
          #(EventNs);
        #60;
        for (int bit_index = 0; bit_index < 5; bit_index++)
          if ($isunknown(dut.ctrl.trim[bit_index]))
            unknown[bit_index] = 1'b1;
        if ($isunknown(dut.ctrl.sel_ref)) unknown[5] = 1'b1;
        if ($isunknown(dut.ctrl.sel_half)) unknown[6] = 1'b1;
        if ($isunknown(dut.ctrl.sel_veb)) unknown[7] = 1'b1;
        unknown[8] = not_number(vref);
        unknown[9] = not_number(test);

        // Count the unknown outputs and check the reset values
        for (int bit_index = 0; bit_index < 5; bit_index++)
          pulled[bit_index] = (trim[bit_index] === 1'bz) ? (bit_index == 4) : trim[bit_index];
        unknown_outputs += $countones(unknown);
        part_unknown[Part] += $countones(unknown);
        if (unknown != 0 && reports < 20) begin
          reports++;
          $write("  unknown in case %0d, held %b, %0d pulses, TEN after %0d edges, timing %0d:", g, Held, Pulses, Position, Timing);
          for (int output_index = 0; output_index < 10; output_index++)
            if (unknown[output_index]) $write(" %s", names[output_index]);
          $write("\n");
        end
        if (dut.vrr_ok !== 1'b1 || dut.core_release !== 1'b1
            || dut.ctrl.trim !== pulled || {dut.ctrl.sel_ref, dut.ctrl.sel_half, dut.ctrl.sel_veb} !== 3'b000) begin
          part_failures[Part]++;
          failures++;
          if (reports < 20) begin
            reports++;
            $display("  FAIL case %0d, held %b: VRR_OK %b, core %b, trim %b for pins %b, selects %b%b%b",
                     g, Held, dut.vrr_ok, dut.core_release, dut.ctrl.trim, pulled,
                     dut.ctrl.sel_ref, dut.ctrl.sel_half, dut.ctrl.sel_veb);
          end
        end
        finished++;
      end
    end
  endgenerate

  // Report once every case has finished
  initial begin
    $display("Pregap reset test, %0d cases from power-up, seed %h", Cases, Seed);
    while (finished < Cases && $realtime < 20.0 * (PreregDelayNs + CoreDelayNs))
      #100;
    if (finished < Cases) begin
      $display("Error: %0d of %0d cases did not finish", Cases - finished, Cases);
      $finish;
    end
    $display("check held levels, x and z one pin at a time: %0d cases, %0d unknown outputs, %0d failed",
             HeldCases, part_unknown[0], part_failures[0]);
    $display("check TEN release and TCK edge orders: %0d cases, %0d unknown outputs, %0d failed",
             OrderCases, part_unknown[1], part_failures[1]);
    $display("check random levels and orders: %0d cases, %0d unknown outputs, %0d failed",
             RandomCases, part_unknown[2], part_failures[2]);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
