// dq_tx: the transmit word path of one DQ.
//
// Word clock (clk, 1 GHz): PRBS7 generator, 24 payload bits a word, coded three bits to two
// symbols (dqlink_pkg) into the 16 symbols' rails h and l. `inject` flips payload bit
// `inj_bit` (0..23) of the next word once (a test feature for the checker). With tx_en low the
// rails send the low level and the generator holds its state.
// Serializer clock (clk2, 2 GHz, rising edges aligned with clk's): 16:8, the first eight
// symbols of a word then the last eight, on dh[7:0] and dl[7:0] with d0 the first in time
// (the serializer's word contract: d0 leaves first). Both halves of a word are taken in the
// same clk2 cycle, so the 2 GHz phase after reset sets only the latency, never splits a word.
// Reset: synchronous, from the clk domain (rst changes only at rising edges of clk).
module dq_tx import dqlink_pkg::*; #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic       clk,
  input  logic       clk2,
  input  logic       rst,
  input  logic       tx_en,
  input  logic       inject,
  input  logic [4:0] inj_bit,
  output logic [7:0] dh,
  output logic [7:0] dl
);
  logic [6:0]  lfsr;
  logic [15:0] h_w, l_w;
  logic [30:0] nxt;
  logic [23:0] bits;
  logic [31:0] rails;

  always @* begin
    nxt = prbs7_24(lfsr);
    bits = nxt[23:0];
    if (inject && inj_bit < 5'd24) bits[inj_bit] = ~bits[inj_bit];
    rails = encode_word(bits);
  end

  always_ff @(posedge clk) begin
    if (rst) begin
      lfsr <= SEED;
      h_w <= '0;
      l_w <= '0;
    end else if (tx_en) begin
      lfsr <= nxt[30:24];
      h_w <= rails[31:16];
      l_w <= rails[15:0];
    end else begin
      h_w <= '0;
      l_w <= '0;
    end
  end

  logic       ph;
  logic [7:0] h_hi, l_hi;
  always_ff @(posedge clk2) begin
    if (rst) begin
      ph <= 1'b0;
      dh <= '0;
      dl <= '0;
      h_hi <= '0;
      l_hi <= '0;
    end else begin
      ph <= ~ph;
      if (!ph) begin
        dh <= h_w[7:0];
        dl <= l_w[7:0];
        h_hi <= h_w[15:8];
        l_hi <= l_w[15:8];
      end else begin
        dh <= h_hi;
        dl <= l_hi;
      end
    end
  end
endmodule
