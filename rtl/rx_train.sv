// Training sequencer: offset calibration, read centring, Vref training, h1 sweep, centring again and bit slip.
module rx_train #(
  parameter int Bits          = 8,
  parameter int ErrorBits     = 10,
  parameter int LeadBits      = 8,    // captured stream bits ahead of the first strobe edge's bit, one retimer word
  parameter int PreambleStart = 4     // strobe periods of preamble while training looks for the wrap
) (
  input  logic                      clk,             // clk_ctrl
  input  logic                      rst_n,

  // Commands and settings
  input  logic                      train,           // one-cycle pulses
  input  logic                      recentre,
  input  logic                      mode_written,
  input  logic                      skip_h1,
  input  logic [5:0]                h1_start,
  input  logic [4:0]                run_timeout,     // the whole run ends after 2^run_timeout cycles
  input  logic [15:0]               known_word,
  input  logic [7:0]                read_length,
  input  logic [2:0]                preamble,        // strobe periods of the read preamble in force
  input  logic [5:0]                stress,          // trim codes added to and taken from every threshold in centring
  input  logic [Bits*4-1:0]         slip_start,      // the slip search starts from the register's slips

  // Reads
  output logic                      read_start,
  output logic                      read_known,      // known word, else PRBS
  input  logic                      read_busy,
  input  logic                      read_done,
  input  logic                      read_timed_out,
  input  logic [Bits*ErrorBits-1:0] error_count,
  input  logic [Bits-1:0]           lock,
  input  logic [Bits*4-1:0]         vote_one,
  input  logic                      word_valid,
  input  logic [Bits*16-1:0]        word,

  // Offset calibration, one per DQ bit
  output logic                      cal_start,
  input  logic [Bits-1:0]           cal_busy,
  input  logic [Bits-1:0]           cal_finished,
  input  logic [Bits*24-1:0]        cal_trial,
  input  logic [Bits-1:0]           cal_vote_request,
  output logic                      cal_vote_done,
  output logic [Bits*4-1:0]         cal_vote_one,
  input  logic [Bits*4-1:0]         cal_flagged,
  output logic                      calibrating,     // trims of side cal_side come from cal_trial
  output logic                      cal_side,        // 0: side a (+h1), 1: side b (-h1)
  output logic                      cal_short,
  output logic                      force_en,
  output logic                      force_sel,       // 1 selects side a

  // Centring at a voltage margin
  output logic                      stressing,
  output logic                      stress_lowered,  // 0: thresholds raised by stress, 1: lowered

  // Register loads
  output logic                      load_delay,
  output logic [6:0]                new_delay,
  output logic [Bits-1:0]           load_vref,
  output logic [Bits*6-1:0]         new_vref,
  output logic                      load_h1,
  output logic [5:0]                new_h1,
  output logic                      load_trims,
  output logic [Bits*48-1:0]        new_trims,
  output logic                      load_slip,
  output logic [Bits*4-1:0]         new_slip,
  output logic                      load_preamble,
  output logic [2:0]                new_preamble,

  // Results
  output logic [15:0]               status,
  output logic [3:0]                wrap,            // whole UI from a strobe edge's bit to the bit it samples
  output logic [Bits*48-1:0]        cal_code,        // (8b + 2k + side) * 6
  output logic [Bits*8-1:0]         flagged
);

  typedef enum logic [4:0] {
    StIdle,
    StCalStart,
    StCalWait,
    StCalRead,
    StCalDrain,
    StCalEnd,
    StCentre,
    StCentreRead,
    StCentreEnd,
    StVref,
    StVrefRead,
    StVrefEnd,
    StH1,
    StH1Read,
    StH1End,
    StTrims,
    StSlip,
    StSlipRead,
    StSlipSettle,
    StSlipJudge,
    StDone,
    StFail
  } state_e;

  typedef enum logic [2:0] {
    StageIdle,
    StageCalibration,
    StageCentre,
    StageVref,
    StageH1,
    StageRecentre,
    StageSlip,
    StageFinished
  } stage_e;

  state_e              state_q, state_d;
  stage_e              stage_q, stage_d;
  logic [6:0]          code_q, code_d;           // delay code, or Vref and h1 code in its low six bits
  logic                second_q, second_d;       // in the second centring, or a recentring
  logic                side_q, side_d;
  logic [Bits-1:0]     finished_q, finished_d;
  logic [Bits*48-1:0]  cal_q, cal_d;
  logic [Bits*8-1:0]   flagged_q, flagged_d;
  logic [5:0]          h1_q, h1_d;
  logic [Bits-1:0]     lock_seen_q, lock_seen_d;
  logic [Bits*4-1:0]   slip_q, slip_d;
  logic [Bits-1:0]     mismatch_q, mismatch_d;
  logic [8:0]          words_q, words_d;
  logic [3:0]          tries_q, tries_d;
  logic [2:0]          settle_q, settle_d;
  logic [6:0]          delay_q, delay_d;
  logic [3:0]          wrap_q, wrap_d;
  logic                moved_q, moved_d;         // the preamble was moved in this slip search
  logic                lowered_q, lowered_d;     // second read of a delay code, thresholds lowered
  logic                raised_pass_q, raised_pass_d;
  logic [31:0]         run_timer_q;
  logic                run_carry_q;
  logic                run_expired;

  // Status flags
  logic busy, done_q, done_d, passed_q, passed_d, cal_done_q, cal_done_d, overflow_q, overflow_d;
  logic no_strobe_q, no_strobe_d, no_lock_q, no_lock_d, no_window_q, no_window_d;
  logic no_slip_q, no_slip_d, run_out_q, run_out_d;

  // Sweep engines
  localparam logic [2:0] Drain = 3'd4;   // cycles from a sweep's last step to its engine's result

  logic             centre_clear, centre_step, centre_found;
  logic [6:0]       centre_code;
  logic             vref_clear, vref_step;
  logic [Bits-1:0]  vref_found;
  logic [Bits*6-1:0] vref_centre;
  logic             h1_clear, h1_step, h1_found;
  logic [5:0]       h1_centre;
  logic [Bits-1:0]  bit_pass;
  logic             byte_pass;
  logic             centre_pass;     // both reads of a delay code passed
  logic             h1_pass;         // a code whose trims saturate cannot place both thresholds
  logic             kept_pass_q, kept_pass_d;

  // PASS OF ONE READ
  always_comb begin
    for (int b = 0; b < Bits; b++) begin
      bit_pass[b] = lock[b] && error_count[ErrorBits*b +: ErrorBits] == '0;
    end
  end
  assign byte_pass   = &bit_pass;
  assign centre_pass = byte_pass && (!lowered_q || raised_pass_q);

  read_centre u_centre (
    .clk    (clk),
    .rst_n  (rst_n),
    .clear  (centre_clear),
    .step   (centre_step),
    .code   (code_q),
    .pass   (centre_pass),
    .found  (centre_found),
    .centre (centre_code)
  );

  vref_train #(.Bits(Bits)) u_vref (
    .clk    (clk),
    .rst_n  (rst_n),
    .clear  (vref_clear),
    .step   (vref_step),
    .code   (code_q[5:0]),
    .pass   (bit_pass),
    .found  (vref_found),
    .centre (vref_centre)
  );

  window_search u_h1 (
    .clk    (clk),
    .rst_n  (rst_n),
    .clear  (h1_clear),
    .step   (h1_step),
    .code   (code_q[5:0]),
    .pass   (h1_pass),
    .found  (h1_found),
    .centre (h1_centre)
  );

  // TRIMS FROM CALIBRATION AND H1
  function automatic logic [Bits*48-1:0] trims_for(logic [Bits*48-1:0] cal, logic [5:0] h1);
    logic [Bits*48-1:0] trims;
    logic [6:0]         plus;
    logic [6:0]         minus;
    for (int c = 0; c < Bits * 4; c++) begin
      plus  = 7'(cal[12*c +: 6]) + 7'(h1);
      minus = 7'(cal[12*c + 6 +: 6]) - 7'(h1);
      trims[12*c +: 6]     = plus[6] ? 6'd63 : plus[5:0];
      trims[12*c + 6 +: 6] = minus[6] ? 6'd0 : minus[5:0];
    end
    return trims;
  endfunction

  function automatic logic saturates(logic [Bits*48-1:0] cal, logic [5:0] h1);
    logic any;
    any = 1'b0;
    for (int c = 0; c < Bits * 4; c++) begin
      if (7'(cal[12*c +: 6]) + 7'(h1) > 7'd63) any = 1'b1;
      if (cal[12*c + 6 +: 6] < h1) any = 1'b1;
    end
    return any;
  endfunction

  // Trims follow the trial code during the h1 sweep and the kept h1 otherwise. The code applied is held in
  // a register of its own, taken from the next state, so the adders start from a flop.
  logic [5:0]         h1_applied_q;
  logic [Bits*48-1:0] trims_applied;
  logic               saturated;

  assign trims_applied = trims_for(cal_q, h1_applied_q);
  assign saturated     = saturates(cal_q, h1_applied_q);

  // RUN TIME-OUT
  // The timer's halves count apart, the high half taking the low half's carry a cycle later, and the
  // expiry is registered a cycle after the timer's bit rises, so neither a 32-bit carry nor the selected
  // bit sits in one cycle with the next-state logic
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_timer_q <= '0;
      run_carry_q <= 1'b0;
      run_expired <= 1'b0;
    end else begin
      if (!busy) begin
        run_timer_q <= '0;
        run_carry_q <= 1'b0;
      end else if (!run_expired) begin
        run_timer_q[15:0]  <= run_timer_q[15:0] + 1'b1;
        run_carry_q        <= run_timer_q[15:0] == '1;
        run_timer_q[31:16] <= run_timer_q[31:16] + 16'(run_carry_q);
      end
      run_expired <= 1'b0;
      for (int k = 0; k < 32; k++) begin
        if (run_timeout == 5'(k) && run_timer_q[k] && busy) run_expired <= 1'b1;
      end
    end
  end

  // WRAP FROM THE SLIPS
  // Bit 0 of a burst lands at stream bit 2P + LeadBits - w, where the slip search has put it, so the
  // slips give every bit's wrap. The preamble must give w + 1 sampling edges ahead of bit 0, because
  // the first edge after the divider reset fires no CKS. Slips and preamble stay put through a whole
  // known-word read, so the result is formed over three cycles and has long settled when it is judged.
  function automatic logic signed [6:0] wider(logic signed [6:0] first, logic signed [6:0] second);
    return second > first ? second : first;
  endfunction

  logic signed [6:0] bit_wrap_q [Bits];
  logic signed [6:0] widest_wrap, widest_wrap_q;
  logic [2:0]        needed_preamble_q;
  logic [6:0]        halved;

  always_comb begin
    logic signed [6:0] level [Bits];
    for (int b = 0; b < Bits; b++) level[b] = bit_wrap_q[b];
    for (int k = 0; k < $clog2(Bits); k++) begin
      for (int b = 0; b < Bits; b++) begin
        if (b % (2 << k) == 0 && b + (1 << k) < Bits) level[b] = wider(level[b], level[b + (1 << k)]);
      end
    end
    widest_wrap = level[0];
    halved      = 7'(widest_wrap_q + 7'sd2) >> 1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int b = 0; b < Bits; b++) bit_wrap_q[b] <= '0;
      widest_wrap_q     <= '0;
      needed_preamble_q <= 3'd1;
    end else begin
      for (int b = 0; b < Bits; b++) begin
        bit_wrap_q[b] <= 7'(2 * preamble) + 7'(LeadBits) - 7'(slip_q[4*b +: 4]);
      end
      widest_wrap_q <= widest_wrap;
      if (widest_wrap_q < 7'sd1) needed_preamble_q <= 3'd1;
      else if (halved > 7'd7) needed_preamble_q <= 3'd7;
      else needed_preamble_q <= halved[2:0];
    end
  end

  // SLIP MOVES
  function automatic logic [Bits*4-1:0] moved_slips(logic [Bits*4-1:0] slips, logic [Bits-1:0] which,
                                                    logic [3:0] step);
    logic [Bits*4-1:0] moved;
    for (int b = 0; b < Bits; b++) moved[4*b +: 4] = slips[4*b +: 4] + (which[b] ? step : 4'd0);
    return moved;
  endfunction

  // NEXT STATE
  always_comb begin
    logic       ended;        // the read in flight has ended, one way or the other
    logic       keep;         // a later centring keeps the earlier delay

    state_d       = state_q;
    stage_d       = stage_q;
    code_d        = code_q;
    second_d      = second_q;
    side_d        = side_q;
    finished_d    = finished_q;
    cal_d         = cal_q;
    flagged_d     = flagged_q;
    h1_d          = h1_q;
    lock_seen_d   = lock_seen_q;
    slip_d        = slip_q;
    mismatch_d    = mismatch_q;
    words_d       = words_q;
    tries_d       = tries_q;
    settle_d      = settle_q;
    delay_d       = delay_q;
    wrap_d        = wrap_q;
    moved_d       = moved_q;
    lowered_d     = lowered_q;
    raised_pass_d = raised_pass_q;
    done_d        = done_q;
    passed_d      = passed_q;
    cal_done_d    = cal_done_q && !mode_written;
    overflow_d    = overflow_q;
    no_strobe_d   = no_strobe_q;
    no_lock_d     = no_lock_q;
    no_window_d   = no_window_q;
    no_slip_d     = no_slip_q;
    run_out_d     = run_out_q;

    read_start    = 1'b0;
    read_known    = 1'b0;
    cal_start     = 1'b0;
    cal_vote_done = 1'b0;
    centre_clear  = 1'b0;
    centre_step   = 1'b0;
    vref_clear    = 1'b0;
    vref_step     = 1'b0;
    h1_clear      = 1'b0;
    h1_step       = 1'b0;
    h1_pass       = 1'b0;
    kept_pass_d   = kept_pass_q;
    load_delay    = 1'b0;
    new_delay     = code_q;
    load_vref     = '0;
    new_vref      = {Bits{code_q[5:0]}};
    load_h1       = 1'b0;
    new_h1        = h1_q;
    load_trims    = 1'b0;
    new_trims     = trims_applied;
    load_slip     = 1'b0;
    new_slip      = slip_q;
    load_preamble = 1'b0;
    new_preamble  = 3'(PreambleStart);

    ended = read_done || read_timed_out;
    keep  = 1'b0;

    case (state_q)
      StIdle: begin
        if (train) begin
          state_d       = StCalStart;
          stage_d       = StageCalibration;
          side_d        = 1'b0;
          second_d      = 1'b0;
          h1_d          = h1_start;
          cal_done_d    = 1'b0;
          load_preamble = 1'b1;
        end else if (recentre) begin
          state_d      = StCentre;
          stage_d      = StageRecentre;
          second_d     = 1'b1;
          code_d       = '0;
          centre_clear = 1'b1;
          lock_seen_d  = '0;
        end
        if (train || recentre) begin
          done_d      = 1'b0;
          passed_d    = 1'b0;
          overflow_d  = 1'b0;
          no_strobe_d = 1'b0;
          no_lock_d   = 1'b0;
          no_window_d = 1'b0;
          no_slip_d   = 1'b0;
          run_out_d   = 1'b0;
        end
      end

      // OFFSET CALIBRATION
      StCalStart: begin
        cal_start  = 1'b1;
        finished_d = '0;
        state_d    = StCalWait;
      end

      StCalWait: begin
        for (int b = 0; b < Bits; b++) begin
          if (cal_finished[b]) begin
            finished_d[b] = 1'b1;
            for (int k = 0; k < 4; k++) begin
              for (int side = 0; side < 2; side++) begin
                if (side_q == 1'(side)) begin
                  cal_d[6 * (8*b + 2*k + side) +: 6] = cal_trial[24*b + 6*k +: 6];
                  flagged_d[8*b + 2*k + side]        = cal_flagged[4*b + k];
                end
              end
            end
          end
        end
        if (&finished_d) begin
          if (side_q == 1'b0) begin
            side_d  = 1'b1;
            state_d = StCalStart;
          end else begin
            state_d = StCalEnd;
          end
        end else if (run_expired) begin
          run_out_d = 1'b1;
          state_d   = StCalDrain;
        end else if (&cal_vote_request) begin
          read_start = 1'b1;
          state_d    = StCalRead;
        end
      end

      StCalRead: begin
        if (read_done) begin
          cal_vote_done = 1'b1;
          state_d       = StCalWait;
        end else if (read_timed_out) begin
          no_strobe_d = 1'b1;
          state_d     = StCalDrain;
        end
      end

      // Every search is run to its end without reads, so no offset_cal is left waiting for a vote
      StCalDrain: begin
        cal_vote_done = |cal_vote_request;
        if (cal_busy == '0) state_d = StFail;
      end

      StCalEnd: begin
        cal_done_d   = 1'b1;
        load_trims   = 1'b1;
        stage_d      = StageCentre;
        code_d       = '0;
        centre_clear = 1'b1;
        lock_seen_d  = '0;
        state_d      = StCentre;
      end

      // READ CENTRING
      StCentre: begin
        load_delay = 1'b1;
        read_start = 1'b1;
        state_d    = StCentreRead;
      end

      // Every delay code is read with the thresholds raised by the stress and again with them lowered, and
      // passes only when both reads do, so the window is that of the eye at a voltage margin
      StCentreRead: begin
        if (ended) begin
          lock_seen_d = lock_seen_q | (read_done ? lock : '0);
          if (read_timed_out) begin
            no_strobe_d = 1'b1;
            state_d     = StFail;
          end else if (run_expired) begin
            run_out_d = 1'b1;
            state_d   = StFail;
          end else if (stress != '0 && !lowered_q) begin
            raised_pass_d = byte_pass;
            lowered_d     = 1'b1;
            state_d       = StCentre;
          end else begin
            centre_step = 1'b1;
            if (code_q == delay_q) kept_pass_d = centre_pass;
            lowered_d   = 1'b0;
            code_d      = code_q + 1'b1;
            settle_d    = '0;
            if (code_q == 7'd127) state_d = StCentreEnd;
            else state_d = StCentre;
          end
        end
      end

      // With the DFE running, an eye can stay open through the crossings, so a later centring that finds no
      // unclipped window keeps the delay found before, as long as that code still passes
      StCentreEnd: begin
        keep = second_q && kept_pass_q && !centre_found;
        if (settle_q != Drain) begin
          settle_d = settle_q + 1'b1;
        end else if (!centre_found && !keep) begin
          no_window_d = 1'b1;
          no_lock_d   = lock_seen_q != '1;
          state_d     = StFail;
        end else begin
          if (!keep) delay_d = centre_code;
          load_delay = 1'b1;
          new_delay  = delay_d;
          code_d     = '0;
          if (!second_q) begin
            stage_d    = StageVref;
            vref_clear = 1'b1;
            state_d    = StVref;
          end else begin
            // A drift of the clock path can move the sampled bit while the delay moves by less than half
            // a UI, so every later centring checks the slip with a known-word read
            stage_d = StageSlip;
            moved_d = 1'b0;
            state_d = StSlip;
          end
        end
      end

      // VREF TRAINING
      StVref: begin
        load_vref  = '1;
        read_start = 1'b1;
        state_d    = StVrefRead;
      end

      StVrefRead: begin
        if (ended) begin
          vref_step = read_done;
          code_d    = code_q + 1'b1;
          settle_d  = '0;
          if (read_timed_out) begin
            no_strobe_d = 1'b1;
            state_d     = StFail;
          end else if (run_expired) begin
            run_out_d = 1'b1;
            state_d   = StFail;
          end else if (code_q == 7'd63) begin
            state_d = StVrefEnd;
          end else begin
            state_d = StVref;
          end
        end
      end

      StVrefEnd: begin
        new_vref = vref_centre;
        if (settle_q != Drain) begin
          settle_d = settle_q + 1'b1;
        end else if (vref_found != '1) begin
          no_window_d = 1'b1;
          state_d     = StFail;
        end else begin
          load_vref = '1;
          code_d    = '0;
          if (skip_h1) begin
            state_d = StTrims;
          end else begin
            stage_d  = StageH1;
            h1_clear = 1'b1;
            state_d  = StH1;
          end
        end
      end

      // H1 SWEEP
      StH1: begin
        load_trims = 1'b1;
        read_start = 1'b1;
        state_d    = StH1Read;
      end

      StH1Read: begin
        if (ended) begin
          h1_step = read_done;
          h1_pass  = byte_pass && !saturated;
          code_d   = code_q + 1'b1;
          settle_d = '0;
          if (read_timed_out) begin
            no_strobe_d = 1'b1;
            state_d     = StFail;
          end else if (run_expired) begin
            run_out_d = 1'b1;
            state_d   = StFail;
          end else if (code_q == 7'd63) begin
            state_d = StH1End;
          end else begin
            state_d = StH1;
          end
        end
      end

      StH1End: begin
        if (settle_q != Drain) begin
          settle_d = settle_q + 1'b1;
        end else if (!h1_found) begin
          no_window_d = 1'b1;
          state_d     = StFail;
        end else begin
          h1_d    = h1_centre;
          state_d = StTrims;
        end
      end

      StTrims: begin
        load_trims   = 1'b1;
        load_h1      = 1'b1;
        overflow_d   = saturated;
        stage_d      = StageRecentre;
        second_d     = 1'b1;
        code_d       = '0;
        centre_clear = 1'b1;
        lock_seen_d  = '0;
        state_d      = StCentre;
      end

      // BIT SLIP
      // The search steps each bit's slip up from where it stands, modulo 16, so an unchanged slip costs
      // one read
      StSlip: begin
        slip_d     = slip_start;
        tries_d    = '0;
        mismatch_d = '0;
        words_d    = '0;
        read_start = 1'b1;
        read_known = 1'b1;
        state_d    = StSlipRead;
      end

      StSlipRead: begin
        read_known = 1'b1;
        if (read_timed_out) begin
          no_strobe_d = 1'b1;
          state_d     = StFail;
        end else if (read_done) begin
          settle_d = '0;
          state_d  = StSlipSettle;
        end
      end

      // The last words may cross a cycle or two after the results
      StSlipSettle: begin
        settle_d = settle_q + 1'b1;
        if (words_q >= 9'(read_length) || settle_q == '1) state_d = StSlipJudge;
      end

      // A slip search that passes sets the preamble from the widest wrap, moves every slip with it and
      // confirms them with one more read. A second move would mean the slips disagree with the first.
      StSlipJudge: begin
        if (words_q != 9'(read_length)) mismatch_d = '1;
        if (mismatch_d == '0) begin
          wrap_d = widest_wrap_q < 7'sd0 ? 4'd0 : (widest_wrap_q > 7'sd15 ? 4'd15 : widest_wrap_q[3:0]);
          if (needed_preamble_q == preamble) begin
            state_d = StDone;
          end else if (moved_q) begin
            no_slip_d = 1'b1;
            state_d   = StFail;
          end else begin
            slip_d        = moved_slips(slip_q, '1, 4'(2 * (needed_preamble_q - preamble)));
            moved_d       = 1'b1;
            load_preamble = 1'b1;
            new_preamble  = needed_preamble_q;
            load_slip     = 1'b1;
            new_slip      = slip_d;
            state_d       = StSlip;
          end
        end else if (tries_q == 4'd15) begin
          no_slip_d = 1'b1;
          state_d   = StFail;
        end else if (run_expired) begin
          run_out_d = 1'b1;
          state_d   = StFail;
        end else begin
          slip_d     = moved_slips(slip_q, mismatch_d, 4'd1);
          tries_d    = tries_q + 1'b1;
          load_slip  = 1'b1;
          new_slip   = slip_d;
          mismatch_d = '0;
          words_d    = '0;
          read_start = 1'b1;
          read_known = 1'b1;
          state_d    = StSlipRead;
        end
      end

      StDone: begin
        done_d   = 1'b1;
        passed_d = 1'b1;
        stage_d  = StageFinished;
        state_d  = StIdle;
      end

      StFail: begin
        done_d   = 1'b1;
        passed_d = 1'b0;
        state_d  = StIdle;
      end

      default: state_d = StIdle;
    endcase

    // Known-word comparison, every word of the read
    if (state_q == StSlipRead || state_q == StSlipSettle) begin
      if (word_valid) begin
        words_d = words_q + 1'b1;
        for (int b = 0; b < Bits; b++) begin
          if (word[16*b +: 16] != known_word) mismatch_d[b] = 1'b1;
        end
      end
    end

    if (centre_clear) lowered_d = 1'b0;
    if (mode_written) passed_d = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= StIdle;
      h1_applied_q  <= '0;
      stage_q       <= StageIdle;
      code_q        <= '0;
      second_q      <= 1'b0;
      side_q        <= 1'b0;
      finished_q    <= '0;
      cal_q         <= {(Bits * 4){6'd31, 6'd32}};
      flagged_q     <= '0;
      h1_q          <= '0;
      lock_seen_q   <= '0;
      kept_pass_q   <= 1'b0;
      slip_q        <= '0;
      mismatch_q    <= '0;
      words_q       <= '0;
      tries_q       <= '0;
      settle_q      <= '0;
      delay_q       <= '0;
      wrap_q        <= '0;
      moved_q       <= 1'b0;
      lowered_q     <= 1'b0;
      raised_pass_q <= 1'b0;
      done_q        <= 1'b0;
      passed_q      <= 1'b0;
      cal_done_q    <= 1'b0;
      overflow_q    <= 1'b0;
      no_strobe_q   <= 1'b0;
      no_lock_q     <= 1'b0;
      no_window_q   <= 1'b0;
      no_slip_q     <= 1'b0;
      run_out_q     <= 1'b0;
    end else begin
      state_q       <= state_d;
      h1_applied_q  <= state_d == StH1 || state_d == StH1Read ? code_d[5:0] : h1_d;
      stage_q       <= stage_d;
      code_q        <= code_d;
      second_q      <= second_d;
      side_q        <= side_d;
      finished_q    <= finished_d;
      cal_q         <= cal_d;
      flagged_q     <= flagged_d;
      h1_q          <= h1_d;
      lock_seen_q   <= lock_seen_d;
      kept_pass_q   <= kept_pass_d;
      slip_q        <= slip_d;
      mismatch_q    <= mismatch_d;
      words_q       <= words_d;
      tries_q       <= tries_d;
      settle_q      <= settle_d;
      delay_q       <= delay_d;
      wrap_q        <= wrap_d;
      moved_q       <= moved_d;
      lowered_q     <= lowered_d;
      raised_pass_q <= raised_pass_d;
      done_q        <= done_d;
      passed_q      <= passed_d;
      cal_done_q    <= cal_done_d;
      overflow_q    <= overflow_d;
      no_strobe_q   <= no_strobe_d;
      no_lock_q     <= no_lock_d;
      no_window_q   <= no_window_d;
      no_slip_q     <= no_slip_d;
      run_out_q     <= run_out_d;
    end
  end

  // OUTPUTS
  assign busy          = state_q != StIdle;
  assign calibrating   = state_q == StCalStart || state_q == StCalWait || state_q == StCalRead ||
                         state_q == StCalDrain;
  assign cal_side      = side_q;
  assign cal_short     = calibrating;
  assign force_en      = calibrating;
  assign force_sel     = !side_q;
  assign cal_vote_one  = vote_one;
  assign wrap          = wrap_q;
  assign stressing      = (state_q == StCentre || state_q == StCentreRead) && stress != '0;
  assign stress_lowered = lowered_q;
  assign cal_code      = cal_q;
  assign flagged       = flagged_q;

  assign status = {2'b00, stage_q, run_out_q, no_slip_q, no_window_q, no_lock_q, no_strobe_q, overflow_q,
                   |flagged_q, cal_done_q, passed_q, done_q, busy};

endmodule
