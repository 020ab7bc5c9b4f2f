// Run of passing codes in a sweep, tracked one registered result at a time.
module pass_run #(
  parameter int CodeBits = 6
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                clear,       // before the first code of a sweep
  input  logic                step,        // one result, codes in rising order
  input  logic [CodeBits-1:0] code,
  input  logic                pass,
  output logic                taken,       // the registered result is taken into the run this cycle
  output logic                taken_pass,
  output logic                in_run,      // the last result taken passed
  output logic [CodeBits-1:0] start,       // first code of the present or the last run
  output logic [CodeBits:0]   length
);

  logic [CodeBits-1:0] code_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      taken      <= 1'b0;
      taken_pass <= 1'b0;
      code_q     <= '0;
      in_run     <= 1'b0;
      start      <= '0;
      length     <= '0;
    end else begin
      taken      <= step && !clear;
      taken_pass <= pass;
      code_q     <= code;

      if (clear) begin
        in_run <= 1'b0;
        length <= '0;
      end else if (taken) begin
        in_run <= taken_pass;
        if (taken_pass && !in_run) begin
          start  <= code_q;
          length <= (CodeBits+1)'(1);
        end else if (taken_pass) begin
          length <= length + 1'b1;
        end
      end
    end
  end

endmodule
