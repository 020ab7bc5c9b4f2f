// Deserialiser of one DQ bit: 8-bit retimer words at clk200 into 16-bit words, with a bit slip.
module rx_deser (
  input  logic        clk,
  input  logic        rst_n,        // per read
  input  logic        capture,      // q holds a new retimer word
  input  logic [7:0]  q,            // q[0] is the earliest bit
  input  logic [3:0]  slip,
  output logic [15:0] word,         // word[0] is the earliest bit
  output logic        word_valid    // on alternate captures
);

  logic [31:0] buffer_q, buffer_d;  // last four words, oldest in [7:0]
  logic [1:0]  captures_q;          // saturates at 3
  logic        odd_q;

  assign buffer_d = {q, buffer_q[31:8]};

  // Word k leaves with capture 2k + 3, when the buffer holds bits 16k to 16k + 31 and any slip fits.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      buffer_q   <= '1;
      captures_q <= 2'd0;
      odd_q      <= 1'b0;
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      word_valid <= 1'b0;
      if (capture) begin
        buffer_q <= buffer_d;
        odd_q    <= ~odd_q;
        if (captures_q != 2'd3) captures_q <= captures_q + 2'd1;
        if (captures_q == 2'd3 && odd_q) begin
          word       <= 16'(buffer_d >> slip);
          word_valid <= 1'b1;
        end
      end
    end
  end

endmodule
