// Centre of the widest run of passing codes in a sweep, ties to the lower code.
module window_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,     // before the first code of a sweep
  input  logic       step,      // one result, codes in rising order
  input  logic [5:0] code,
  input  logic       pass,
  output logic       found,
  output logic [5:0] centre
);

  logic       inside_q;
  logic [5:0] start_q, best_start_q;
  logic [6:0] best_width_q;
  logic [5:0] start;
  logic [6:0] width;

  assign start = inside_q ? start_q : code;
  assign width = 7'(code) - 7'(start) + 7'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inside_q     <= 1'b0;
      start_q      <= '0;
      best_start_q <= '0;
      best_width_q <= '0;
    end else if (clear) begin
      inside_q     <= 1'b0;
      best_width_q <= '0;
    end else if (step) begin
      inside_q <= pass;
      start_q  <= start;
      if (pass && width > best_width_q) begin
        best_start_q <= start;
        best_width_q <= width;
      end
    end
  end

  assign found  = best_width_q != '0;
  assign centre = best_start_q + 6'((best_width_q - 7'd1) >> 1);

endmodule
