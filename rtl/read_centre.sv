// Read centring: centre of the earliest passing window of the strobe delay sweep that neither end clips.
module read_centre #(
  parameter int MinWidth = 2   // narrower runs of passing codes are taken as noise in a crossing
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,     // before code 0
  input  logic       step,      // one result, codes 0 to 63 in order
  input  logic [5:0] code,
  input  logic       pass,
  output logic       found,     // valid after code 63
  output logic [5:0] centre,
  output logic [1:0] wrap       // whole UI between the strobe edge and the bit it samples
);

  logic       inside_q;
  logic [5:0] start_q;
  logic [1:0] windows_q;      // windows passed over, saturating
  logic       chosen_q;
  logic [5:0] centre_q;
  logic [1:0] wrap_q;
  logic [5:0] start, last;
  logic       closes, wide;

  assign start  = inside_q ? start_q : code;
  // A window closes at the first failing code, or at code 63, where the range clips it
  assign closes = (inside_q && !pass) || (pass && code == 6'd63);
  assign last   = pass ? code : code - 6'd1;
  assign wide   = 7'(last) - 7'(start) + 7'd1 >= 7'(MinWidth);

  // The clock path puts code 0 past the closing edge of the eye of the bit its edge belongs to and before
  // the next bit's centre, so the first window belongs to the next bit and each later one to one bit more.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inside_q  <= 1'b0;
      start_q   <= '0;
      windows_q <= '0;
      chosen_q  <= 1'b0;
      centre_q  <= '0;
      wrap_q    <= '0;
    end else if (clear) begin
      inside_q  <= 1'b0;
      windows_q <= '0;
      chosen_q  <= 1'b0;
    end else if (step) begin
      inside_q <= pass;
      start_q  <= start;
      if (closes && wide) begin
        if (windows_q != 2'd3) windows_q <= windows_q + 2'd1;
        if (!chosen_q && start != 6'd0 && !(pass && code == 6'd63)) begin
          chosen_q <= 1'b1;
          centre_q <= start + ((last - start) >> 1);
          wrap_q   <= windows_q + 2'd1;
        end
      end
    end
  end

  assign found  = chosen_q;
  assign centre = centre_q;
  assign wrap   = wrap_q;

endmodule
