// atilev_logic: decoder, code accumulator, reset and enable of the Atilev ADC
// (Atilev architecture, sections 3 and 4).
//
// Every flop takes the falling edge of clk: the conversion runs while clk is high, the time
// subtractor and the Vernier converter are settled by clk fall - 30 ns, and the analog phases
// return to sample/reset only >= 5 ns after clk fall, so the inputs are held across this edge.
//
//   en     pin, asynchronous: two flops give ens, which holds the phases in sample/reset while
//          low; ens changes at clk fall and acts from the next clk rise, so a conversion is always
//          whole.
//   rst    synchronous, sampled at clk fall: code <= 32, sign <= 0, strobe <= 0, ens <= 0.
//   else   when the conversion that just ended ran (ens was 1 during that clk high):
//            gate = 1: code moves by n = max(1, ones in therm) toward the input (sign_a = 1:
//                      up), saturating at 0 and 63; at most 7 a clock by construction;
//            strobe <= gate, sign <= sign_a.
//          when it did not run (ens was 0): code held, strobe <= 0, sign held.
// The Vernier's output is a thermometer; counting its ones, not finding its top, keeps a bubble
// from moving the code by more than the bubble itself.

module atilev_logic (
    input  logic       clk,
    input  logic       rst,
    input  logic       en,
    input  logic       sign_a,
    input  logic       gate,
    input  logic [7:1] therm,
    output logic [5:0] code,
    output logic       sign,
    output logic       strobe,
    output logic       ens
);

  logic       en_meta;   // first synchroniser flop
  logic [2:0] ones;      // number of ones in therm, 0..7
  logic [2:0] step;      // max(1, ones)
  logic [5:0] next_code;

  always_comb begin
    ones = 3'd0;
    for (int k = 1; k <= 7; k++) ones = ones + {2'b00, therm[k]};
    step   = (ones == 3'd0) ? 3'd1 : ones;
    if (sign_a) next_code = (code > 6'd63 - {3'b000, step}) ? 6'd63 : code + {3'b000, step};
    else        next_code = (code < {3'b000, step})          ? 6'd0  : code - {3'b000, step};
  end

  always_ff @(negedge clk) begin
    if (rst) begin
      en_meta <= 1'b0;
      ens     <= 1'b0;
      code    <= 6'd32;
      sign    <= 1'b0;
      strobe  <= 1'b0;
    end else begin
      en_meta <= en;
      ens     <= en_meta;
      if (ens) begin
        if (gate) code <= next_code;
        strobe <= gate;
        sign   <= sign_a;
      end else begin
        strobe <= 1'b0;
      end
    end
  end

endmodule
