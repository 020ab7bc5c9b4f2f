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

  logic [14:0] state_q, start, next;

  // b[n] = b[n - order] ^ b[n - tap], with history[0] holding b[n - 1] before each bit
  function automatic logic [Width+14:0] run(logic [14:0] first, logic long);
    logic [14:0]      history;
    logic [Width-1:0] produced;
    history = first;
    for (int i = 0; i < Width; i++) begin
      produced[i] = long ? history[14] ^ history[13] : history[6] ^ history[5];
      history     = {history[13:0], produced[i]};
    end
    return {history, produced};
  endfunction

  assign start        = load ? seed : state_q;
  assign {next, bits} = run(start, order15);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state_q <= '1;
    else if (advance) state_q <= next;
  end

endmodule
