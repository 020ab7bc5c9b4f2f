// Small asynchronous FIFO that carries deserialised words from clk200 to clk_ctrl.
module read_fifo #(
  parameter int Width = 128,
  parameter int Depth = 8
) (
  input  logic             write_clk,
  input  logic             write_rst_n,
  input  logic             push,
  input  logic [Width-1:0] push_data,
  output logic             overflow,      // sticky, write domain
  input  logic             read_clk,
  input  logic             read_rst_n,
  output logic             pop_valid,
  output logic [Width-1:0] pop_data
);

  localparam int AddressBits = $clog2(Depth);

  logic [Width-1:0]     memory [Depth];
  logic [AddressBits:0] write_binary_q, write_gray_q, write_gray_synced;
  logic [AddressBits:0] read_binary_q, read_gray_q, read_gray_synced;
  logic [AddressBits:0] write_binary_next, read_binary_next;
  logic                 full, empty;

  function automatic logic [AddressBits:0] to_gray(logic [AddressBits:0] value);
    return value ^ (value >> 1);
  endfunction

  // WRITE SIDE
  assign full              = write_gray_q == {~read_gray_synced[AddressBits -: 2], read_gray_synced[AddressBits-2:0]};
  assign write_binary_next = write_binary_q + 1'b1;

  always_ff @(posedge write_clk) begin
    if (push && !full) memory[write_binary_q[AddressBits-1:0]] <= push_data;
  end

  always_ff @(posedge write_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      write_binary_q <= '0;
      write_gray_q   <= '0;
      overflow       <= 1'b0;
    end else if (push) begin
      if (full) begin
        overflow <= 1'b1;
      end else begin
        write_binary_q <= write_binary_next;
        write_gray_q   <= to_gray(write_binary_next);
      end
    end
  end

  sync_level #(.Width(AddressBits + 1)) u_read_pointer (
    .clk    (write_clk),
    .rst_n  (write_rst_n),
    .source (read_gray_q),
    .synced (read_gray_synced)
  );

  // READ SIDE
  // Every word is popped as soon as it is seen, so no ready input is needed.
  assign empty            = read_gray_q == write_gray_synced;
  assign read_binary_next = read_binary_q + 1'b1;

  sync_level #(.Width(AddressBits + 1)) u_write_pointer (
    .clk    (read_clk),
    .rst_n  (read_rst_n),
    .source (write_gray_q),
    .synced (write_gray_synced)
  );

  always_ff @(posedge read_clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      read_binary_q <= '0;
      read_gray_q   <= '0;
      pop_valid     <= 1'b0;
      pop_data      <= '0;
    end else begin
      pop_valid <= !empty;
      if (!empty) begin
        pop_data      <= memory[read_binary_q[AddressBits-1:0]];
        read_binary_q <= read_binary_next;
        read_gray_q   <= to_gray(read_binary_next);
      end
    end
  end

endmodule
