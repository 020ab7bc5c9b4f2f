// Receiver logic for eight DQ bits and one strobe: registers, training, read protocol and the clk200 datapath.
module rx_logic #(
  parameter int Bits        = 8,
  parameter int ErrorBits   = 10,
  parameter int Votes       = 15,
  parameter int TimeoutBits = 10
) (
  input  logic               clk_ctrl,
  input  logic               rst_n,

  // Register bus
  input  logic               reg_write,
  input  logic [7:0]         reg_address,
  input  logic [15:0]        reg_write_data,
  output logic [15:0]        reg_read_data,

  // Controller
  output logic               read_request,
  output logic [1:0]         read_pattern,       // 0 PRBS7, 1 PRBS15, 2 known word
  output logic [7:0]         read_length,        // 16-bit words
  output logic [2:0]         read_preamble,      // strobe periods with DQ idle ahead of bit 0
  input  logic               read_active,
  output logic               word_valid,
  output logic [Bits*16-1:0] word,
  output logic               training,

  // Analog lane
  input  logic               clk200,
  input  logic [Bits*8-1:0]  q,
  output logic [6:0]         strobe_delay_code,
  output logic [Bits*6-1:0]  vref_code,
  output logic [Bits*48-1:0] trim_code,          // (8b + 2k + side) * 6, side a first
  output logic [1:0]         boost,
  output logic               ai_en,
  output logic               odt_en,
  output logic               cal_short,
  output logic               force_en,
  output logic               force_sel,
  output logic               rate,
  output logic               divider_rst,
  output logic               flush_en,
  output logic               flush_ck
);

  localparam int ResultWidth = Bits * (ErrorBits + 5);

  // Resets
  logic                      ctrl_rst_n, clk200_rst_n;

  // Settings
  logic                      train, recentre, mode_written, skip_h1, order15, invert;
  logic [5:0]                h1_code, stress;
  logic [2:0]                preamble;
  logic [3:0]                hold_off;
  logic [7:0]                flush_cycles;
  logic [2:0]                flush_wait;
  logic [4:0]                run_timeout;
  logic [15:0]               known_word;
  logic [Bits*4-1:0]         slip;
  logic [Bits*48-1:0]        trim_register;

  // Training
  logic                      read_start, read_known, read_busy, read_done, read_timed_out;
  logic                      load_delay, load_h1, load_trims, load_slip, load_preamble;
  logic [6:0]                new_delay;
  logic [5:0]                new_h1;
  logic [2:0]                new_preamble;
  logic [Bits-1:0]           load_vref;
  logic [Bits*6-1:0]         new_vref;
  logic [Bits*48-1:0]        new_trims, cal_code;
  logic [Bits*4-1:0]         new_slip;
  logic [15:0]               train_status, status;
  logic [3:0]                wrap;
  logic [Bits*8-1:0]         flagged;
  logic                      calibrating, cal_side;
  logic                      stressing, stress_lowered;

  // Offset calibration
  logic                      cal_start, cal_vote_done;
  logic [Bits-1:0]           cal_busy, cal_finished, cal_vote_request;
  logic [Bits*24-1:0]        cal_trial;
  logic [Bits*4-1:0]         cal_vote_one, cal_flagged;

  // Crossings
  logic [Bits*4+14-1:0]      settings_ctrl, settings_200;
  logic                      order15_200, invert_200;
  logic [3:0]                hold_off_200;
  logic [7:0]                length_200;
  logic [Bits*4-1:0]         slip_200;
  logic                      result_200;
  logic [ResultWidth-1:0]    result_data_200, result_data;
  logic                      result_valid;
  logic                      push;
  logic [Bits*16-1:0]        push_data;
  logic                      overflow_200, overflow;
  logic [Bits*ErrorBits-1:0] error_count;
  logic [Bits-1:0]           lock;
  logic [Bits*4-1:0]         vote_one;

  // RESET SYNCHRONISERS
  // The per-read registers of the clk200 side take the divider reset instead, which is released while
  // clk200 is stopped.
  reset_sync u_ctrl_reset (
    .clk      (clk_ctrl),
    .rst_n    (rst_n),
    .synced_n (ctrl_rst_n)
  );

  reset_sync u_clk200_reset (
    .clk      (clk200),
    .rst_n    (rst_n),
    .synced_n (clk200_rst_n)
  );

  // REGISTERS
  rx_regs #(.Bits(Bits), .ErrorBits(ErrorBits)) u_regs (
    .clk               (clk_ctrl),
    .rst_n             (ctrl_rst_n),
    .reg_write         (reg_write),
    .reg_address       (reg_address),
    .reg_write_data    (reg_write_data),
    .reg_read_data     (reg_read_data),
    .train             (train),
    .recentre          (recentre),
    .mode_written      (mode_written),
    .skip_h1           (skip_h1),
    .order15           (order15),
    .invert            (invert),
    .h1_code           (h1_code),
    .boost             (boost),
    .odt_en            (odt_en),
    .ai_en             (ai_en),
    .rate              (rate),
    .strobe_delay_code (strobe_delay_code),
    .read_length       (read_length),
    .hold_off          (hold_off),
    .flush_cycles      (flush_cycles),
    .flush_wait        (flush_wait),
    .run_timeout       (run_timeout),
    .known_word        (known_word),
    .preamble          (preamble),
    .stress            (stress),
    .vref_code         (vref_code),
    .slip              (slip),
    .trim_code         (trim_register),
    .load_delay        (load_delay),
    .new_delay         (new_delay),
    .load_vref         (load_vref),
    .new_vref          (new_vref),
    .load_h1           (load_h1),
    .new_h1            (new_h1),
    .load_trims        (load_trims),
    .new_trims         (new_trims),
    .load_slip         (load_slip),
    .new_slip          (new_slip),
    .load_preamble     (load_preamble),
    .new_preamble      (new_preamble),
    .status            (status),
    .wrap              (wrap),
    .cal_code          (cal_code),
    .flagged           (flagged),
    .error_count       (error_count),
    .lock              (lock)
  );

  assign status = train_status | {1'b0, overflow, 14'd0};

  // TRAINING
  rx_train #(.Bits(Bits), .ErrorBits(ErrorBits)) u_train (
    .clk              (clk_ctrl),
    .rst_n            (ctrl_rst_n),
    .train            (train),
    .recentre         (recentre),
    .mode_written     (mode_written),
    .skip_h1          (skip_h1),
    .h1_start         (h1_code),
    .run_timeout      (run_timeout),
    .known_word       (known_word),
    .read_length      (read_length),
    .preamble         (preamble),
    .stress           (stress),
    .slip_start       (slip),
    .read_start       (read_start),
    .read_known       (read_known),
    .read_busy        (read_busy),
    .read_done        (read_done),
    .read_timed_out   (read_timed_out),
    .error_count      (error_count),
    .lock             (lock),
    .vote_one         (vote_one),
    .word_valid       (word_valid),
    .word             (word),
    .cal_start        (cal_start),
    .cal_busy         (cal_busy),
    .cal_finished     (cal_finished),
    .cal_trial        (cal_trial),
    .cal_vote_request (cal_vote_request),
    .cal_vote_done    (cal_vote_done),
    .cal_vote_one     (cal_vote_one),
    .cal_flagged      (cal_flagged),
    .calibrating      (calibrating),
    .cal_side         (cal_side),
    .stressing        (stressing),
    .stress_lowered   (stress_lowered),
    .cal_short        (cal_short),
    .force_en         (force_en),
    .force_sel        (force_sel),
    .load_delay       (load_delay),
    .new_delay        (new_delay),
    .load_vref        (load_vref),
    .new_vref         (new_vref),
    .load_h1          (load_h1),
    .new_h1           (new_h1),
    .load_trims       (load_trims),
    .new_trims        (new_trims),
    .load_slip        (load_slip),
    .new_slip         (new_slip),
    .load_preamble    (load_preamble),
    .new_preamble     (new_preamble),
    .status           (train_status),
    .wrap             (wrap),
    .cal_code         (cal_code),
    .flagged          (flagged)
  );

  assign training = train_status[0];

  for (genvar b = 0; b < Bits; b++) begin : g_cal
    offset_cal #(.Phases(4), .Votes(Votes)) u_offset_cal (
      .clk          (clk_ctrl),
      .rst_n        (ctrl_rst_n),
      .start        (cal_start),
      .busy         (cal_busy[b]),
      .done         (cal_finished[b]),
      .code         (cal_trial[24*b +: 24]),
      .vote_request (cal_vote_request[b]),
      .vote_done    (cal_vote_done),
      .vote_one     (cal_vote_one[4*b +: 4]),
      .flagged      (cal_flagged[4*b +: 4])
    );
  end

  // STRESSED TRIMS
  function automatic logic [5:0] stressed(logic [5:0] code, logic [5:0] shift, logic lower);
    logic [6:0] moved;
    if (lower) begin
      moved = 7'(code) - 7'(shift);
      return moved[6] ? 6'd0 : moved[5:0];
    end
    moved = 7'(code) + 7'(shift);
    return moved[6] ? 6'd63 : moved[5:0];
  endfunction

  // Trial codes reach the side under calibration, the other side keeps its register. Read centring moves
  // every trim by the stress while the register keeps the codes in force.
  always_comb begin
    trim_code = trim_register;
    if (stressing) begin
      for (int c = 0; c < Bits * 8; c++) begin
        trim_code[6*c +: 6] = stressed(trim_register[6*c +: 6], stress, stress_lowered);
      end
    end
    for (int b = 0; b < Bits; b++) begin
      for (int k = 0; k < 4; k++) begin
        for (int side = 0; side < 2; side++) begin
          if (calibrating && cal_side == 1'(side)) begin
            trim_code[6 * (8*b + 2*k + side) +: 6] = cal_trial[24*b + 6*k +: 6];
          end
        end
      end
    end
  end

  // READ PROTOCOL
  read_control #(.TimeoutBits(TimeoutBits)) u_read (
    .clk           (clk_ctrl),
    .rst_n         (ctrl_rst_n),
    .start         (read_start),
    .read_active   (read_active),
    .flush_cycles  (flush_cycles),
    .flush_wait    (flush_wait),
    .preamble      (preamble),
    .result_valid  (result_valid),
    .read_request  (read_request),
    .read_preamble (read_preamble),
    .divider_rst   (divider_rst),
    .flush_en      (flush_en),
    .flush_ck      (flush_ck),
    .busy          (read_busy),
    .done          (read_done),
    .timed_out     (read_timed_out)
  );

  assign read_pattern = read_known ? 2'd2 : {1'b0, order15};

  // CLK_CTRL TO CLK200
  // Settings change only while the divider is held, so clk200 is stopped whenever they move.
  assign settings_ctrl = {order15, invert, hold_off, read_length, slip};

  sync_static #(.Width(Bits*4 + 14)) u_settings (
    .source (settings_ctrl),
    .synced (settings_200)
  );

  assign {order15_200, invert_200, hold_off_200, length_200, slip_200} = settings_200;

  // CLK200 DATAPATH
  rx_capture #(.Bits(Bits), .ErrorBits(ErrorBits), .Votes(Votes)) u_capture (
    .clk          (clk200),
    .read_rst_n   (!divider_rst),
    .q            (q),
    .order15      (order15_200),
    .invert       (invert_200),
    .hold_off     (hold_off_200),
    .length       (length_200),
    .slip         (slip_200),
    .result_valid (result_200),
    .error_count  (result_data_200[Bits*5 +: Bits*ErrorBits]),
    .lock         (result_data_200[Bits*4 +: Bits]),
    .vote_one     (result_data_200[0 +: Bits*4]),
    .push         (push),
    .push_data    (push_data)
  );

  // CLK200 TO CLK_CTRL
  sync_handshake #(.Width(ResultWidth)) u_results (
    .source_clk        (clk200),
    .source_rst_n      (clk200_rst_n),
    .source_valid      (result_200),
    .source_data       (result_data_200),
    .destination_clk   (clk_ctrl),
    .destination_rst_n (ctrl_rst_n),
    .destination_valid (result_valid),
    .destination_data  (result_data)
  );

  assign error_count = result_data[Bits*5 +: Bits*ErrorBits];
  assign lock        = result_data[Bits*4 +: Bits];
  assign vote_one    = result_data[0 +: Bits*4];

  // Words are popped at the rate they are pushed at 1.6 Gb/s, and the write side never sees more than three
  // in flight at any phase of the two clocks, so four entries carry a read of any length
  read_fifo #(.Width(Bits*16), .Depth(4)) u_fifo (
    .write_clk   (clk200),
    .write_rst_n (clk200_rst_n),
    .push        (push),
    .push_data   (push_data),
    .overflow    (overflow_200),
    .read_clk    (clk_ctrl),
    .read_rst_n  (ctrl_rst_n),
    .pop_valid   (word_valid),
    .pop_data    (word)
  );

  sync_level #(.Width(1)) u_overflow (
    .clk    (clk_ctrl),
    .rst_n  (ctrl_rst_n),
    .source (overflow_200),
    .synced (overflow)
  );

endmodule
