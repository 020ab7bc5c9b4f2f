// Self-synchronising PRBS checker with a run-length rule and a saturating error count, for one DQ bit.
module prbs_check #(
  parameter int ErrorBits = 10
) (
  input  logic                 clk,
  input  logic                 rst_n,        // per read
  input  logic                 capture,      // q holds a new retimer word
  input  logic                 enable,       // count errors in this word
  input  logic                 order15,
  input  logic                 invert,
  input  logic [7:0]           q,            // q[0] is the earliest bit
  output logic [ErrorBits-1:0] error_count,
  output logic                 lock          // two clean words in a row were seen
);

  localparam int RunBits = 5;

  logic [7:0]         received, predicted, mismatch, run_error;
  logic [14:0]        history_q, history_d;  // history_q[0] is the latest bit
  logic [RunBits-1:0] run_q, run_d;
  logic [RunBits-1:0] order;
  logic [4:0]         errors;
  logic [ErrorBits:0] sum;
  logic [1:0]         clean_q;

  assign received = q ^ {8{invert}};
  assign order    = order15 ? RunBits'(15) : RunBits'(7);

  // PREDICTION
  // The generator is reseeded from the received bits every word, so a slip or an error is forgotten
  // after one order's worth of bits.
  prbs_gen #(.Width(8)) u_predict (
    .clk     (clk),
    .rst_n   (rst_n),
    .order15 (order15),
    .load    (1'b1),
    .seed    (history_q),
    .advance (1'b0),
    .bits    (predicted)
  );

  assign mismatch = predicted ^ received;

  // RUN LENGTH
  // A clean PRBS of either polarity holds one run exactly as long as its order, so only a longer run counts.
  // The count starts afresh when checking starts, which holds the rule off over the idle-high preamble.
  always_comb begin
    logic [RunBits-1:0] run;
    logic               previous;

    run      = run_q;
    previous = history_q[0];
    for (int i = 0; i < 8; i++) begin
      if (run != '0 && received[i] == previous) begin
        if (run != '1) run = run + 1'b1;
      end else begin
        run = RunBits'(1);
      end
      run_error[i] = run > order;
      previous     = received[i];
    end
    run_d = enable ? run : '0;
  end

  always_comb begin
    errors = '0;
    for (int i = 0; i < 8; i++) errors = errors + mismatch[i] + run_error[i];
    sum = {1'b0, error_count} + errors;
  end

  assign history_d = {history_q[6:0], received[0], received[1], received[2], received[3],
                      received[4], received[5], received[6], received[7]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q   <= '1;
      run_q       <= '0;
      error_count <= '0;
      clean_q     <= 2'd0;
      lock        <= 1'b0;
    end else if (capture) begin
      history_q <= history_d;
      run_q     <= run_d;
      if (enable) begin
        error_count <= sum[ErrorBits] ? '1 : sum[ErrorBits-1:0];
        clean_q     <= mismatch != '0 ? 2'd0 : (clean_q == 2'd2 ? 2'd2 : clean_q + 2'd1);
        if (mismatch == '0 && clean_q == 2'd1) lock <= 1'b1;
      end
    end
  end

endmodule
