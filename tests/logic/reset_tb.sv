// Reset test of atilev_logic in Icarus: every flop starts unknown (x), the data inputs are left
// unknown too, and rst is held high for two falling clk edges with en high. After that, and over
// fourteen more clocks with known inputs and rst low (through the bias wait and a few moves),
// every output bit must be 0 or 1.
// Prints `reset_unknowns = N` (output bits seen x or z at the checks) and the reset values found.
`timescale 1ns / 1ps

module reset_tb;
  logic       clk = 1'b0;
  logic       rst = 1'b1;
  logic       en = 1'b1;
  logic       sign_a = 1'bx;
  logic       gate = 1'bx;
  logic [7:1] therm = 7'bxxxxxxx;
  wire  [5:0] code;
  wire        sign, strobe, ens;
  integer     unknowns = 0;
  integer     wrong = 0;
  integer     k;

  atilev_logic dut (.clk(clk), .rst(rst), .en(en), .sign_a(sign_a), .gate(gate), .therm(therm),
                    .code(code), .sign(sign), .strobe(strobe), .ens(ens));

  always #500 clk = ~clk;  // 1 MHz, first rise at 500 ns

  // x or z in any of the 9 output bits
  function automatic integer count_unknown(input logic [8:0] v);
    integer n, i;
    n = 0;
    for (i = 0; i < 9; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n = n + 1;
    return n;
  endfunction

  initial begin
    // the counter itself, on values with a known answer
    if (count_unknown(9'b000000000) != 0 || count_unknown(9'bx0z000001) != 2 ||
        count_unknown(9'bxxxxxxxxx) != 9) begin
      $display("count_unknown fails its own check");
      $fatal(1);
    end
    // two falling edges (1000 ns, 2000 ns) with rst high
    @(negedge clk); @(negedge clk);
    #10;
    unknowns = unknowns + count_unknown({code, sign, strobe, ens});
    if (code !== 6'd32 || sign !== 1'b0 || strobe !== 1'b0) wrong = wrong + 1;
    $display("after reset: code = %0d sign = %b strobe = %b ens = %b", code, sign, strobe, ens);
    // known inputs, rst low: gate off, then a few moves
    rst = 1'b0; sign_a = 1'b1; gate = 1'b0; therm = 7'b0000000;
    for (k = 0; k < 14; k++) begin
      @(negedge clk);
      #10;
      unknowns = unknowns + count_unknown({code, sign, strobe, ens});
      gate = (k >= 9);
      therm = 7'b0000011;
    end
    $display("after 14 clocks: code = %0d sign = %b strobe = %b ens = %b", code, sign, strobe, ens);
    $display("reset_wrong_values = %0d", wrong);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
