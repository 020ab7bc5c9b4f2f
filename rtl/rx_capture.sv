// clk200 side of the logic: deserialises, checks and counts votes for every DQ bit of one read.
module rx_capture #(
  parameter int Bits      = 8,
  parameter int ErrorBits = 10,
  parameter int Votes     = 15
) (
  input  logic                      clk,          // clk200
  input  logic                      read_rst_n,   // low while the divider is held in reset
  input  logic [Bits*8-1:0]         q,

  // Settings, held still through every read
  input  logic                      order15,
  input  logic                      invert,
  input  logic [3:0]                hold_off,     // retimer words before checking and voting
  input  logic [7:0]                length,       // 16-bit words of the read
  input  logic [Bits*4-1:0]         slip,

  output logic                      result_valid,
  output logic [Bits*ErrorBits-1:0] error_count,
  output logic [Bits-1:0]           lock,
  output logic [Bits*4-1:0]         vote_one,
  output logic                      push,
  output logic [Bits*16-1:0]        push_data
);

  logic [Bits*8-1:0] q_q;
  logic              capture_q;
  logic [9:0]        index_q;      // retimer words captured in this read
  logic [8:0]        pushed_q;
  logic              reported_q;
  logic              check, vote;
  logic [Bits-1:0]   word_valid;

  // CAPTURE
  // Every per-read register is reset by the divider reset. It is released while clk200 is stopped,
  // because the divider that makes clk200 is held by the same reset, so no recovery check applies.
  always_ff @(posedge clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      q_q       <= '1;
      capture_q <= 1'b0;
      index_q   <= '0;
    end else begin
      q_q       <= q;
      capture_q <= 1'b1;
      if (capture_q && index_q != '1) index_q <= index_q + 1'b1;
    end
  end

  assign check = index_q >= 10'(hold_off) && index_q < {1'b0, length, 1'b0};
  assign vote  = index_q >= 10'(hold_off);

  // PER DQ BIT
  for (genvar b = 0; b < Bits; b++) begin : g_bit
    rx_deser u_deser (
      .clk        (clk),
      .rst_n      (read_rst_n),
      .capture    (capture_q),
      .q          (q_q[8*b +: 8]),
      .slip       (slip[4*b +: 4]),
      .word       (push_data[16*b +: 16]),
      .word_valid (word_valid[b])
    );

    prbs_check #(.ErrorBits(ErrorBits)) u_check (
      .clk         (clk),
      .rst_n       (read_rst_n),
      .capture     (capture_q),
      .enable      (check),
      .order15     (order15),
      .invert      (invert),
      .q           (q_q[8*b +: 8]),
      .error_count (error_count[ErrorBits*b +: ErrorBits]),
      .lock        (lock[b])
    );

    vote_counter #(.Votes(Votes)) u_votes (
      .clk      (clk),
      .rst_n    (read_rst_n),
      .capture  (capture_q),
      .enable   (vote),
      .q        (q_q[8*b +: 8]),
      .vote_one (vote_one[4*b +: 4])
    );
  end

  // WORDS AND RESULTS
  // Only the read's own words enter the FIFO, and the results leave once the last checked word is counted.
  assign push = word_valid[0] && pushed_q < {1'b0, length};

  always_ff @(posedge clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      pushed_q     <= '0;
      reported_q   <= 1'b0;
      result_valid <= 1'b0;
    end else begin
      result_valid <= 1'b0;
      if (push) pushed_q <= pushed_q + 1'b1;
      if (capture_q && !reported_q && index_q == {1'b0, length, 1'b0}) begin
        reported_q   <= 1'b1;
        result_valid <= 1'b1;
      end
    end
  end

endmodule
