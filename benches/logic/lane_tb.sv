`timescale 1ps / 1ps
// Testbench top: the logic with a stand-in for the strobe, divider and retimer whose words the testbench loads.
module lane_tb;

  localparam int Bits = 8;

  // DUT PORTS
  logic               clk_ctrl       = 1'b0;
  logic               rst_n          = 1'b1;   // the testbench pulls it low, so every flop sees the edge
  logic               reg_write      = 1'b0;
  logic [7:0]         reg_address    = '0;
  logic [15:0]        reg_write_data = '0;
  logic [15:0]        reg_read_data;
  logic               read_request;
  logic [1:0]         read_pattern;
  logic [7:0]         read_length;
  logic [2:0]         read_preamble;
  logic               read_active    = 1'b0;
  logic               word_valid;
  logic [Bits*16-1:0] word;
  logic               training;
  logic               clk200         = 1'b0;
  logic [Bits*8-1:0]  q              = '1;
  logic [6:0]         strobe_delay_code;
  logic [Bits*6-1:0]  vref_code;
  logic [Bits*48-1:0] trim_code;
  logic [1:0]         boost;
  logic               ai_en, odt_en, cal_short, force_en, force_sel, rate;
  logic               divider_rst, flush_en, flush_ck;

  // LANE STAND-IN
  // The testbench writes words[e], the retimer word captured on the e-th rising clk200 edge after reset,
  // to the file named by +words= and toggles load, then sets strobe_edges and toggles strobe_go. Each
  // strobe edge reaches the divider transit_ps after its launch. clk200 rises on divider edge 8e + 4 and
  // q changes on its falling edges, as the retimer launches it.
  logic [Bits*8-1:0]  words [1024];
  string              words_file;
  logic               load = 1'b0;
  int                 ui_ps        = 625;
  int                 transit_ps   = 7000;
  int                 strobe_edges = 0;
  logic               strobe_go    = 1'b0;
  logic               strobe_busy  = 1'b0;
  logic               clk_ctrl_run = 1'b1;
  int                 divider_edges = 0;
  int                 launched     = 0;
  int                 arrived      = 0;
  logic               ck           = 1'b0;   // strobe at the divider

  // Protocol faults seen at the divider
  int                 edges_under_flush = 0;
  int                 flush_en_while_high = 0;
  int                 early_flush = 0;
  realtime            read_active_fell = 0;

  task automatic advance();
    divider_edges = divider_edges + 1;
    if (divider_edges % 8 == 4) begin
      clk200 = 1'b1;
    end else if (divider_edges % 8 == 0) begin
      clk200 = 1'b0;
      q      = words[divider_edges / 8];
    end
  endtask

  initial begin
    if (!$value$plusargs("words=%s", words_file)) words_file = "lane_words.hex";
  end

  always @(load) $readmemh(words_file, words);

  always @(strobe_go) begin
    strobe_busy = 1'b1;
    if (divider_edges == 0) q = words[0];
    for (int n = 0; n < strobe_edges; n++) begin
      #(ui_ps);
      launched = launched + 1;
      arrived <= #(transit_ps) launched;
    end
    #(transit_ps);
    strobe_busy = 1'b0;
  end

  always @(arrived) begin
    ck = ~ck;
    if (flush_en) edges_under_flush = edges_under_flush + 1;
    if (!divider_rst && !flush_en) advance();
  end

  always @(flush_ck) begin
    if (flush_en && !divider_rst) advance();
  end

  always @(flush_en) begin
    if (ck || flush_ck) flush_en_while_high = flush_en_while_high + 1;
  end

  always @(negedge read_active) read_active_fell = $realtime;

  always @(posedge flush_en) begin
    if ($realtime - read_active_fell < 20000) early_flush = early_flush + 1;
  end

  always @(posedge divider_rst) begin
    divider_edges = 0;
    clk200        = 1'b0;
  end

  always begin
    #5000;
    if (clk_ctrl_run) clk_ctrl = ~clk_ctrl;
  end

  rx_logic #(.Bits(Bits)) dut (.*);

endmodule
