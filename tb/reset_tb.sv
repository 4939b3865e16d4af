`timescale 1ns / 1ps
module reset_tb;
  logic clk = 1'b0, rst_n = 1'bx, ckcnt = 1'bx;
  logic rail_hi = 1'bx, rail_lo = 1'bx, inner_hi = 1'bx, inner_lo = 1'bx, slip = 1'bx, pe = 1'bx;
  logic [3:0] addr = 'x;
  logic [7:0] wdata = 'x;
  logic we = 1'bx;
  wire [7:0] rdata;
  wire bias_en, osc_en, pre, fll_en, ss_en, cmp_en, cmp_inv, lock, lol, cal_fail;
  wire [2:0] band;
  wire [1:0] gain;
  wire [3:0] trim;
  wire [4:0] dac;

  fortiq_ctrl dut (.*);

  always #5 clk = ~clk;

  // one bit a port: set when any of its bits is X or Z
  function automatic logic [15:0] unknown();
    return {^rdata === 1'bx, bias_en === 1'bx || bias_en === 1'bz, osc_en === 1'bx || osc_en === 1'bz,
            pre === 1'bx || pre === 1'bz, fll_en === 1'bx || fll_en === 1'bz,
            ss_en === 1'bx || ss_en === 1'bz, ^band === 1'bx, ^gain === 1'bx, ^trim === 1'bx,
            cmp_en === 1'bx || cmp_en === 1'bz, cmp_inv === 1'bx || cmp_inv === 1'bz,
            ^dac === 1'bx, lock === 1'bx || lock === 1'bz, lol === 1'bx || lol === 1'bz,
            cal_fail === 1'bx || cal_fail === 1'bz, 1'b0};
  endfunction

  int seed = 11;
  logic [15:0] bad;
  int n;

  initial begin
    #3 rst_n = 1'b0;
    #50 bad = unknown();                 // in reset, every other input unknown
    // random inputs from here on, ckcnt toggling at about 100 MHz
    fork
      forever #4.93 ckcnt = $urandom(seed) & 1;
      forever @(negedge clk) begin
        {rail_hi, rail_lo, inner_hi, inner_lo, slip, pe, we} = $urandom(seed);
        addr = $urandom(seed);
        wdata = $urandom(seed);
      end
    join_none
    #51 rst_n = 1'b1;
    #2000 bad = bad | unknown();         // 200 cycles after release
    n = 0;
    for (int i = 0; i < 16; i++) n += bad[i];
    $display("reset_x = %0d", n);
    $finish;
  end
endmodule
