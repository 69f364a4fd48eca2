// ramp_tb: the model on one piece of the ramp bench, timed as the whole-ADC fixture, codes to a file
`timescale 1ns / 1ps

module ramp_tb;
  logic clk = 1'b0;
  logic rst = 1'b1;
  logic en = 1'b1;
  real  vin;
  wire [5:0] code;
  wire  sign, strobe, ens;

  string  out;
  integer fd;
  real    v_a, t_a, v_b, t_b, t_end, t_s, v_s;

  atilev_model dut (.vin(vin), .clk(clk), .rst(rst), .en(en),
                    .code(code), .sign(sign), .strobe(strobe), .ens(ens));

  // CLK rises first at 1 us
  initial begin
    #1000;
    forever begin
      clk = 1'b1;
      #500 clk = 1'b0;
      #500;
    end
  end

  // RST falls at 2.7 us
  initial #2700 rst = 1'b0;

  // hold v_a until t_a, ramp to v_b at t_b, hold v_b
  initial begin
    vin = 0.0;
    #0.001;
    forever begin
      if ($realtime <= t_a) vin = v_a;
      else if ($realtime >= t_b) vin = v_b;
      else vin = v_a + (v_b - v_a) * ($realtime - t_a) / (t_b - t_a);
      #1;
    end
  end

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "ramp_tb: no +out=FILE");
    if (!$value$plusargs("v_a=%f", v_a) || !$value$plusargs("t_a=%f", t_a)
        || !$value$plusargs("v_b=%f", v_b) || !$value$plusargs("t_b=%f", t_b)
        || !$value$plusargs("t_end=%f", t_end))
      $fatal(1, "ramp_tb: needs +v_a= +t_a= +v_b= +t_b= +t_end= (V, ns)");
    if (!(t_b > t_a && t_end > t_b)) $fatal(1, "ramp_tb: needs t_a < t_b < t_end");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "ramp_tb: cannot write %s", out);
    $fdisplay(fd, "t_us,vin_v,code");
    // one row a conversion that ran: its sampling edge, input and the code it produced
    forever begin
      @(posedge clk);
      if ($realtime + 1000.0 > t_end) begin
        $fclose(fd);
        $finish;
      end
      t_s = $realtime;
      v_s = vin;
      if (ens === 1'b1) begin
        @(negedge clk);
        #1;
        if ($isunknown(code)) $fatal(1, "ramp_tb: code unknown at %t", $realtime);
        $fdisplay(fd, "%.4f,%.7f,%0d", t_s * 1.0e-3, v_s, code);
      end
    end
  end

endmodule
