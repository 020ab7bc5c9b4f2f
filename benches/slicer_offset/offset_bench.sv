// Calibration and threshold sequencer of the slicer_offset deck.
`timescale 1ns/1ps

// The co-simulation passes at most 32 bits of a port, so the outputs are split in two.
module offset_bench (
  input  logic [3:0]  bench_in,    // sample, tick, rst_n, q
  output logic [26:0] drive,       // trims, controls, pad data and level
  output logic [8:0]  status       // slot, flags, finished
);

  localparam int Votes      = 3;   // the run has no noise, so more votes only repeat the same decision
  localparam int LevelBits  = 11;
  localparam int IdleCycles = 2;   // comparator cycles after a change of mode, before anything is counted
  localparam int Tasks      = 18;

  localparam logic [5:0] MidCode = 6'd32;

  logic sample, tick, rst_n, q;
  assign {sample, tick, rst_n, q} = bench_in;

  typedef enum logic [1:0] {
    StIdle,
    StCalibrate,
    StSearch,
    StFinished
  } state_e;

  state_e                 state_q;
  logic [4:0]             task_q;
  logic [4:0]             count_q;
  logic [4:0]             ones_q;
  logic [3:0][5:0]        codes_q;          // by {ai_en, side_b}
  logic [3:0]             flags_q;          // a and b with ai_en high, then a and b with ai_en low
  logic [LevelBits-1:0]   level_q;
  logic [LevelBits-1:0]   step_q;
  logic                   preset_q;         // this cycle sets the comparator's previous decision
  logic                   start_q, vote_done_q, vote_one_q;

  logic                   cal_busy, cal_done, vote_request;
  logic [5:0]             cal_code;
  logic [0:0]             cal_flagged;

  // TASK LIST
  // The residual searches set the comparator's previous decision with a full-scale cycle before every trial, and
  // after_one picks its sign. The slot number tells the post-processing which search a decision belongs to. Each
  // search starts at mid-scale and moves by first_step, halving it down to last_step, so it reaches almost twice
  // first_step either way and ends within twice last_step. One level step is about 0.15 mV at the slicer input.
  // Mid-scale puts the pad at vref, not the slicer input at zero, so every search keeps the full range to take
  // in the input stage's own offset.
  logic                 calibrate, side_b, ai_en, fixed, after_one, preset;
  logic [5:0]           fixed_code;   // side a at this code in place of its calibrated one
  logic [3:0]           slot;
  logic [LevelBits-1:0] first_step, last_step;

  always_comb begin
    {calibrate, side_b, ai_en, fixed, after_one, fixed_code, slot} = {5'b00100, 6'd0, 4'd0};
    preset     = 1'b0;
    first_step = LevelBits'(512);
    last_step  = LevelBits'(2);
    case (task_q)
      5'd0:    {calibrate, side_b, ai_en} = 3'b101;
      5'd1:    {calibrate, side_b, ai_en} = 3'b111;
      5'd2:    {preset, side_b, ai_en, after_one, slot} = {4'b1010, 4'd1};
      5'd3:    {preset, side_b, ai_en, after_one, slot} = {4'b1011, 4'd9};
      5'd4:    {preset, side_b, ai_en, after_one, slot} = {4'b1110, 4'd2};
      5'd5:    {preset, side_b, ai_en, after_one, slot} = {4'b1111, 4'd10};
      5'd6:    {calibrate, side_b, ai_en} = 3'b100;
      5'd7:    {calibrate, side_b, ai_en} = 3'b110;
      5'd8:    {preset, side_b, ai_en, after_one, slot} = {4'b1000, 4'd3};
      5'd9:    {preset, side_b, ai_en, after_one, slot} = {4'b1001, 4'd11};
      5'd10:   {preset, side_b, ai_en, after_one, slot} = {4'b1100, 4'd4};
      5'd11:   {preset, side_b, ai_en, after_one, slot} = {4'b1101, 4'd12};
      5'd12:   {fixed, fixed_code, slot, first_step, last_step} = {1'b1, 6'd16, 4'd5, 11'd512, 11'd8};
      5'd13:   {fixed, fixed_code, slot, first_step, last_step} = {1'b1, 6'd31, 4'd6, 11'd512, 11'd1};
      5'd14:   {fixed, fixed_code, slot, first_step, last_step} = {1'b1, 6'd32, 4'd7, 11'd512, 11'd1};
      5'd15:   {fixed, fixed_code, slot, first_step, last_step} = {1'b1, 6'd48, 4'd8, 11'd512, 11'd8};
      5'd16:   {ai_en, fixed, fixed_code, slot, first_step, last_step} = {2'b01, 6'd24, 4'd13, 11'd512, 11'd8};
      default: {ai_en, fixed, fixed_code, slot, first_step, last_step} = {2'b01, 6'd40, 4'd14, 11'd512, 11'd8};
    endcase
  end

  // OFFSET CALIBRATION
  offset_cal #(.Phases(1), .Votes(Votes)) u_offset_cal (
    .clk          (sample),
    .rst_n        (rst_n),
    .start        (start_q),
    .busy         (cal_busy),
    .done         (cal_done),
    .code         (cal_code),
    .vote_request (vote_request),
    .vote_done    (vote_done_q),
    .vote_one     (vote_one_q),
    .flagged      (cal_flagged)
  );

  // SEQUENCER
  always_ff @(posedge sample or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= StIdle;
      task_q      <= '0;
      count_q     <= '0;
      ones_q      <= '0;
      codes_q     <= {4{MidCode}};
      flags_q     <= '0;
      level_q     <= '0;
      step_q      <= '0;
      preset_q    <= 1'b0;
      start_q     <= 1'b0;
      vote_done_q <= 1'b0;
      vote_one_q  <= 1'b0;
    end else begin
      start_q     <= 1'b0;
      vote_done_q <= 1'b0;

      case (state_q)
        StIdle: begin
          level_q <= LevelBits'(1) << (LevelBits - 1);
          step_q  <= first_step;
          count_q <= count_q + 5'd1;
          if (count_q == 5'(IdleCycles - 1)) begin
            count_q <= '0;
            if (calibrate) begin
              start_q <= 1'b1;
              state_q <= StCalibrate;
            end else begin
              preset_q <= preset;
              state_q  <= StSearch;
            end
          end
        end

        // Majority vote of the mux output at each trial code
        // offset_cal holds vote_request low for one cycle after each code change, so the first counted
        // decision comes more than one comparator cycle after the new code reached the trim pins.
        StCalibrate: begin
          if (vote_request && !vote_done_q) begin
            if (count_q == 5'(Votes - 1)) begin
              vote_done_q <= 1'b1;
              vote_one_q  <= 5'(ones_q + 5'(q)) > 5'(Votes / 2);
              count_q     <= '0;
              ones_q      <= '0;
            end else begin
              count_q <= count_q + 5'd1;
              ones_q  <= ones_q + 5'(q);
            end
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
            level_q <= q ? level_q - step_q : level_q + step_q;
            step_q  <= step_q >> 1;
            if (step_q == last_step) begin
              preset_q <= 1'b0;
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
  // PRBS7 at one bit a tick, so the pad carries read data while the calibration runs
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

  logic searching;           // a trial level is on the pad
  assign searching = state_q == StSearch && !preset_q;

  assign drive = {trim_a, trim_b,
                  !side_b,       // force_sel: high selects side a
                  ai_en,
                  calibrate,     // cal_short, and PRBS data on the pad in place of the level
                  calibrate && prbs_q[6],   // held low outside calibration, where the pad ignores it
                  preset_q ? {LevelBits{after_one}} : level_q};

  assign status = {searching ? slot : 4'd0, flags_q, state_q == StFinished};

endmodule
