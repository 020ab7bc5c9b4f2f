// PRBS7 or PRBS15 generator, Width bits a clock, that can be reseeded from received bits.
module prbs_gen #(
  parameter int Width = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             order15,  // x^15 + x^14 + 1, else x^7 + x^6 + 1
  input  logic             load,     // take seed as the last 15 bits instead of the own state
  input  logic [14:0]      seed,     // seed[0] is the latest bit
  input  logic             advance,
  output logic [Width-1:0] bits      // bits[0] is the earliest
);

  logic [14:0] state_q, start;
  logic [14:0] history [Width+1];

  assign start = load ? seed : state_q;

  // b[n] = b[n - order] ^ b[n - tap], with history[i][0] holding b[n - 1] before bit i
  always_comb begin
    history[0] = start;
    for (int i = 0; i < Width; i++) begin
      bits[i]        = order15 ? history[i][14] ^ history[i][13] : history[i][6] ^ history[i][5];
      history[i + 1] = {history[i][13:0], bits[i]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state_q <= '1;
    else if (advance) state_q <= history[Width];
  end

endmodule
