// atilev_cosim: the d_cosim wrapper of atilev_logic, for ngspice with Verilator (vlnggen).
//
// vlnggen orders the ports its own way, so the wrapper has one input vector and one output
// vector. d_cosim maps the FIRST node of a bracketed list to the vector's MOST significant bit:
//
//   input  din[11:0]  = {clk, rst, en, sign_a, gate, therm[7:1]}
//          d_cosim    [clk rst en sign_a gate th7 th6 th5 th4 th3 th2 th1]
//   output dout[8:0]  = {ens, strobe, sign, code[5:0]}
//          d_cosim    [ens strobe sign code5 code4 code3 code2 code1 code0]
//
// Built with: ngspice vlnggen -- -sv --top-module atilev_cosim atilev_cosim.v atilev_logic.sv
// (the Makefile's target cosim), giving atilev_cosim.so.

module atilev_cosim (
    input  wire [11:0] din,
    output wire [8:0]  dout
);

  wire [5:0] code;
  wire       sign, strobe, ens;

  atilev_logic u_logic (
      .clk   (din[11]),
      .rst   (din[10]),
      .en    (din[9]),
      .sign_a(din[8]),
      .gate  (din[7]),
      .therm (din[6:0]),
      .code  (code),
      .sign  (sign),
      .strobe(strobe),
      .ens   (ens)
  );

  assign dout = {ens, strobe, sign, code};

endmodule
