// sndr_tb: the model on a 20 kHz sine at -1 dBFS, its codes to a file
`timescale 1ns / 1ps

module sndr_tb;
  localparam real PI = 3.14159265358979;
  localparam real V_MID = 0.6;
  localparam real V_AMP = 0.267;         // -1 dBFS of 0.3 V
  localparam real F_IN = 20.0e3;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic en = 1'b1;
  real  vin = V_MID;
  wire [5:0] code;
  wire  sign, strobe, ens;

  string  out;
  integer n, fd, k;
  real    t_s, v_s;

  atilev_model dut (.vin(vin), .clk(clk), .rst(rst), .en(en),
                    .code(code), .sign(sign), .strobe(strobe), .ens(ens));

  always #500 clk = ~clk;

  // input, away from the clock edges
  initial begin
    #10;
    forever begin
      vin = V_MID + V_AMP * $sin(2.0 * PI * F_IN * $realtime * 1.0e-9);
      #20;
    end
  end

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "sndr_tb: no +out=FILE");
    if (!$value$plusargs("n=%d", n) || n < 1) $fatal(1, "sndr_tb: no +n=CONVERSIONS");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "sndr_tb: cannot write %s", out);
    $fdisplay(fd, "t_us,vin_v,code");
    repeat (2) @(negedge clk);
    #250 rst = 1'b0;
    k = 0;
    while (k < n) begin
      @(posedge clk);
      if (ens === 1'b1) begin
        t_s = $realtime;
        v_s = vin;
        @(negedge clk);
        #1;
        if ($isunknown(code)) $fatal(1, "sndr_tb: code unknown at %t", $realtime);
        $fdisplay(fd, "%.4f,%.7f,%0d", t_s * 1.0e-3, v_s, code);
        k = k + 1;
      end
    end
    $fclose(fd);
    $finish;
  end

endmodule
