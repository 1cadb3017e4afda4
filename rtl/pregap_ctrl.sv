// Pregap test controller

module pregap_ctrl (
  input  logic       vrr_ok,
  input  logic       ten,
  input  logic       tck,
  input  logic       tdi,
  input  logic [4:0] trim_pin,
  output logic [4:0] trim,
  output logic       sel_ref,
  output logic       sel_half,
  output logic       sel_veb
);

  localparam logic [1:0] SelectRef  = 2'd1;
  localparam logic [1:0] SelectHalf = 2'd2;
  localparam logic [1:0] SelectVeb  = 2'd3;

  logic       reset_n;
  logic [6:0] shift;
  logic [2:0] count;
  logic       override;
  logic [4:0] code;
  logic [7:0] word;

  // Hold reset while the tester is away or the rail is out of band
  assign reset_n = ten & vrr_ok;

  assign word = {shift, tdi};

  // Shift, count and apply every eighth word
  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n) begin
      shift    <= '0;
      count    <= '0;
      override <= 1'b0;
      code     <= '0;
      sel_ref  <= 1'b0;
      sel_half <= 1'b0;
      sel_veb  <= 1'b0;
    end else begin
      shift <= word[6:0];
      count <= count + 3'd1;
      if (count == 3'd7) begin
        override <= word[7];
        code     <= word[6:2];
        sel_ref  <= (word[1:0] == SelectRef);
        sel_half <= (word[1:0] == SelectHalf);
        sel_veb  <= (word[1:0] == SelectVeb);
      end
    end
  end

  // Pass the pin code through unless overridden
  assign trim = override ? code : trim_pin;

endmodule
