// Two-flop synchroniser for a level, or for a bus held still or Gray-coded while it crosses.
module sync_level #(
  parameter int Width = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [Width-1:0] source,
  output logic [Width-1:0] synced
);

  logic [Width-1:0] first_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_q <= '0;
      synced  <= '0;
    end else begin
      first_q <= source;
      synced  <= first_q;
    end
  end

endmodule
