// Vref training of every DQ bit: centre of the widest passing window of its own sweep.
module vref_train #(
  parameter int Bits = 8
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              step,
  input  logic [5:0]        code,
  input  logic [Bits-1:0]   pass,
  output logic [Bits-1:0]   found,
  output logic [Bits*6-1:0] centre
);

  for (genvar b = 0; b < Bits; b++) begin : g_bit
    window_search u_window (
      .clk    (clk),
      .rst_n  (rst_n),
      .clear  (clear),
      .step   (step),
      .code   (code),
      .pass   (pass[b]),
      .found  (found[b]),
      .centre (centre[6*b +: 6])
    );
  end

endmodule
