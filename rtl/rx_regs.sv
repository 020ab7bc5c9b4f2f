// Register block on clk_ctrl: settings, codes, results and status, written by the bus and by training.
module rx_regs #(
  parameter int Bits      = 8,
  parameter int ErrorBits = 10
) (
  input  logic                      clk,
  input  logic                      rst_n,

  // Bus
  input  logic                      reg_write,
  input  logic [7:0]                reg_address,
  input  logic [15:0]               reg_write_data,
  output logic [15:0]               reg_read_data,

  // Commands and settings
  output logic                      train,           // one-cycle pulses
  output logic                      recentre,
  output logic                      mode_written,
  output logic                      skip_h1,
  output logic                      order15,
  output logic                      invert,
  output logic [5:0]                h1_code,
  output logic [1:0]                boost,
  output logic                      odt_en,
  output logic                      ai_en,
  output logic                      rate,
  output logic [6:0]                strobe_delay_code,
  output logic [7:0]                read_length,
  output logic [3:0]                hold_off,
  output logic [7:0]                flush_cycles,
  output logic [2:0]                flush_wait,
  output logic [4:0]                run_timeout,
  output logic [15:0]               known_word,
  output logic [2:0]                preamble,        // strobe periods ahead of bit 0 of a read
  output logic [5:0]                stress,
  output logic [Bits*6-1:0]         vref_code,
  output logic [Bits*4-1:0]         slip,
  output logic [Bits*48-1:0]        trim_code,       // (8b + 2k + side) * 6

  // Loads from training
  input  logic                      load_delay,
  input  logic [6:0]                new_delay,
  input  logic [Bits-1:0]           load_vref,
  input  logic [Bits*6-1:0]         new_vref,
  input  logic                      load_h1,
  input  logic [5:0]                new_h1,
  input  logic                      load_trims,
  input  logic [Bits*48-1:0]        new_trims,
  input  logic                      load_slip,
  input  logic [Bits*4-1:0]         new_slip,
  input  logic                      load_preamble,
  input  logic [2:0]                new_preamble,

  // Read-only
  input  logic [15:0]               status,
  input  logic [3:0]                wrap,
  input  logic [Bits*48-1:0]        cal_code,
  input  logic [Bits*8-1:0]         flagged,
  input  logic [Bits*ErrorBits-1:0] error_count,
  input  logic [Bits-1:0]           lock
);

  // ADDRESSES
  localparam logic [7:0] AddrControl  = 8'h00;
  localparam logic [7:0] AddrStatus   = 8'h01;
  localparam logic [7:0] AddrH1       = 8'h02;
  localparam logic [7:0] AddrFrontEnd = 8'h03;
  localparam logic [7:0] AddrMode     = 8'h04;
  localparam logic [7:0] AddrDelay    = 8'h05;
  localparam logic [7:0] AddrRead     = 8'h06;
  localparam logic [7:0] AddrFlush    = 8'h07;
  localparam logic [7:0] AddrKnown    = 8'h08;
  localparam logic [7:0] AddrPreamble = 8'h09;
  localparam logic [7:0] AddrStress   = 8'h0a;
  localparam logic [7:0] AddrVref     = 8'h10;   // + DQ bit
  localparam logic [7:0] AddrSlip     = 8'h18;
  localparam logic [7:0] AddrErrors   = 8'h20;
  localparam logic [7:0] AddrFlags    = 8'h28;
  localparam logic [7:0] AddrTrim     = 8'h40;   // + 8 * DQ bit + 2 * phase + side
  localparam logic [7:0] AddrCal      = 8'h80;

  logic [2:0] control_q;   // invert, order15, skip_h1

  logic write_control, write_mode;
  assign write_control = reg_write && reg_address == AddrControl;
  assign write_mode    = reg_write && reg_address == AddrMode;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      train             <= 1'b0;
      recentre          <= 1'b0;
      mode_written      <= 1'b0;
      control_q         <= '0;
      h1_code           <= '0;
      boost             <= '0;
      odt_en            <= 1'b1;
      ai_en             <= 1'b1;
      rate              <= 1'b0;
      strobe_delay_code <= '0;
      read_length       <= 8'd8;
      hold_off          <= 4'd4;
      flush_cycles      <= 8'd16;      // the retimer and deserialiser empty in 7
      flush_wait        <= 3'd2;       // 20 ns, past the last strobe edge's transit to the divider
      run_timeout       <= 5'd20;
      known_word        <= 16'h11b7;   // its 16 rotations all differ
      preamble          <= 3'd4;       // serves a wrap of up to 7 UI until training sets it
      stress            <= 6'd10;      // in trim codes; Training in the logic document gives it in mV
      vref_code         <= {Bits{6'd32}};
      slip              <= '0;
      trim_code         <= {(Bits * 4){6'd31, 6'd32}};
    end else begin
      train        <= write_control && reg_write_data[0];
      recentre     <= write_control && reg_write_data[1];
      mode_written <= write_mode;

      if (reg_write) begin
        case (reg_address)
          AddrControl:  control_q <= reg_write_data[4:2];
          AddrH1:       h1_code <= reg_write_data[5:0];
          AddrFrontEnd: {odt_en, boost} <= reg_write_data[2:0];
          AddrMode:     {rate, ai_en} <= reg_write_data[1:0];
          AddrDelay:    strobe_delay_code <= reg_write_data[6:0];
          AddrRead:     {hold_off, read_length} <= reg_write_data[11:0];
          AddrFlush:    {flush_wait, run_timeout, flush_cycles} <= reg_write_data;
          AddrKnown:    known_word <= reg_write_data;
          AddrPreamble: preamble <= reg_write_data[2:0] == '0 ? 3'd1 : reg_write_data[2:0];
          AddrStress:   stress <= reg_write_data[5:0];
          default: begin
            for (int b = 0; b < Bits; b++) begin
              if (reg_address == AddrVref + 8'(b)) vref_code[6*b +: 6] <= reg_write_data[5:0];
              if (reg_address == AddrSlip + 8'(b)) slip[4*b +: 4] <= reg_write_data[3:0];
            end
            for (int c = 0; c < Bits * 8; c++) begin
              if (reg_address == AddrTrim + 8'(c)) trim_code[6*c +: 6] <= reg_write_data[5:0];
            end
          end
        endcase
      end

      // Training takes precedence over the bus
      if (load_delay) strobe_delay_code <= new_delay;
      if (load_h1) h1_code <= new_h1;
      if (load_trims) trim_code <= new_trims;
      if (load_slip) slip <= new_slip;
      if (load_preamble) preamble <= new_preamble;
      for (int b = 0; b < Bits; b++) begin
        if (load_vref[b]) vref_code[6*b +: 6] <= new_vref[6*b +: 6];
      end
    end
  end

  assign {invert, order15, skip_h1} = control_q;

  // READS
  always_comb begin
    reg_read_data = '0;
    case (reg_address)
      AddrControl:  reg_read_data = {11'd0, control_q, 2'b00};
      AddrStatus:   reg_read_data = status;
      AddrH1:       reg_read_data = {10'd0, h1_code};
      AddrFrontEnd: reg_read_data = {13'd0, odt_en, boost};
      AddrMode:     reg_read_data = {14'd0, rate, ai_en};
      AddrDelay:    reg_read_data = {4'd0, wrap, 1'b0, strobe_delay_code};
      AddrRead:     reg_read_data = {4'd0, hold_off, read_length};
      AddrFlush:    reg_read_data = {flush_wait, run_timeout, flush_cycles};
      AddrKnown:    reg_read_data = known_word;
      AddrPreamble: reg_read_data = {13'd0, preamble};
      AddrStress:   reg_read_data = {10'd0, stress};
      default: begin
        for (int b = 0; b < Bits; b++) begin
          if (reg_address == AddrVref + 8'(b)) reg_read_data = {10'd0, vref_code[6*b +: 6]};
          if (reg_address == AddrSlip + 8'(b)) reg_read_data = {12'd0, slip[4*b +: 4]};
          if (reg_address == AddrErrors + 8'(b)) begin
            reg_read_data = {lock[b], 15'(error_count[ErrorBits*b +: ErrorBits])};
          end
          if (reg_address == AddrFlags + 8'(b)) reg_read_data = {8'd0, flagged[8*b +: 8]};
        end
        for (int c = 0; c < Bits * 8; c++) begin
          if (reg_address == AddrTrim + 8'(c)) reg_read_data = {10'd0, trim_code[6*c +: 6]};
          if (reg_address == AddrCal + 8'(c)) reg_read_data = {10'd0, cal_code[6*c +: 6]};
        end
      end
    endcase
  end

endmodule
