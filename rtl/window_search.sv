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
  output logic                found,     // centre valid four cycles after the last step
  output logic [CodeBits-1:0] centre
);

  logic                in_run;
  logic [CodeBits-1:0] start, best_start_q;
  logic [CodeBits:0]   length, best_length_q;

  pass_run #(.CodeBits(CodeBits)) u_run (
    .clk        (clk),
    .rst_n      (rst_n),
    .clear      (clear),
    .step       (step),
    .code       (code),
    .pass       (pass),
    .taken      (),
    .taken_pass (),
    .in_run     (in_run),
    .start      (start),
    .length     (length)
  );

  // The run is tracked, the widest run is kept and its centre is formed in successive cycles, so no cycle
  // holds more than one subtraction or comparison.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      best_start_q  <= '0;
      best_length_q <= '0;
      centre        <= '0;
    end else begin
      // WIDEST
      if (clear) begin
        best_length_q <= '0;
      end else if (in_run && length > best_length_q) begin
        best_start_q  <= start;
        best_length_q <= length;
      end

      // CENTRE
      centre <= best_start_q + CodeBits'((best_length_q - 1'b1) >> 1);
    end
  end

  assign found = best_length_q != '0;

endmodule
