// Self-check of atilev_logic against its rules, in Icarus: 4000 clocks of seeded random rst, en,
// sign_a, gate and therm (bubbles included), each result compared with a reference written from
// the rules, not from the RTL. en drops one clock in 32, so the bias wait both completes and is cut
// short. Prints `rule_failures = N` (clocks whose outputs differ), `rule_clocks = N` and
// `rule_ens_clocks = N` (clocks with ens high, which must be most of them).
`timescale 1ns / 1ps

module rules_tb;
  logic       clk = 1'b0;
  logic       rst = 1'b1;
  logic       en = 1'b1;
  logic       sign_a = 1'b0;
  logic       gate = 1'b0;
  logic [7:1] therm = 7'd0;
  wire  [5:0] code;
  wire        sign, strobe, ens;

  // reference state
  integer r_code, r_sign, r_strobe, r_ens, r_meta, r_sync, r_wait;
  localparam integer WAIT = 5;  // the bias wait: ens rises WAIT + 1 edges after en_sync
  integer ones, n, k, clocks, failures, seed, ens_clocks;

  atilev_logic dut (.clk(clk), .rst(rst), .en(en), .sign_a(sign_a), .gate(gate), .therm(therm),
                    .code(code), .sign(sign), .strobe(strobe), .ens(ens));

  always #500 clk = ~clk;

  initial begin
    seed = 20261220;
    failures = 0;
    clocks = 0;
    r_code = 32; r_sign = 0; r_strobe = 0; r_ens = 0; r_meta = 0; r_sync = 0; r_wait = 0;
    ens_clocks = 0;
    @(negedge clk); @(negedge clk);  // reset
    for (clocks = 0; clocks < 4000; clocks = clocks + 1) begin
      // new inputs in the low phase, 250 ns after the edge
      #250;
      rst    = ($random(seed) % 64) == 0;
      en     = ($random(seed) % 32) != 0;
      sign_a = $random(seed);
      gate   = $random(seed);
      // mostly thermometers of 0..7, sometimes any pattern (bubbles)
      if (($random(seed) % 4) == 0) therm = $random(seed);
      else therm = (7'h7f >> ($unsigned($random(seed)) % 8));
      @(negedge clk);
      // reference, from the rules, with the inputs seen at this edge
      if (rst) begin
        r_code = 32; r_sign = 0; r_strobe = 0; r_ens = 0; r_meta = 0; r_sync = 0; r_wait = 0;
      end else begin
        if (r_ens) begin
          ones = 0;
          for (k = 1; k <= 7; k = k + 1) ones = ones + therm[k];
          n = (ones == 0) ? 1 : ones;
          if (gate) r_code = sign_a ? ((r_code + n > 63) ? 63 : r_code + n)
                                    : ((r_code - n < 0) ? 0 : r_code - n);
          r_strobe = gate;
          r_sign = sign_a;
        end else begin
          r_strobe = 0;
        end
        // ens: WAIT clocks of en_sync, then on; off as soon as en_sync is low
        if (!r_sync) begin
          r_wait = 0; r_ens = 0;
        end else if (r_wait != WAIT) r_wait = r_wait + 1;
        else r_ens = 1;
        r_sync = r_meta;
        r_meta = en;
      end
      #10;
      ens_clocks = ens_clocks + r_ens;
      if (code !== r_code[5:0] || sign !== r_sign[0] || strobe !== r_strobe[0] || ens !== r_ens[0]) begin
        failures = failures + 1;
        if (failures <= 5)
          $display("clock %0d: code %0d sign %b strobe %b ens %b, rules give %0d %0d %0d %0d",
                   clocks, code, sign, strobe, ens, r_code, r_sign, r_strobe, r_ens);
      end
    end
    $display("rule_clocks = %0d", clocks);
    $display("rule_ens_clocks = %0d", ens_clocks);
    $display("rule_failures = %0d", failures);
    $finish;
  end
endmodule
