// Calibration and threshold sequencer of the slicer_offset deck.
`timescale 1ns/1ps

// The co-simulation passes at most 32 bits of a port, so the outputs are split in two.
module offset_bench (
  input  logic [3:0]  bench_in,    // sample, tick, rst_n, q
  output logic [26:0] drive,       // trims, controls, pad data and level
  output logic [9:0]  status       // slot, flags, decision, finished
);

  localparam int Votes     = 3;    // decisions in each majority vote
  localparam int LevelBits = 11;
  localparam int Tasks     = 18;
  // The trim DAC bias settles with a time constant of about 35 ns after start-up, so nothing is counted for the
  // first 160 ns. Calibrating during the settling left comparator a up to 4 codes off on mismatch samples.
  localparam int StartCycles = 64;

  localparam logic [5:0]           MidCode  = 6'd32;
  localparam logic [LevelBits-1:0] MidLevel = LevelBits'(1) << (LevelBits - 1);
  localparam logic [LevelBits-1:0] FullStep = LevelBits'(1) << (LevelBits - 2);

  logic sample, tick, rst_n, q;
  assign {sample, tick, rst_n, q} = bench_in;

  typedef enum logic [1:0] {
    StIdle,
    StCalibrate,
    StSearch,
    StFinished
  } state_e;

  typedef enum logic [1:0] {
    FromMid,     // mid-scale
    FromFound,   // the last bracket after a preset 0
    FromTrim     // comparator a's bracket with ai_en high, moved by the trim steps from its calibrated code
  } centre_e;

  state_e                    state_q;
  logic [4:0]                task_q;
  logic [1:0]                count_q;
  logic [6:0]                start_q;
  logic                      started;
  logic [1:0]                ones_q;
  logic [3:0][5:0]           codes_q;          // by {ai_en, side_b}
  logic [3:0]                flags_q;          // a and b with ai_en high, then a and b with ai_en low
  logic [LevelBits-1:0]      level_q;
  logic [LevelBits-1:0]      step_q;
  logic [LevelBits-1:0]      found_q;          // middle of the last bracket after a preset 0
  logic [LevelBits-1:0]      trim_level_q;     // the same for comparator a with ai_en high
  logic                      wide_q;           // the search runs again over the whole range
  logic                      seen_one_q, seen_zero_q;
  logic                      preset_q;         // this cycle sets the comparator's previous decision
  logic                      decision_q, finished_q;

  logic                      cal_start, cal_busy, cal_done, vote_request, vote_done, vote_one;
  logic [5:0]                cal_code;
  logic [0:0]                cal_flagged;

  // TASK LIST
  // A search starts at its centre and moves by first_step, halving it down to last_step, so it reaches almost twice
  // first_step either way and ends within twice last_step. One level step is about 0.15 mV at the slicer input.
  // Every centre lies on the grid of twice last_step, so a search that finds the threshold ends on the bracket that
  // a search of the whole range from mid-scale finds. A search whose decisions all agree runs again from mid-scale
  // over the whole range. Mid-scale puts the pad at vref, not the slicer input at zero, so the first search reaches
  // about 37 mV either way to take in the input stage's own offset.
  // The residual searches set the comparator's previous decision with a full-scale cycle before every trial, and
  // after_one picks its sign. The last idle cycle is the first trial's preset. The slot number tells the
  // post-processing which search a decision belongs to.
  // ai_en changes once. The trim steps with ai_en high are searched before it falls, with the trim DAC bias settled,
  // and those with ai_en low as soon as it falls, so that the calibration after them starts later in the bias's
  // settling (a time constant of about 35 ns).
  logic                 calibrate, side_b, ai_en, fixed, after_one, preset;
  logic [1:0]           idle;         // comparator cycles before anything is counted
  logic [5:0]           fixed_code;   // side a at this code in place of its calibrated one
  logic [3:0]           slot;
  logic [LevelBits-1:0] first_step, last_step;
  centre_e              centre_from;

  always_comb begin
    {calibrate, side_b, ai_en, fixed, after_one, preset, fixed_code, slot} = {6'b001000, 6'd0, 4'd0};
    idle        = 2'd1;
    centre_from = FromFound;
    first_step  = LevelBits'(16);
    last_step   = LevelBits'(2);
    case (task_q)
      5'd0:    {calibrate, side_b, ai_en, idle} = {3'b101, 2'd2};
      5'd1:    {calibrate, side_b, ai_en} = 3'b111;
      5'd2:    {preset, side_b, ai_en, after_one, slot, idle, centre_from, first_step} = {4'b1010, 4'd1, 2'd3, FromMid, 11'd128};
      5'd3:    {preset, side_b, ai_en, after_one, slot, first_step} = {4'b1011, 4'd9, 11'd8};
      5'd4:    {preset, side_b, ai_en, after_one, slot} = {4'b1110, 4'd2};
      5'd5:    {preset, side_b, ai_en, after_one, slot, first_step} = {4'b1111, 4'd10, 11'd8};
      5'd6:    {fixed, fixed_code, slot, centre_from, first_step, last_step} = {1'b1, 6'd16, 4'd5, FromTrim, 11'd32, 11'd8};
      5'd7:    {fixed, fixed_code, slot, centre_from, first_step, last_step} = {1'b1, 6'd31, 4'd6, FromTrim, 11'd16, 11'd1};
      5'd8:    {fixed, fixed_code, slot, centre_from, first_step, last_step} = {1'b1, 6'd32, 4'd7, FromTrim, 11'd16, 11'd1};
      5'd9:    {fixed, fixed_code, slot, centre_from, first_step, last_step} = {1'b1, 6'd48, 4'd8, FromTrim, 11'd32, 11'd8};
      5'd10:   {ai_en, fixed, fixed_code, slot, idle, centre_from, first_step, last_step} = {2'b01, 6'd24, 4'd13, 2'd2, FromTrim, 11'd64, 11'd8};
      5'd11:   {ai_en, fixed, fixed_code, slot, centre_from, first_step, last_step} = {2'b01, 6'd40, 4'd14, FromTrim, 11'd64, 11'd8};
      5'd12:   {calibrate, side_b, ai_en, idle} = {3'b100, 2'd2};
      5'd13:   {calibrate, side_b, ai_en} = 3'b110;
      5'd14:   {preset, side_b, ai_en, after_one, slot, idle, first_step} = {4'b1000, 4'd3, 2'd3, 11'd32};
      5'd15:   {preset, side_b, ai_en, after_one, slot, first_step} = {4'b1001, 4'd11, 11'd8};
      5'd16:   {preset, side_b, ai_en, after_one, slot} = {4'b1100, 4'd4};
      default: {preset, side_b, ai_en, after_one, slot, first_step} = {4'b1101, 4'd12, 11'd8};
    endcase
  end

  // SEARCH CENTRE
  // A trim code moves the threshold of the drawn comparator at tt by 19 to 21 level steps with ai_en high, and by
  // about 14 in the first 40 ns after ai_en falls, while the trim DAC bias still settles. A poor guess costs only the
  // run over the whole range.
  logic signed [LevelBits+2:0] predicted, lowest, highest;
  logic [LevelBits-1:0]        centre;
  logic [5:0]                  trim_code;

  assign trim_code = codes_q[2];

  always_comb begin
    case (centre_from)
      FromMid:   predicted = $signed({3'b000, MidLevel});
      FromFound: predicted = $signed({3'b000, found_q});
      default:   predicted = $signed({3'b000, trim_level_q})
                             + ($signed({1'b0, fixed_code}) - $signed({1'b0, trim_code})) * (ai_en ? 20 : 14);
    endcase
    lowest  = $signed({3'b000, first_step}) * 2;
    highest = $signed({3'b000, MidLevel}) * 2 - lowest;
    if (predicted < lowest)  predicted = lowest;
    if (predicted > highest) predicted = highest;
    centre = LevelBits'(predicted) & ~(2 * last_step - LevelBits'(1));
  end

  // OFFSET CALIBRATION
  offset_cal #(.Phases(1), .Votes(Votes)) u_offset_cal (
    .clk          (sample),
    .rst_n        (rst_n),
    .start        (cal_start),
    .busy         (cal_busy),
    .done         (cal_done),
    .code         (cal_code),
    .vote_request (vote_request),
    .vote_done    (vote_done),
    .vote_one     (vote_one),
    .flagged      (cal_flagged)
  );

  // Majority vote of the mux output at each trial code
  // offset_cal holds vote_request low for one cycle after each code change, so the first counted decision comes
  // more than one comparator cycle after the new code reached the trim pins. The vote ends as soon as one side
  // holds the majority, because the remaining decisions cannot change it, and offset_cal takes it at that edge.
  logic [1:0] ones_now, zeros_now;

  assign ones_now  = ones_q + 2'(q);
  assign zeros_now = count_q + 2'd1 - ones_now;
  assign vote_done = state_q == StCalibrate && vote_request
                     && (ones_now > 2'(Votes / 2) || zeros_now > 2'(Votes / 2));
  assign vote_one  = ones_now > 2'(Votes / 2);
  assign started   = start_q == 7'(StartCycles);
  assign cal_start = state_q == StIdle && started && calibrate && count_q == idle - 2'd1;

  // SEQUENCER
  logic [LevelBits-1:0] level_next;
  logic                 both_seen;

  assign level_next = q ? level_q - step_q : level_q + step_q;
  assign both_seen  = (seen_one_q || q) && (seen_zero_q || !q);

  always_ff @(posedge sample or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= StIdle;
      task_q       <= '0;
      count_q      <= '0;
      start_q      <= '0;
      ones_q       <= '0;
      codes_q      <= {4{MidCode}};
      flags_q      <= '0;
      level_q      <= MidLevel;
      step_q       <= '0;
      found_q      <= MidLevel;
      trim_level_q <= MidLevel;
      wide_q       <= 1'b0;
      seen_one_q   <= 1'b0;
      seen_zero_q  <= 1'b0;
      preset_q     <= 1'b0;
      decision_q   <= 1'b0;
      finished_q   <= 1'b0;
    end else begin
      decision_q <= q;
      finished_q <= state_q == StFinished;

      case (state_q)
        StIdle: begin
          level_q     <= centre;
          step_q      <= first_step;
          wide_q      <= 1'b0;
          seen_one_q  <= 1'b0;
          seen_zero_q <= 1'b0;
          count_q     <= count_q + 2'd1;
          if (!started) begin
            start_q <= start_q + 7'd1;
            count_q <= '0;
          end else if (count_q == idle - 2'd1) begin
            count_q <= '0;
            state_q <= StSearch;
            if (calibrate) state_q <= StCalibrate;
          end
        end

        StCalibrate: begin
          if (vote_request) begin
            count_q <= vote_done ? 2'd0 : count_q + 2'd1;
            ones_q  <= vote_done ? 2'd0 : ones_now;
          end
          if (cal_done) begin
            codes_q[{ai_en, side_b}] <= cal_code;
            flags_q[{~ai_en, side_b}] <= cal_flagged[0];
            task_q  <= task_q + 5'd1;
            state_q <= StIdle;
          end
        end

        // Search of the pad level: step down wherever the comparator decides 1
        // A decision read with preset_q high is the preset's own and is dropped.
        StSearch: begin
          preset_q <= preset && !preset_q;
          if (!preset_q) begin
            level_q     <= level_next;
            step_q      <= step_q >> 1;
            seen_one_q  <= seen_one_q || q;
            seen_zero_q <= seen_zero_q || !q;
            if (step_q == last_step && !both_seen && !wide_q) begin
              wide_q      <= 1'b1;
              level_q     <= MidLevel;
              step_q      <= FullStep;
              seen_one_q  <= 1'b0;
              seen_zero_q <= 1'b0;
            end else if (step_q == last_step) begin
              preset_q <= 1'b0;
              if (both_seen && preset && !after_one) found_q <= level_next;
              if (both_seen && preset && !after_one && !side_b && ai_en) trim_level_q <= level_next;
              if (task_q == 5'(Tasks - 1)) begin
                state_q <= StFinished;
              end else begin
                task_q  <= task_q + 5'd1;
                state_q <= StIdle;
              end
            end
          end
        end

        StFinished: ;

        default: state_q <= StIdle;
      endcase
    end
  end

  // PAD DATA
  // PRBS7 at one bit a tick, so the pad carries read data while the calibration runs. The deck runs tick during
  // calibration only.
  logic [6:0] prbs_q;

  always_ff @(posedge tick or negedge rst_n) begin
    if (!rst_n) begin
      prbs_q <= 7'h7f;
    end else begin
      prbs_q <= {prbs_q[5:0], prbs_q[6] ^ prbs_q[5]};
    end
  end

  // OUTPUTS
  logic [5:0] trim_a, trim_b;

  always_comb begin
    trim_a = codes_q[{ai_en, 1'b0}];
    trim_b = codes_q[{ai_en, 1'b1}];
    if (calibrate && !side_b) trim_a = cal_code;
    if (calibrate && side_b)  trim_b = cal_code;
    if (fixed)                 trim_a = fixed_code;
  end

  logic presetting;          // the pad is at full scale, so the comparator's next previous decision is after_one
  logic searching;           // a trial level is on the pad
  assign presetting = preset && (preset_q || state_q == StIdle && started && count_q == idle - 2'd1);
  assign searching  = state_q == StSearch && !preset_q;

  // decision is the mux output as this sequencer read it, so the post-processing reads the same decisions. It
  // holds for the next comparator cycle, and finished rises with that cycle's end.
  assign drive = {trim_a, trim_b,
                  !side_b,       // force_sel: high selects side a
                  ai_en,
                  calibrate,     // cal_short, and PRBS data on the pad in place of the level
                  calibrate && prbs_q[6],   // held low outside calibration, where the pad ignores it
                  presetting ? {LevelBits{after_one}} : level_q};

  assign status = {searching ? slot : 4'd0, flags_q, decision_q, finished_q};

endmodule
