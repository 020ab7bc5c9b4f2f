// Binary search of the comparator trim codes with the slicer inputs shorted, one side of every phase at a time.
`timescale 1ns/1ps

module offset_cal #(
  parameter int Phases = 4,
  parameter int Votes  = 15   // decisions the caller counts for each vote
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                start,
  output logic                busy,
  output logic                done,
  output logic [Phases*6-1:0] code,
  output logic                vote_request,
  input  logic                vote_done,
  input  logic [Phases-1:0]   vote_one,
  output logic [Phases-1:0]   flagged
);

  localparam logic [5:0] MidCode = 6'b100000;

  typedef enum logic [1:0] {
    StIdle,
    StSettle,
    StVote
  } state_e;

  state_e              state_q, state_d;
  logic [2:0]          bit_q, bit_d;        // trial bit, MSB first
  logic [Phases*6-1:0] code_q, code_d;
  logic [Phases-1:0]   seen_one_q, seen_one_d;
  logic [Phases-1:0]   seen_zero_q, seen_zero_d;
  logic [Phases-1:0]   flagged_q, flagged_d;
  logic                done_q, done_d;

  // NEXT STATE
  always_comb begin
    logic [5:0] mask;

    state_d     = state_q;
    bit_d       = bit_q;
    code_d      = code_q;
    seen_one_d  = seen_one_q;
    seen_zero_d = seen_zero_q;
    flagged_d   = flagged_q;
    done_d      = 1'b0;
    mask        = 6'b1 << bit_q;

    case (state_q)
      StIdle: begin
        if (start) begin
          state_d     = StSettle;
          bit_d       = 3'd5;
          code_d      = {Phases{MidCode}};
          seen_one_d  = '0;
          seen_zero_d = '0;
          flagged_d   = '0;
        end
      end

      // One cycle with vote_request low, so the caller sees every trial code as a new request
      StSettle: state_d = StVote;

      StVote: begin
        if (vote_done) begin
          seen_one_d  = seen_one_q | vote_one;
          seen_zero_d = seen_zero_q | ~vote_one;

          // The search keeps a bit while the comparator still decides 1, so it floors. The DAC that is
          // searched also trims, so the half-LSB step that turns the floor into the nearest code is
          // added in the input stage, which shifts the comparator inputs under cal_short.
          for (int k = 0; k < Phases; k++) begin
            if (!vote_one[k]) code_d[6*k +: 6] = code_q[6*k +: 6] & ~mask;
            if (bit_q != 3'd0) code_d[6*k +: 6] = code_d[6*k +: 6] | (mask >> 1);
          end

          if (bit_q == 3'd0) begin
            state_d   = StIdle;
            done_d    = 1'b1;
            flagged_d = ~(seen_one_d & seen_zero_d);
          end else begin
            state_d = StSettle;
            bit_d   = bit_q - 3'd1;
          end
        end
      end

      default: state_d = StIdle;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= StIdle;
      bit_q       <= 3'd0;
      code_q      <= {Phases{MidCode}};
      seen_one_q  <= '0;
      seen_zero_q <= '0;
      flagged_q   <= '0;
      done_q      <= 1'b0;
    end else begin
      state_q     <= state_d;
      bit_q       <= bit_d;
      code_q      <= code_d;
      seen_one_q  <= seen_one_d;
      seen_zero_q <= seen_zero_d;
      flagged_q   <= flagged_d;
      done_q      <= done_d;
    end
  end

  // OUTPUTS
  assign busy         = state_q != StIdle;
  assign done         = done_q;
  assign code         = code_q;
  assign vote_request = state_q == StVote;
  assign flagged      = flagged_q;

endmodule
