// Reset synchroniser: asserts with rst_n at once and releases on the second clock edge after it.
module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic synced_n
);

  logic first_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_q  <= 1'b0;
      synced_n <= 1'b0;
    end else begin
      first_q  <= 1'b1;
      synced_n <= first_q;
    end
  end

endmodule
