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

  logic                taken, taken_pass, in_run, closed_q;
  logic [CodeBits-1:0] start, first_q;
  logic [CodeBits:0]   length, closed_length_q;

  pass_run #(.CodeBits(CodeBits)) u_run (
    .clk        (clk),
    .rst_n      (rst_n),
    .clear      (clear),
    .step       (step),
    .code       (code),
    .pass       (pass),
    .taken      (taken),
    .taken_pass (taken_pass),
    .in_run     (in_run),
    .start      (start),
    .length     (length)
  );

  // A window counts once a failing code closes it. One that starts at code 0 or is still open at the last
  // code touches an end of the range, and the earliest window that closes clear of both ends is kept.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      closed_q        <= 1'b0;
      first_q         <= '0;
      closed_length_q <= '0;
      found           <= 1'b0;
      centre          <= '0;
    end else begin
      // CLOSED WINDOW
      closed_q <= 1'b0;
      if (!clear && taken && !taken_pass && in_run && start != '0 && length >= (CodeBits+1)'(MinWidth)) begin
        closed_q        <= 1'b1;
        first_q         <= start;
        closed_length_q <= length;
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
