// Read protocol toward the controller: divider reset, flush after the last strobe edge, and the read time-out.
module read_control #(
  parameter int TimeoutBits = 10   // a training read must end within 2^TimeoutBits cycles
) (
  input  logic       clk,           // clk_ctrl
  input  logic       rst_n,
  input  logic       start,         // training read, one-cycle pulse
  input  logic       read_active,   // from the controller: high from the read's start to after its last strobe edge
  input  logic [7:0] flush_cycles,
  input  logic [2:0] flush_wait,    // cycles from read_active seen low to flush_en
  input  logic [2:0] preamble,      // strobe periods ahead of bit 0, from the register
  input  logic       result_valid,  // results of the read have crossed over
  output logic       read_request,
  output logic [2:0] read_preamble, // preamble the controller plays, held through every read
  output logic       divider_rst,
  output logic       flush_en,
  output logic       flush_ck,
  output logic       busy,
  output logic       done,          // results are in, one-cycle pulse
  output logic       timed_out      // one-cycle pulse
);

  typedef enum logic [2:0] {
    StIdle,
    StRequest,
    StOpen,
    StWait,
    StFlushOn,
    StFlush,
    StFlushOff,
    StResult
  } state_e;

  state_e                 state_q, state_d;
  logic                   training_q, training_d;
  logic                   seen_q, seen_d;       // results arrived during this read
  logic [7:0]             periods_q, periods_d;
  logic [2:0]             wait_q, wait_d;
  logic [TimeoutBits-1:0] timer_q, timer_d;
  logic                   request_d, divider_rst_d, flush_en_d, flush_ck_d, done_d, timed_out_d;
  logic                   expired;

  assign expired = training_q && timer_q == '1;

  always_comb begin
    state_d       = state_q;
    training_d    = training_q;
    seen_d        = seen_q || result_valid;
    periods_d     = periods_q;
    wait_d        = wait_q;
    timer_d       = state_q == StIdle ? '0 : timer_q + 1'b1;
    request_d     = read_request;
    divider_rst_d = divider_rst;
    flush_en_d    = flush_en;
    flush_ck_d    = flush_ck;
    done_d        = 1'b0;
    timed_out_d   = 1'b0;

    case (state_q)
      StIdle: begin
        if (start) begin
          state_d    = StRequest;
          training_d = 1'b1;
          request_d  = 1'b1;
        end else if (read_active) begin
          state_d       = StOpen;
          training_d    = 1'b0;
          divider_rst_d = 1'b0;
        end
        seen_d = 1'b0;
      end

      StRequest: begin
        if (read_active) begin
          state_d       = StOpen;
          request_d     = 1'b0;
          divider_rst_d = 1'b0;
        end
      end

      StOpen: begin
        if (!read_active && flush_wait == '0) begin
          state_d    = StFlushOn;
          flush_en_d = 1'b1;
        end else if (!read_active) begin
          state_d = StWait;
          wait_d  = flush_wait - 1'b1;
        end
      end

      // The last strobe edge reaches the divider about 7 ns after read_active falls, and an edge that
      // arrives under flush_en would clock the divider out of turn, so flush_en waits out its transit
      StWait: begin
        wait_d = wait_q - 1'b1;
        if (wait_q == '0) begin
          state_d    = StFlushOn;
          flush_en_d = 1'b1;
        end
      end

      // flush_en changes only while flush_ck is low
      StFlushOn: begin
        state_d    = StFlush;
        periods_d  = flush_cycles;
        flush_ck_d = 1'b1;
      end

      StFlush: begin
        flush_ck_d = ~flush_ck;
        if (flush_ck) begin
          periods_d = periods_q - 1'b1;
          if (periods_q <= 8'd1) begin
            state_d    = StFlushOff;
            flush_ck_d = 1'b0;
          end
        end
      end

      StFlushOff: begin
        flush_en_d    = 1'b0;
        divider_rst_d = 1'b1;
        if (training_q) state_d = StResult;
        else state_d = StIdle;
      end

      StResult: begin
        if (seen_q) begin
          state_d = StIdle;
          done_d  = 1'b1;
        end
      end

      default: state_d = StIdle;
    endcase

    // A read that never ends, or whose results never arrive, is given up. The flush states are bounded,
    // so the time-out is taken only outside them and flush_en never changes with flush_ck high.
    if (expired && (state_q == StRequest || state_q == StOpen || state_q == StResult)) begin
      state_d       = StIdle;
      request_d     = 1'b0;
      divider_rst_d = 1'b1;
      done_d        = 1'b0;
      timed_out_d   = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= StIdle;
      training_q    <= 1'b0;
      seen_q        <= 1'b0;
      periods_q     <= '0;
      wait_q        <= '0;
      timer_q       <= '0;
      read_request  <= 1'b0;
      read_preamble <= 3'd4;
      divider_rst   <= 1'b1;
      flush_en      <= 1'b0;
      flush_ck      <= 1'b0;
      done          <= 1'b0;
      timed_out     <= 1'b0;
    end else begin
      state_q       <= state_d;
      training_q    <= training_d;
      seen_q        <= seen_d;
      periods_q     <= periods_d;
      wait_q        <= wait_d;
      timer_q       <= timer_d;
      read_request  <= request_d;
      if (state_q == StIdle) read_preamble <= preamble;
      divider_rst   <= divider_rst_d;
      flush_en      <= flush_en_d;
      flush_ck      <= flush_ck_d;
      done          <= done_d;
      timed_out     <= timed_out_d;
    end
  end

  assign busy = state_q != StIdle;

endmodule
