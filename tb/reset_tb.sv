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

  localparam int N_PORTS = 16;

  // one bit a port, rdata first: set when any of its bits is X or Z
  function automatic logic [N_PORTS-1:0] unknown();
    return {$isunknown(rdata), $isunknown(bias_en), $isunknown(osc_en), $isunknown(pre),
            $isunknown(fll_en), $isunknown(ss_en), $isunknown(band), $isunknown(gain),
            $isunknown(trim), $isunknown(cmp_en), $isunknown(cmp_inv), $isunknown(dac),
            $isunknown(lock), $isunknown(lol), $isunknown(cal_fail), 1'b0};
  endfunction

  // one bit a port: set when it is off its reset value (enables 0, gain x1, trim 8, DAC 16)
  function automatic logic [N_PORTS-1:0] off_reset();
    return {rdata !== 8'd0, bias_en !== 1'b0, osc_en !== 1'b0, pre !== 1'b0, fll_en !== 1'b0,
            ss_en !== 1'b0, band !== 3'd0, gain !== 2'd1, trim !== 4'd8, cmp_en !== 1'b0,
            cmp_inv !== 1'b0, dac !== 5'd16, lock !== 1'b0, lol !== 1'b0, cal_fail !== 1'b0, 1'b0};
  endfunction

  logic [N_PORTS-1:0] bad = '0, wrong = '0;
  int n_bad, n_wrong, edges = 0;
  logic in_reset = 1'b0, checking = 1'b0;

  // every output after every clk edge, both edges, from the first edge in reset to the end
  always @(clk) if (checking) begin
    #1;
    bad = bad | unknown();
    if (in_reset) wrong = wrong | off_reset();
    edges++;
  end

  // the plant after release: ckcnt at the target (64 a window), flags quiet, a comparator
  // stand-in of 8 DAC codes a trim step, zero error between trim codes 6 and 7, offset 1.5 codes
  logic plant = 1'b0;
  always begin
    #5;
    if (plant) ckcnt = ~ckcnt;
  end
  always @(negedge clk) if (plant) begin
    real e, v;
    e = real'(trim) - 6.4;
    v = 8.0 * (cmp_inv ? -e : e) + 1.5 + (real'(dac) - 16.0);
    pe = v > 0.0;
  end

  // the bus reads every address in turn, one a clk cycle
  int cyc = 0;
  always @(negedge clk) if (plant) begin
    addr = 4'(cyc);
    cyc++;
  end

  // coverage, read through the state register: acquisition, cold trim, measurement, tracking
  logic [15:0] seen = '0;
  int passes = 0;
  logic inv_q = 1'b0;
  always @(posedge clk) if (plant) begin
    #2;
    if (addr == 4'h8 && !$isunknown(rdata)) seen[rdata[3:0]] = 1'b1;
    if (lock && cmp_inv && !inv_q) passes++;
    inv_q = cmp_inv;
  end

  int missing;
  initial begin
    #3 rst_n = 1'b0;
    in_reset = 1'b1;
    @(posedge clk) checking = 1'b1;
    #200.3 in_reset = 1'b0;
    {rail_hi, rail_lo, inner_hi, inner_lo, slip, we} = '0;
    wdata = '0;
    ckcnt = 1'b0;
    plant = 1'b1;
    #0.2 rst_n = 1'b1;
    wait (lock);
    // cold trim, the threshold's measurement and four tracking passes
    wait (passes >= 6);
    // a slip in tracking: loss of lock, lol, back through the FLL to lock and tracking
    @(negedge clk) slip = 1'b1;
    @(negedge clk) slip = 1'b0;
    wait (!lock);
    wait (lock);
    repeat (700) @(posedge clk);
    n_bad = 0;
    n_wrong = 0;
    for (int i = 0; i < N_PORTS; i++) begin
      n_bad += bad[i];
      n_wrong += wrong[i];
    end
    missing = !seen[7] + !seen[8] + !seen[9] + !seen[11] + !lol;
    $display("reset_edges = %0d", edges);
    $display("reset_x_ports = %b", bad);
    $display("reset_wrong_ports = %b", wrong);
    $display("reset_wrong = %0d", n_wrong);
    $display("reset_cover_missing = %0d", missing);
    $display("reset_x = %0d", n_bad);
    $finish;
  end

  // a run that never reaches the end fails
  initial begin
    #200000;
    $display("reset_edges = %0d", edges);
    $display("reset_cover_missing = 99");
    $display("reset_x = %0d", N_PORTS);
    $finish;
  end
endmodule
