// Centre of the widest run of passing codes in a sweep, ties to the lower code.
module window_search #(
  parameter int CodeBits = 6
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                clear,     // before the first code of a sweep
  input  logic                step,      // one result, codes in rising order
  input  logic [CodeBits-1:0] code,
  input  logic                pass,
  output logic                found,     // valid Latency cycles after the last step
  output logic [CodeBits-1:0] centre
);

  logic                step_q, pass_q, inside_q;
  logic [CodeBits-1:0] code_q, start_q, best_start_q;
  logic [CodeBits:0]   length_q, best_length_q;

  // The step is registered, the run is tracked, the widest run is kept and its centre is formed in
  // successive cycles, so no cycle holds more than one subtraction or comparison.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_q        <= 1'b0;
      pass_q        <= 1'b0;
      code_q        <= '0;
      inside_q      <= 1'b0;
      start_q       <= '0;
      length_q      <= '0;
      best_start_q  <= '0;
      best_length_q <= '0;
      centre        <= '0;
    end else begin
      step_q <= step && !clear;
      pass_q <= pass;
      code_q <= code;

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
      end

      // WIDEST
      if (clear) begin
        best_length_q <= '0;
      end else if (inside_q && length_q > best_length_q) begin
        best_start_q  <= start_q;
        best_length_q <= length_q;
      end

      // CENTRE
      centre <= best_start_q + CodeBits'((best_length_q - 1'b1) >> 1);
    end
  end

  assign found = best_length_q != '0;

endmodule
