// atilev_logic: decoder, code accumulator, reset and enable of the Atilev ADC.
//
// Every flop takes the falling edge of clk: the conversion runs while clk is high, and the time
// blocks have settled by then.
//   en    pin, asynchronous: two synchroniser flops, then a wait of WAIT more clocks for the bias
//         lines to settle before ens lets conversions run; en low drops ens two edges later.
//   rst   synchronous, sampled at clk fall: code <= 32, sign <= 0, strobe <= 0, ens <= 0.
//   else  after a conversion that ran (ens high during that clk high):
//           gate = 1: code moves by max(1, ones in therm) toward the input (sign_a = 1: up),
//                     saturating at 0 and 63;
//           strobe <= gate, sign <= sign_a.
//         after one that did not run: code held, strobe <= 0, sign held.
// Counting the thermometer's ones, not finding its top, keeps a bubble from moving the code by
// more than the bubble itself.

module atilev_logic #(
    // bias settles in ~5 us at ss after EN; ens then rises 7 edges after en_meta, so the
    // first conversion starts 7.5 to 8.5 us after EN rises
    parameter int WAIT = 5
) (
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

  logic       en_meta;   // synchroniser, first flop
  logic       en_sync;   // synchroniser, second flop
  logic [2:0] wait_cnt;  // clocks since en_sync rose
  logic [2:0] ones;      // ones in therm, 0..7
  logic [2:0] step;      // max(1, ones)
  logic [5:0] next_code;

  always_comb begin
    ones = 3'd0;
    for (int k = 1; k <= 7; k++) ones = ones + {2'b00, therm[k]};
    step = (ones == 3'd0) ? 3'd1 : ones;
    if (sign_a) next_code = (code > 6'd63 - {3'b000, step}) ? 6'd63 : code + {3'b000, step};
    else        next_code = (code < {3'b000, step})          ? 6'd0  : code - {3'b000, step};
  end

  always_ff @(negedge clk) begin
    if (rst) begin
      en_meta  <= 1'b0;
      en_sync  <= 1'b0;
      wait_cnt <= 3'd0;
      ens      <= 1'b0;
      code     <= 6'd32;
      sign     <= 1'b0;
      strobe   <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
      // bias wait
      if (!en_sync) begin
        wait_cnt <= 3'd0;
        ens      <= 1'b0;
      end else if (wait_cnt != 3'(WAIT)) begin
        wait_cnt <= wait_cnt + 3'd1;
      end else begin
        ens <= 1'b1;
      end
      // conversion result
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
