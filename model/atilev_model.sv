// atilev_model: the Atilev ADC in real numbers, around its logic
`timescale 1ns / 1ps

module atilev_model (
    input  real        vin,
    input  logic       clk,
    input  logic       rst,
    input  logic       en,
    output logic [5:0] code,
    output logic       sign,
    output logic       strobe,
    output logic       ens
);

  localparam real VIN_LO = 0.3;          // bottom of the input range, V
  localparam real RIPPLE_V = 0.015;      // supply ripple amplitude
  localparam real RIPPLE_HZ = 100.0e3;
  localparam real G_NOM = 1.25;          // design gate, LSB_t
  localparam real T_HALF = 500.0;        // conversion window, ns
  localparam real PI = 3.14159265358979;

  // ---- BLOCK PARAMETERS ----
  real vref_v, lsb_v;
  real a_v, a_d;                         // ramp slopes C/I, ns/V
  real d_v, d_d;                         // comparator delays, ns
  real lev [0:63];                       // DTC start levels, V
  real g_pos, g_neg;                     // gate, r > 0 and r < 0, LSB_t
  real v_off;                            // steering skew at the Vernier's input, LSB_t
  real thr [1:7];                        // Vernier thresholds, LSB_t
  real sigma_t;                          // comparator jitter, ns rms
  real s_vdd;                            // d(T_D - T_V)/dVDD, ns/V
  real lsb_t;                            // ns a code

  integer use_mismatch, use_noise, use_ripple, seed;

  // ---- CONVERSION ----
  real        vs;                        // sampled input
  real        t_v, t_d;                  // comparator edges after CLK rise, ns
  real        r;                         // residue, LSB_t
  real        rv;                        // residue at the Vernier's input
  logic       sign_a = 1'b0;
  logic       gate = 1'b0;
  logic [7:1] therm = 7'd0;

  atilev_logic u_logic (
      .clk(clk), .rst(rst), .en(en), .sign_a(sign_a), .gate(gate), .therm(therm),
      .code(code), .sign(sign), .strobe(strobe), .ens(ens));

  function automatic real jitter();
    return use_noise ? sigma_t * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
  endfunction

  // VDD less 1.8 V at t_ns
  function automatic real ripple(input real t_ns);
    return use_ripple ? RIPPLE_V * $sin(2.0 * PI * RIPPLE_HZ * t_ns * 1.0e-9) : 0.0;
  endfunction

  always @(posedge clk) begin
    if (ens === 1'b1) begin
      vs  = vin;
      t_v = a_v * (vref_v - vs) + d_v + jitter();                // VTC ramp and comparator
      t_d = a_d * (vref_v - lev[code]) + d_d + jitter();         // DTC from the code's level
      r   = (t_d - t_v + s_vdd * ripple($realtime)) / lsb_t;     // input above the level: r > 0
      rv  = (r < 0.0 ? -r : r) + v_off;
      if (t_v < 0.0 || t_d < 0.0 || t_v >= T_HALF || t_d >= T_HALF)
        $fatal(1, "atilev_model: comparator edge outside the high phase (T_V %f ns, T_D %f ns)",
               t_v, t_d);
      #(t_v > t_d ? t_v : t_d);                                   // decided at the second edge
      sign_a = r > 0.0;
      gate   = r > g_pos || -r > g_neg;
      // the whole residue reaches the Vernier: TP and TN pass matched stages, the gate is a branch
      for (int k = 1; k <= 7; k++) therm[k] = gate && rv > thr[k];
    end
  end

  // analog reset after CLK fall
  always @(negedge clk) begin
    #5;
    sign_a = 1'b0;
    gate   = 1'b0;
    therm  = 7'd0;
  end

  // ---- PARAMETER FILE ----
  localparam int NP = 13;
  string pname [NP];
  int    pcount [NP];
  real   pval [NP][64];
  bit    pseen [NP];

  task load_params(input string fname);
    integer fd, lineno, n, i, p;
    string  line, cur, rest;
    string  tok [$];
    byte    ch;
    real    v;
    pname  = '{"vref_v", "lsb_v", "a_v_ns_per_v", "a_d_ns_per_v", "d_v_ns", "d_d_ns", "levels_v",
               "g_pos_lsbt", "g_neg_lsbt", "vernier_offset_lsbt", "vernier_thr_lsbt",
               "noise_sigma_ns", "vdd_sens_ns_per_v"};
    pcount = '{1, 1, 1, 1, 1, 1, 64, 1, 1, 1, 7, 1, 1};
    for (p = 0; p < NP; p++) pseen[p] = 1'b0;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "atilev_model: cannot read %s", fname);
    lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno = lineno + 1;
      tok.delete();
      cur = "";
      for (i = 0; i < line.len(); i++) begin
        ch = line[i];
        if (ch == "#") break;
        if (ch == 8'd32 || ch == 8'd9 || ch == 8'd10 || ch == 8'd13) begin  // space, tab, LF, CR
          if (cur.len() > 0) tok.push_back(cur);
          cur = "";
        end else cur = {cur, string'(ch)};
      end
      if (cur.len() > 0) tok.push_back(cur);
      if (tok.size() == 0) continue;
      if (tok.size() < 3 || tok[1] != "=")
        $fatal(1, "%s:%0d: not a `name=value` line", fname, lineno);
      p = -1;
      for (i = 0; i < NP; i++) if (pname[i] == tok[0]) p = i;
      if (p < 0) $fatal(1, "%s:%0d: unknown name %s", fname, lineno, tok[0]);
      if (pseen[p]) $fatal(1, "%s:%0d: %s given twice", fname, lineno, tok[0]);
      if (tok.size() - 2 != pcount[p])
        $fatal(1, "%s:%0d: %s needs %0d values, has %0d", fname, lineno, tok[0], pcount[p],
               tok.size() - 2);
      for (i = 0; i < pcount[p]; i++) begin
        rest = "";
        n = $sscanf(tok[i+2], "%f%s", v, rest);
        if (n != 1 || !has_digit(tok[i+2]))
          $fatal(1, "%s:%0d: %s: not a number: %s", fname, lineno, tok[0], tok[i+2]);
        pval[p][i] = v;
      end
      pseen[p] = 1'b1;
    end
    $fclose(fd);
    for (p = 0; p < NP; p++)
      if (!pseen[p]) $fatal(1, "%s: %s missing", fname, pname[p]);
  endtask

  function automatic bit has_digit(input string s);
    for (int i = 0; i < s.len(); i++) if (s[i] >= "0" && s[i] <= "9") return 1'b1;
    return 1'b0;
  endfunction

  initial begin
    string fname;
    // switches
    if (!$value$plusargs("params=%s", fname)) $fatal(1, "atilev_model: no +params=FILE");
    if (!$value$plusargs("mismatch=%d", use_mismatch)) use_mismatch = 1;
    if (!$value$plusargs("noise=%d", use_noise)) use_noise = 1;
    if (!$value$plusargs("ripple=%d", use_ripple)) use_ripple = 1;
    if (!$value$plusargs("seed=%d", seed)) seed = 20261221;
    if (use_mismatch * (1 - use_mismatch) != 0 || use_noise * (1 - use_noise) != 0
        || use_ripple * (1 - use_ripple) != 0)
      $fatal(1, "atilev_model: +mismatch, +noise and +ripple take 0 or 1");
    load_params(fname);
    vref_v  = pval[0][0];
    lsb_v   = pval[1][0];
    a_v     = pval[2][0];
    a_d     = pval[3][0];
    d_v     = pval[4][0];
    d_d     = pval[5][0];
    for (int c = 0; c < 64; c++) lev[c] = pval[6][c];
    g_pos   = pval[7][0];
    g_neg   = pval[8][0];
    v_off   = pval[9][0];
    for (int k = 1; k <= 7; k++) thr[k] = pval[10][k-1];
    sigma_t = pval[11][0];
    s_vdd   = pval[12][0];
    if (!(lsb_v > 0.0 && a_v > 0.0 && a_d > 0.0 && sigma_t >= 0.0))
      $fatal(1, "%s: lsb_v, a_v_ns_per_v, a_d_ns_per_v must be > 0, noise_sigma_ns >= 0", fname);
    // corner's static errors off
    if (!use_mismatch) begin
      a_d = a_v;
      d_d = d_v;
      for (int c = 0; c < 64; c++) lev[c] = VIN_LO + (c + 0.5) * lsb_v;
      g_pos = G_NOM;
      g_neg = G_NOM;
      v_off = 0.0;
      for (int k = 1; k <= 7; k++) thr[k] = k;
    end
    lsb_t = a_v * lsb_v;
  end

endmodule
