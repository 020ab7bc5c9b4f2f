// Crossing for settings that are held still whenever the destination clock runs, named for the constraints.
module sync_static #(
  parameter int Width = 1
) (
  input  logic [Width-1:0] source,
  output logic [Width-1:0] synced
);

  // No flops: the source changes only while clk200 is stopped, and a flop stage would hand the first
  // edges of a read the settings of the read before
  assign synced = source;

endmodule
