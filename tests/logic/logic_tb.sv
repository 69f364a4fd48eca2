// logic_tb: the logic inside the model (+params=FILE, the ideal set) against the ADC's rules
`timescale 1ns / 1ps

module logic_tb;
  localparam real VIN_LO = 0.3;
  localparam real LSB = 0.009375;
  localparam real EPS = 0.001;           // ns
  localparam real WAIT_MIN = 7500.0;     // first conversion after EN, ns
  localparam real WAIT_MAX = 8500.0;
  localparam real TAIL = 2500.0;         // conversions still allowed after EN falls

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic en = 1'b0;
  real  vin = 0.6;
  wire [5:0] code;
  wire  sign, strobe, ens;

  atilev_model dut (.vin(vin), .clk(clk), .rst(rst), .en(en),
                    .code(code), .sign(sign), .strobe(strobe), .ens(ens));

  always #500 clk = ~clk;

  // ---- COUNTS ----
  integer failures = 0;
  integer conversions = 0;
  integer judged = 0;
  integer strobes = 0;
  integer idle_checked = 0;
  integer sat_low = 0;
  integer sat_high = 0;
  integer enable_waits = 0;
  integer resets = 0;
  integer jumps = 0;
  integer worst = 0;
  integer seed = 20261221;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  function automatic integer ideal_code(input real v);
    integer c;
    c = $rtoi($floor((v - VIN_LO) / LSB));
    return c < 0 ? 0 : (c > 63 ? 63 : c);
  endfunction

  function automatic real level(input integer c);
    return VIN_LO + (c + 0.5) * LSB;
  endfunction

  function automatic real urand();       // -1 .. 1
    return $dist_uniform(seed, -1000000, 1000000) / 1.0e6;
  endfunction

  // ---- PINS AS THE LOGIC SEES THEM ----
  logic rst_seen = 1'b1;                 // at the last CLK fall
  logic en_seen = 1'b0;
  real  t_en_rise = 0.0;
  real  t_en_fall = 0.0;
  real  t_rst_fall = 0.0;
  real  t_tail_end = 0.0;                // conversions before this are the old run's
  bit   waiting = 1'b1;                  // restart seen, first conversion not yet

  always @(posedge en) if (!en_seen) t_en_rise = $realtime;
  always @(negedge en) t_en_fall = $realtime;
  always @(negedge rst) if (rst_seen) t_rst_fall = $realtime;

  // ---- CHECKER ----
  bit     conv, first_run;
  real    v_s, t_on, dt, v_lev;
  integer code_b, step, ideal, d, err, judge_from, n;
  bit     up, rst_edge;

  initial begin
    judge_from = 0;
    n = 0;
    first_run = 1'b0;
  end

  always @(posedge clk) begin
    conv   = ens === 1'b1;
    v_s    = vin;
    code_b = code;
    t_on   = t_en_rise > t_rst_fall ? t_en_rise : t_rst_fall;
    // enable wait
    if (conv && $realtime >= t_tail_end && waiting) begin
      if (rst_seen || !en_seen) begin
        fail("conversion while disabled");
      end else begin
        dt = $realtime - t_on;
        if (dt < WAIT_MIN - EPS || dt > WAIT_MAX + EPS)
          fail($sformatf("first conversion %0.1f ns after enable", dt));
        waiting = 1'b0;
        first_run = 1'b1;
        enable_waits = enable_waits + 1;
      end
    end else if (!conv && waiting && !rst_seen && en_seen && en === 1'b1 && rst === 1'b0
                 && $realtime - t_on > WAIT_MAX + EPS) begin
      fail($sformatf("no conversion %0.1f ns after enable", $realtime - t_on));
      waiting = 1'b0;
    end
    // the logic's edge
    @(negedge clk);
    rst_edge = rst === 1'b1;
    if (rst_edge) begin
      waiting = 1'b1;
      t_tail_end = $realtime;
    end else if (en !== 1'b1 && en_seen === 1'b1) begin
      waiting = 1'b1;
      t_tail_end = t_en_fall + TAIL;
    end
    rst_seen = rst;
    en_seen = en;
    #1;
    if (rst_edge) begin
      resets = resets + 1;
      if (code !== 6'd32 || sign !== 1'b0 || strobe !== 1'b0)
        fail($sformatf("after reset code %0d sign %b strobe %b", code, sign, strobe));
    end else if (conv) begin
      step = code - code_b;
      v_lev = level(code_b);
      if (step > 7 || step < -7) fail($sformatf("code moved %0d", step));
      if (strobe !== 1'b1 && step != 0) fail("code moved without a strobe");
      if ((v_s - v_lev < LSB) && (v_lev - v_s < LSB)) begin
        idle_checked = idle_checked + 1;
        if (strobe !== 1'b0)
          fail($sformatf("strobe %0.3f LSB from V(%0d)", (v_s - v_lev) / LSB, code_b));
      end
      if (strobe === 1'b1) begin
        strobes = strobes + 1;
        up = v_s > v_lev;
        if (sign !== up) fail("sign against the input");
        if (up ? !(step > 0 || code_b == 63) : !(step < 0 || code_b == 0))
          fail($sformatf("moved %0d away from the input", step));
      end
      // tracking: settle allowance after a restart or a jump
      ideal = ideal_code(v_s);
      d = ideal > code_b ? ideal - code_b : code_b - ideal;
      if (first_run || d > 8) begin
        if (d > 8 && n >= judge_from) jumps = jumps + 1;
        if (n + (d + 6) / 7 > judge_from) judge_from = n + (d + 6) / 7;
        first_run = 1'b0;
      end
      if (n >= judge_from) begin
        judged = judged + 1;
        err = code > ideal ? code - ideal : ideal - code;
        if (err > worst) worst = err;
        if (err > 1) fail($sformatf("code %0d, ideal %0d", code, ideal));
      end
      if (code == 0 && v_s < VIN_LO) sat_low = sat_low + 1;
      if (code == 63 && v_s > VIN_LO + 64 * LSB) sat_high = sat_high + 1;
      conversions = conversions + 1;
      n = n + 1;
    end else if (code !== code_b[5:0] || strobe !== 1'b0) begin
      fail("output changed without a conversion");
    end
  end

  // ---- STIMULUS ----
  // vin moves in the low phase, away from both edges
  task automatic clocks(input integer k);
    repeat (k) @(negedge clk);
    #250;
  endtask

  task automatic hold(input real v, input integer k);
    vin = v;
    clocks(k);
  endtask

  // every 20 ns, never on an edge
  task automatic ramp(input real v0, input real v1, input integer k);
    for (int i = 0; i < 50 * k; i++) begin
      vin = v0 + (v1 - v0) * i / (50.0 * k);
      #20;
    end
    vin = v1;
  endtask

  task automatic walk(input integer k, input real max_lsb);
    for (int i = 0; i < k; i++) begin
      vin = vin + max_lsb * LSB * urand();
      if (vin < VIN_LO) vin = 2 * VIN_LO - vin;
      if (vin > VIN_LO + 64 * LSB) vin = 2 * (VIN_LO + 64 * LSB) - vin;
      clocks(1);
    end
  endtask

  // inputs within one LSB of the code held
  real offs [9] = '{0.0, 0.5, -0.5, 0.9, -0.9, 0.99, -0.99, 0.2, -0.2};
  task automatic idle_holds(input real v);
    integer c;
    hold(v, 12);
    c = code;
    foreach (offs[i]) hold(level(c) + offs[i] * LSB, 4);
    for (int i = 0; i < 100; i++) hold(level(c) + 0.99 * LSB * urand(), 1);
  endtask

  // phase in a clock: from the next CLK fall, ns
  task automatic at_phase(input real ns);
    @(negedge clk);
    #(ns);
  endtask

  initial begin
    // ---- RESET, ENABLE ----
    hold(0.75, 3);
    at_phase(300.0);
    rst = 1'b0;
    at_phase(999.9);                     // 0.1 ns before a CLK fall
    en = 1'b1;
    clocks(22);
    // ---- RAMPS ----
    hold(0.3, 12);
    ramp(0.3, 0.9, 128);
    hold(0.9, 4);
    ramp(0.9, 0.3, 128);
    hold(0.3, 4);
    ramp(0.3, 0.9, 21);                  // ~3 LSB a clock
    hold(0.9, 4);
    ramp(0.9, 0.3, 21);
    hold(0.3, 4);
    ramp(0.3, 0.9, 10);                  // ~6.4 LSB a clock
    hold(0.9, 4);
    ramp(0.9, 0.3, 10);
    hold(0.3, 4);
    // ---- STEPS, JUMPS ----
    hold(0.4, 12);
    hold(0.8, 12);
    hold(0.4, 12);
    hold(0.9, 12);
    hold(0.3, 12);
    hold(0.6, 12);
    hold(0.6 + 10 * LSB, 12);
    hold(0.6 - 10 * LSB, 12);
    hold(0.6 + 20 * LSB, 12);
    hold(0.6 - 15 * LSB, 12);
    // ---- RANDOM WALK, 7 CODES A CLOCK ----
    hold(0.6, 12);
    walk(600, 6.9);
    walk(300, 2.0);
    // ---- HOLDS WITHIN ONE LSB ----
    idle_holds(0.6);
    idle_holds(0.31);
    idle_holds(0.897);
    idle_holds(0.4567);
    // ---- SATURATION ----
    hold(0.25, 15);
    hold(0.299, 6);
    hold(0.2, 6);
    hold(0.95, 15);
    hold(0.901, 6);
    hold(1.0, 6);
    hold(0.2, 15);
    // ---- RST AT AWKWARD PHASES ----
    hold(0.75, 4);
    at_phase(600.0);                     // from the high phase
    rst = 1'b1;
    at_phase(0.1);                       // over one CLK fall
    rst = 1'b0;
    clocks(20);
    at_phase(520.0);                     // within a high phase: not seen
    rst = 1'b1;
    #300 rst = 1'b0;
    clocks(4);
    hold(0.35, 2);
    at_phase(999.9);
    rst = 1'b1;
    clocks(3);
    at_phase(499.9);                     // 0.1 ns before CLK rise
    rst = 1'b0;
    clocks(20);
    at_phase(500.1);                     // reset during the enable wait
    rst = 1'b1;
    clocks(2);
    rst = 1'b0;
    clocks(4);
    at_phase(0.1);
    rst = 1'b1;
    at_phase(999.9);
    rst = 1'b0;
    clocks(20);
    // ---- EN AT AWKWARD PHASES ----
    hold(0.5, 2);
    at_phase(999.9);
    en = 1'b0;
    clocks(4);
    hold(0.8, 1);
    at_phase(500.1);
    en = 1'b1;
    clocks(20);
    at_phase(0.1);                       // low for one CLK fall only
    en = 1'b0;
    at_phase(0.1);
    en = 1'b1;
    clocks(20);
    at_phase(200.0);                     // glitch in a low phase: not seen
    en = 1'b0;
    #100 en = 1'b1;
    clocks(4);
    hold(0.45, 3);
    at_phase(499.9);                     // off during the enable wait
    en = 1'b0;
    clocks(2);
    en = 1'b1;
    clocks(5);
    at_phase(999.9);
    en = 1'b0;
    at_phase(999.9);
    en = 1'b1;
    clocks(6);                           // off after five clocks of wait
    at_phase(300.0);
    en = 1'b0;
    clocks(3);
    hold(0.62, 1);
    at_phase(300.0);
    en = 1'b1;
    clocks(20);
    // EN and RST together
    at_phase(999.9);
    en = 1'b0;
    rst = 1'b1;
    clocks(3);
    at_phase(0.1);
    en = 1'b1;
    at_phase(700.0);
    rst = 1'b0;
    clocks(20);
    hold(0.7, 12);
    // ---- END ----
    if (conversions == 0 || judged == 0 || strobes == 0 || idle_checked == 0 || sat_low == 0
        || sat_high == 0 || enable_waits < 8 || resets == 0 || jumps == 0)
      fail("a part of the bench exercised nothing");
    $display("logic_bench_conversions = %0d", conversions);
    $display("logic_bench_judged = %0d", judged);
    $display("logic_bench_worst_error_codes = %0d", worst);
    $display("logic_bench_strobes = %0d", strobes);
    $display("logic_bench_idle_checked = %0d", idle_checked);
    $display("logic_bench_saturated_low = %0d", sat_low);
    $display("logic_bench_saturated_high = %0d", sat_high);
    $display("logic_bench_jumps = %0d", jumps);
    $display("logic_bench_enable_waits = %0d", enable_waits);
    $display("logic_bench_resets = %0d", resets);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
