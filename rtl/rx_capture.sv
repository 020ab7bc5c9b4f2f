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
  logic              room_q;
  logic              reported_q;
  logic              check, vote, ended;
  logic [9:0]        vote_last, check_last;   // counts one short of the hold-off and of the read's end
  logic [9:0]        report_index;
  logic [Bits-1:0]   word_valid;

  // CAPTURE
  // Every per-read register is reset by the divider reset. It is released while clk200 is stopped,
  // because the divider that makes clk200 is held by the same reset, so no recovery check applies.
  // The flags follow index_q as vote = index_q >= hold_off, ended = index_q >= 2 length and
  // check = vote && !ended. They are kept in flops and moved by equality tests on the count before, so no
  // magnitude comparison of the count sits in front of the checkers.
  assign vote_last  = 10'(hold_off) - 10'd1;
  assign check_last = {1'b0, length, 1'b0} - 10'd1;

  // q_q has no reset, since nothing reads it before capture_q rises, and a set flop would slow the checker
  always_ff @(posedge clk) q_q <= q;

  always_ff @(posedge clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      capture_q <= 1'b0;
      index_q   <= '0;
      vote      <= 1'b0;
      ended     <= 1'b0;
      check     <= 1'b0;
    end else begin
      capture_q <= 1'b1;
      if (!capture_q) begin
        vote  <= hold_off == '0;
        ended <= length == '0;
        check <= hold_off == '0 && length != '0;
      end else if (index_q != '1) begin
        index_q <= index_q + 1'b1;
        if (index_q == vote_last) vote <= 1'b1;
        if (index_q == vote_last && !ended) check <= 1'b1;
        if (index_q == check_last) begin
          ended <= 1'b1;
          check <= 1'b0;
        end
      end
    end
  end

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
  // Only the read's own words enter the FIFO. The results leave one word after the last checked one, so the
  // handshake takes them on the edge that lands that word's count.
  assign push         = word_valid[0] && room_q;
  assign report_index = {1'b0, length, 1'b0} + 10'd1;

  // room_q follows pushed_q < length, kept in a flop like the flags above
  always_ff @(posedge clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      pushed_q     <= '0;
      room_q       <= 1'b0;
      reported_q   <= 1'b0;
      result_valid <= 1'b0;
    end else begin
      result_valid <= 1'b0;
      if (!capture_q) room_q <= length != '0;
      if (push) begin
        pushed_q <= pushed_q + 1'b1;
        if (pushed_q == {1'b0, length} - 9'd1) room_q <= 1'b0;
      end
      if (capture_q && !reported_q && index_q == report_index) begin
        reported_q   <= 1'b1;
        result_valid <= 1'b1;
      end
    end
  end

endmodule
