// Read centring: centre of the earliest strobe delay window that neither end of the range clips.
module read_centre #(
  parameter int CodeBits = 7,
  parameter int MinWidth = 2   // narrower runs of passing codes are taken as noise in a crossing
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                clear,     // before code 0
  input  logic                step,      // one result, codes 0 to the last in order
  input  logic [CodeBits-1:0] code,
  input  logic                pass,
  output logic                found,     // valid three cycles after the last step
  output logic [CodeBits-1:0] centre
);

  logic                step_q, pass_q, inside_q, closed_q;
  logic [CodeBits-1:0] code_q, start_q, first_q;
  logic [CodeBits:0]   length_q, closed_length_q;

  // A window counts once a failing code closes it. One that starts at code 0 or is still open at the last
  // code touches an end of the range, and the earliest window that closes clear of both ends is kept.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_q          <= 1'b0;
      pass_q          <= 1'b0;
      code_q          <= '0;
      inside_q        <= 1'b0;
      start_q         <= '0;
      length_q        <= '0;
      closed_q        <= 1'b0;
      first_q         <= '0;
      closed_length_q <= '0;
      found           <= 1'b0;
      centre          <= '0;
    end else begin
      step_q   <= step && !clear;
      pass_q   <= pass;
      code_q   <= code;
      closed_q <= 1'b0;

      // RUN
      if (clear) begin
        inside_q <= 1'b0;
        length_q <= '0;
      end else if (step_q) begin
        inside_q <= pass_q;
        if (pass_q && !inside_q) begin
          start_q  <= code_q;
          length_q <= (CodeBits+1)'(1);
        end else if (pass_q) begin
          length_q <= length_q + 1'b1;
        end
        if (!pass_q && inside_q && start_q != '0 && length_q >= (CodeBits+1)'(MinWidth)) begin
          closed_q        <= 1'b1;
          first_q         <= start_q;
          closed_length_q <= length_q;
        end
      end

      // EARLIEST
      if (clear) begin
        found <= 1'b0;
      end else if (closed_q && !found) begin
        found  <= 1'b1;
        centre <= first_q + CodeBits'((closed_length_q - 1'b1) >> 1);
      end
    end
  end

endmodule
