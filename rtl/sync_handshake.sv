// Toggle handshake that carries one bus word per source pulse into another clock domain.
module sync_handshake #(
  parameter int Width = 8
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic             source_valid,
  input  logic [Width-1:0] source_data,
  input  logic             destination_clk,
  input  logic             destination_rst_n,
  output logic             destination_valid,
  output logic [Width-1:0] destination_data
);

  logic             toggle_q;
  logic [Width-1:0] held_q;
  logic             toggle_synced;
  logic             seen_q;

  // SOURCE
  // The word is held until the next pulse, so it is still when the destination samples it.
  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      toggle_q <= 1'b0;
      held_q   <= '0;
    end else if (source_valid) begin
      toggle_q <= ~toggle_q;
      held_q   <= source_data;
    end
  end

  // DESTINATION
  sync_level #(.Width(1)) u_toggle (
    .clk    (destination_clk),
    .rst_n  (destination_rst_n),
    .source (toggle_q),
    .synced (toggle_synced)
  );

  always_ff @(posedge destination_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) begin
      seen_q            <= 1'b0;
      destination_valid <= 1'b0;
      destination_data  <= '0;
    end else begin
      seen_q            <= toggle_synced;
      destination_valid <= toggle_synced != seen_q;
      if (toggle_synced != seen_q) destination_data <= held_q;
    end
  end

endmodule
