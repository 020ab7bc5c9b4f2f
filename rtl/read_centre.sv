// Read centring: centre of the earliest strobe delay window that neither end of the range clips, else of the widest.
module read_centre #(
  parameter int MinWidth = 2   // narrower runs of passing codes are taken as noise in a crossing
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,     // before code 0
  input  logic       step,      // one result, codes 0 to 63 in order
  input  logic [5:0] code,
  input  logic       pass,
  input  logic [5:0] half_ui,   // delay codes in half a UI
  output logic       found,     // valid after code 63
  output logic       clipped,   // no window clear of both ends, so centre and wrap are those of the widest
  output logic [5:0] centre,
  output logic [1:0] wrap       // windows from code 0 up to the chosen one, the first counting 1
);

  logic       inside_q;
  logic [5:0] start_q;
  logic [1:0] windows_q;      // windows passed over, saturating
  logic       chosen_q;
  logic [5:0] centre_q;
  logic [1:0] wrap_q;
  logic [6:0] widest_q;
  logic [5:0] widest_centre_q;
  logic [1:0] widest_wrap_q;
  logic [5:0] start, last, middle, bounded;
  logic [6:0] width, early, late;
  logic       closes, wide, free;

  assign start  = inside_q ? start_q : code;
  // A window closes at the first failing code, or at code 63, where the range clips it
  assign closes = (inside_q && !pass) || (pass && code == 6'd63);
  assign last   = pass ? code : code - 6'd1;
  assign width  = 7'(last) - 7'(start) + 7'd1;
  assign wide   = width >= 7'(MinWidth);
  assign free   = start != 6'd0 && !(pass && code == 6'd63);
  assign middle = start + ((last - start) >> 1);

  // A clipped window wider than a UI holds a crossing that the sweep stepped over, so its centre is placed
  // no further than half a UI from the edge that the range does not clip
  assign early   = 7'(start) + 7'(half_ui);
  assign late    = 7'(last) - 7'(half_ui);
  always_comb begin
    bounded = middle;
    if (start != 6'd0 && 7'(middle) > early) bounded = early[5:0];
    if (start == 6'd0 && last != 6'd63 && !late[6] && 7'(middle) < late) bounded = late[5:0];
  end

  // The wrap counts windows from code 0, the first taken as the next bit's and each later one a bit more.
  // Clipped windows are counted too, so the widest window reports the wrap that the earliest rule would.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inside_q        <= 1'b0;
      start_q         <= '0;
      windows_q       <= '0;
      chosen_q        <= 1'b0;
      centre_q        <= '0;
      wrap_q          <= '0;
      widest_q        <= '0;
      widest_centre_q <= '0;
      widest_wrap_q   <= '0;
    end else if (clear) begin
      inside_q  <= 1'b0;
      windows_q <= '0;
      chosen_q  <= 1'b0;
      widest_q  <= '0;
    end else if (step) begin
      inside_q <= pass;
      start_q  <= start;
      if (closes && wide) begin
        if (windows_q != 2'd3) windows_q <= windows_q + 2'd1;
        if (!chosen_q && free) begin
          chosen_q <= 1'b1;
          centre_q <= middle;
          wrap_q   <= windows_q + 2'd1;
        end
        if (width > widest_q) begin
          widest_q        <= width;
          widest_centre_q <= bounded;
          widest_wrap_q   <= windows_q + 2'd1;
        end
      end
    end
  end

  assign found   = chosen_q || widest_q != '0;
  assign clipped = !chosen_q;
  assign centre  = chosen_q ? centre_q : widest_centre_q;
  assign wrap    = chosen_q ? wrap_q : widest_wrap_q;

endmodule
