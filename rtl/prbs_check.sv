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
  output logic [ErrorBits-1:0] error_count,  // two clk edges behind the word stage, saturating
  output logic                 lock          // two clean words in a row were seen, a clk edge later
);

  localparam int RunBits = 5;

  logic [7:0]           received, predicted, mismatch;
  logic [7:0]           failed_q;              // bits that missed the prediction or the run-length rule
  logic [14:0]          history_q, history_d;  // history_q[0] is the latest bit
  logic [14:0]          history_n_q;
  logic                 checked_q, missed_q;   // the word before was checked, and missed the prediction
  logic [RunBits-1:0]   run_q;
  logic [1:0]           clean_q;
  logic [3:0]           errors, errors_q;
  logic [4:0]           low;                   // low four bits of the count with their carry
  logic [3:0]           low_q;
  logic                 carry_q, full_q;
  logic [ErrorBits-4:0] high;                  // high bits with the pending carry, and its carry out
  logic [ErrorBits-5:0] high_q;

  assign received = q ^ {8{invert}};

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
  // A run that starts inside the word is at most 8 long, so only one that reaches back into the word before
  // is compared with the order, and that comparison is against a constant for each bit.
  function automatic logic [RunBits+7:0] runs(logic [7:0] bits, logic last, logic [RunBits-1:0] carried,
                                              logic long_order);
    logic [7:0]         equal, long;
    logic [RunBits:0]   joined;
    logic [RunBits-1:0] run;
    logic               reaches;
    logic               stop;

    equal[0] = carried != '0 && bits[0] == last;
    for (int i = 1; i < 8; i++) equal[i] = bits[i] == bits[i-1];

    reaches = 1'b1;
    for (int i = 0; i < 8; i++) begin
      reaches = reaches && equal[i];
      long[i] = reaches && (long_order ? carried >= RunBits'(15 - i) : carried >= RunBits'(7 - i));
    end
    if (!long_order && !equal[0] && &equal[7:1]) long[7] = 1'b1;

    // Run that ends the word, for the next word
    joined = {1'b0, carried} + (RunBits+1)'(8);
    if (reaches) begin
      run = joined[RunBits] ? '1 : joined[RunBits-1:0];
    end else begin
      run  = RunBits'(1);
      stop = 1'b0;
      for (int j = 7; j >= 1; j--) begin
        if (!stop && equal[j]) run = run + 1'b1;
        else stop = 1'b1;
      end
    end
    return {run, long};
  endfunction

  assign history_d = {history_q[6:0], received[0], received[1], received[2], received[3],
                      received[4], received[5], received[6], received[7]};

  // WORD STAGE
  // The history is held inverted, so it resets to the idle-high line with clear flops, whose clock-to-output
  // is shorter than that of set flops.
  assign history_q = ~history_n_q;

  // The run rule is called inside the clocked block, so the simulator evaluates it once an edge rather than
  // at every change of its inputs. The logic is the same.
  always_ff @(posedge clk or negedge rst_n) begin
    logic [RunBits-1:0] run_end;
    logic [7:0]         run_error;
    if (!rst_n) begin
      history_n_q <= '0;
      run_q       <= '0;
      failed_q    <= '0;
      checked_q   <= 1'b0;
      missed_q    <= 1'b0;
    end else begin
      failed_q  <= '0;
      checked_q <= 1'b0;
      if (capture) begin
        {run_end, run_error} = runs(received, history_q[0], run_q, order15);
        history_n_q <= ~history_d;
        run_q       <= enable ? run_end : '0;
        if (enable) begin
          failed_q  <= mismatch | run_error;
          checked_q <= 1'b1;
          missed_q  <= mismatch != '0;
        end
      end
    end
  end

  // LOCK
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean_q <= 2'd0;
      lock    <= 1'b0;
    end else if (checked_q) begin
      clean_q <= missed_q ? 2'd0 : (clean_q == 2'd2 ? 2'd2 : clean_q + 2'd1);
      if (!missed_q && clean_q == 2'd1) lock <= 1'b1;
    end
  end

  // COUNT STAGES
  // The sum of the eight flags takes a clk200 cycle. The count is kept as four low bits that take each sum,
  // their carry and the high bits, which take the carry a cycle later. The output adds the carry still
  // pending, so it is exact after every edge while no cycle holds more than a four-bit add.
  function automatic logic [3:0] count(logic [7:0] flags);
    logic [3:0] total;
    total = '0;
    for (int i = 0; i < 8; i++) total = total + 4'(flags[i]);
    return total;
  endfunction

  assign errors = count(failed_q);
  assign low    = {1'b0, low_q} + 5'(errors_q);
  assign high   = {1'b0, high_q} + (ErrorBits-3)'(carry_q);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      errors_q <= '0;
      low_q    <= '0;
      carry_q  <= 1'b0;
      high_q   <= '0;
      full_q   <= 1'b0;
    end else begin
      errors_q <= errors;
      low_q    <= low[3:0];
      carry_q  <= low[4];
      high_q   <= high[ErrorBits-5:0];
      if (high[ErrorBits-4]) full_q <= 1'b1;
    end
  end

  assign error_count = full_q || high[ErrorBits-4] ? '1 : {high[ErrorBits-5:0], low_q};

endmodule
