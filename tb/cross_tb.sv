`timescale 1ns / 1ps
module cross_tb;
  logic clk = 1'b0, rst_n = 1'bx, ckcnt = 1'b0;
  logic rail_hi = 0, rail_lo = 0, inner_hi = 0, inner_lo = 0, slip = 0, pe = 0;
  logic [3:0] addr = 0;
  logic [7:0] wdata = 0;
  logic we = 0;
  wire [7:0] rdata;
  wire bias_en, osc_en, pre, fll_en, ss_en, cmp_en, cmp_inv, lock, lol, cal_fail;
  wire [2:0] band;
  wire [1:0] gain;
  wire [3:0] trim;
  wire [4:0] dac;

  fortiq_ctrl dut (.*);

  localparam real APERTURE = 0.060;   // first flop resolves at random inside +/-60 ps
  localparam int  N_AFTER  = 20;      // windows watched after lock

  real skew, ck_period = 10.0, next_rise = 1.0;
  real t_clk = -1.0, t_cg = -1.0;
  int unsigned seed = 5;

  always #5 clk = ~clk;

  // ckcnt: rising edges at next_rise, next_rise + ck_period, ...
  always begin
    if (next_rise > $realtime) #(next_rise - $realtime);
    ckcnt = 1'b1;
    #(ck_period / 2) ckcnt = 1'b0;
    next_rise = next_rise + ck_period;
    #0;
  end

  // comparator stand-in: zero error at code 8.5, a higher code a later Q
  always @(negedge clk) begin
    real e, v;
    e = real'(trim) - 8.5;
    v = (cmp_inv ? -e : e) + 0.5 * (real'(dac) - 16.0);
    pe = v > 0.0;
  end

  // metastable first flop: each bit that changes inside the aperture lands either way
  logic [7:0] cg_prev = '0, cg_now = '0;
  always @(dut.cg) begin
    cg_prev = cg_now;
    cg_now = dut.cg;
    t_cg = $realtime;
    if (t_clk >= 0.0 && t_cg - t_clk < APERTURE) dut.g1 = cg_prev ^ ((cg_now ^ cg_prev) & 8'($urandom(seed)));
  end
  always @(posedge clk) begin
    t_clk = $realtime;
    if (t_clk - t_cg < APERTURE) begin
      #0.001;
      dut.g1 = cg_now ^ ((cg_now ^ cg_prev) & 8'($urandom(seed)));
    end
  end

  // truth: ckcnt rising edges between the clk edges whose reads a window subtracts
  int edges = 0;
  always @(posedge ckcnt) edges++;
  int e_at [0:3];
  always @(posedge clk) begin
    e_at[3] <= e_at[2]; e_at[2] <= e_at[1]; e_at[1] <= e_at[0]; e_at[0] <= edges;
  end

  int misses = 0, wins = 0, lols = 0, runs = 0, slow_locks = 0, fails = 0;
  real worst_lock = 0.0;
  int last_edges;
  logic started;

  // a window subtracts cnt_bin at two edges; cnt_bin at edge k is what g1 took at edge k-2
  always @(posedge clk) begin
    int truth;
    if (dut.win_go) begin
      last_edges = e_at[1];
      started = 1'b1;
    end else if (dut.win_end && started) begin
      truth = e_at[1] - last_edges;
      last_edges = e_at[1];
      #0.01;
      wins++;
      if (dut.win_cnt > truth + 1 || dut.win_cnt + 1 < truth) begin
        misses++;
        if (misses < 10) $display("miss: skew %0.3f ns, count %0d, true %0d", skew, dut.win_cnt, truth);
      end
    end
  end

  task automatic run(input real sk, input real period, input int lag);
    real t0, t_lock;
    skew = sk;
    ck_period = period;
    started = 1'b0;
    rst_n = 1'b0;
    @(posedge clk);
    next_rise = $realtime + 40.0 + sk + 10.0 * lag;   // lag moves the count's phase at the reads
    repeat (5) @(posedge clk);
    #1 rst_n = 1'b1;
    t0 = $realtime;
    fork : w
      begin wait (lock); end
      begin wait (cal_fail); end
      begin #10000; end
    join_any
    disable w;
    t_lock = $realtime - t0;
    runs++;
    if (!lock || cal_fail) begin
      fails++;
      $display("no lock: skew %0.3f ns, period %0.5f ns, cal_fail %0d", sk, period, cal_fail);
    end else begin
      if (t_lock > worst_lock) worst_lock = t_lock;
      if (t_lock > 6000.0) slow_locks++;
      repeat (N_AFTER * 64) @(posedge clk);
      if (lol || !lock) begin
        lols++;
        $display("lol: skew %0.3f ns, period %0.5f ns", sk, period);
      end
    end
  endtask

  initial begin
    for (int k = -40; k <= 40; k++)
      for (int lag = 0; lag < 4; lag++) run(0.025 * k, 10.0, lag + 4 * (k & 1));
    run(0.0, 10.0 * (1.0 + 1.0e-4), 0);  // slow drift: 1 ps a cycle
    run(0.0, 10.0 * (1.0 - 1.0e-4), 3);
    $display("cross.runs = %0d", runs);
    $display("cross.windows = %0d", wins);
    $display("cross.count_misses = %0d", misses);
    $display("cross.no_lock = %0d", fails);
    $display("cross.lol = %0d", lols);
    $display("cross.worst_lock_us = %0.3f", worst_lock / 1000.0);
    $display("cross.over_budget = %0d", slow_locks);
    $finish;
  end
endmodule
