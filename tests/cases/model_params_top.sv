// the model's parameters as loaded, for tests/test_model.py
`timescale 1ns / 1ps

module model_params_top;
  real  vin = 0.6;
  logic clk = 1'b0;
  logic rst = 1'b1;
  logic en = 1'b0;
  wire [5:0] code;
  wire  sign, strobe, ens;

  atilev_model dut (.vin(vin), .clk(clk), .rst(rst), .en(en),
                    .code(code), .sign(sign), .strobe(strobe), .ens(ens));

  initial begin
    #1;
    $display("vref_v = %.9g", dut.vref_v);
    $display("lsb_t_ns = %.9g", dut.lsb_t);
    $display("a_d_ns_per_v = %.9g", dut.a_d);
    $display("d_d_ns = %.9g", dut.d_d);
    $display("level0_v = %.9g", dut.lev[0]);
    $display("level63_v = %.9g", dut.lev[63]);
    $display("g_pos_lsbt = %.9g", dut.g_pos);
    $display("g_neg_lsbt = %.9g", dut.g_neg);
    $display("vernier_offset_lsbt = %.9g", dut.v_off);
    $display("thr1_lsbt = %.9g", dut.thr[1]);
    $display("thr7_lsbt = %.9g", dut.thr[7]);
    $display("noise_sigma_ns = %.9g", dut.sigma_t);
    $display("vdd_sens_ns_per_v = %.9g", dut.s_vdd);
    $finish;
  end
endmodule
