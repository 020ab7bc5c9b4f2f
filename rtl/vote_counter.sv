// Counts the first Votes decisions of each phase of one DQ bit and gives their majority.
module vote_counter #(
  parameter int Votes = 15
) (
  input  logic       clk,
  input  logic       rst_n,      // per read
  input  logic       capture,    // q holds a new retimer word
  input  logic       enable,     // count this word
  input  logic [7:0] q,          // phase k decides q[k] and then q[k + 4]
  output logic [3:0] vote_one    // majority decided 1
);

  localparam int CountBits = $clog2(Votes + 1);

  logic [CountBits-1:0] taken_q;
  logic [CountBits-1:0] ones_q [4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      taken_q <= '0;
      for (int k = 0; k < 4; k++) ones_q[k] <= '0;
    end else if (capture && enable && taken_q != CountBits'(Votes)) begin
      if (taken_q == CountBits'(Votes - 1)) begin
        taken_q <= taken_q + 1'b1;
        for (int k = 0; k < 4; k++) ones_q[k] <= ones_q[k] + q[k];
      end else begin
        taken_q <= taken_q + 2'd2;
        for (int k = 0; k < 4; k++) ones_q[k] <= ones_q[k] + q[k] + q[k + 4];
      end
    end
  end

  always_comb begin
    for (int k = 0; k < 4; k++) vote_one[k] = ones_q[k] > CountBits'(Votes / 2);
  end

endmodule
