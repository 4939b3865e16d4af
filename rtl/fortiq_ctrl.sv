module fortiq_ctrl #(
  parameter int T_BIAS   = 30,   // 0.3 us, bias to osc_en
  parameter int T_OSC    = 20,   // 0.2 us, oscillator start
  parameter int T_SET    = 10,   // 0.1 us, settle after a band step
  parameter int T_FLL    = 150,  // 1.5 us, FLL acquisition
  parameter int T_SS     = 50,   // 0.5 us, sampler settling before handover
  parameter int T_CMP    = 32,   // comparator averager settle per trial code
  parameter int N_LOCKTO = 8,    // windows allowed for two good ones
  parameter int T_CAL    = 1200, // 12 us watchdog from each (re)start
  parameter int TARGET   = 64,
  parameter int N_MON    = 8     // ckcnt edges with no clk toggle: clk has stopped
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ckcnt,
  input  logic       rail_hi,
  input  logic       rail_lo,
  input  logic       inner_hi,
  input  logic       inner_lo,
  input  logic       slip,
  input  logic       pe,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       bias_en,
  output logic       osc_en,
  output logic       pre,
  output logic       fll_en,
  output logic       ss_en,
  output logic [2:0] band,
  output logic [1:0] gain,
  output logic [3:0] trim,
  output logic       cmp_en,
  output logic       cmp_inv,
  output logic [4:0] dac,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail
);

  typedef enum logic [3:0] {
    S_BIAS, S_OSC, S_SETTLE, S_SEARCH, S_STEP, S_FLL, S_SS, S_ACQ,
    S_TRIM, S_TRACK, S_FAIL, S_MEAS
  } state_t;

  localparam int WIN = 64;
  localparam logic [4:0] DAC_MID = 5'd16;

  // reset: asynchronous assert, synchronous release
  logic [1:0] rst_q;
  logic       rsn;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_q <= 2'b00;
    else        rst_q <= {rst_q[0], 1'b1};
  assign rsn = rst_q[1];

  // free-running Gray counter in the ckcnt domain; its reset release is not synchronised
  // to ckcnt, which is harmless because only differences of its reads are used
  logic [7:0] cb, cg;
  always_ff @(posedge ckcnt or negedge rst_n)
    if (!rst_n) begin
      cb <= '0;
      cg <= '0;
    end else begin
      cb <= cb + 8'd1;
      cg <= (cb + 8'd1) ^ ((cb + 8'd1) >> 1);
    end

  // two flops into clk; flags and pe alike
  logic [7:0] g1, g2;
  logic [5:0] f1, f2;
  always_ff @(posedge clk or negedge rsn)
    if (!rsn) begin
      g1 <= '0; g2 <= '0; f1 <= '0; f2 <= '0;
    end else begin
      g1 <= cg;
      g2 <= g1;
      f1 <= {pe, slip, inner_lo, inner_hi, rail_lo, rail_hi};
      f2 <= f1;
    end

  logic hi_s, lo_s, ihi_s, ilo_s, slip_s, pe_s;
  assign {pe_s, slip_s, ilo_s, ihi_s, lo_s, hi_s} = f2;
  logic rail_s;
  assign rail_s = hi_s | lo_s;

  // clock monitor (E9): clk stops with the reference and freezes the sequencer, so the ckcnt
  // domain watches a toggle of clk and clears lock and sets lol itself. ckcnt runs at 83..122
  // MHz over the bands, so while clk runs the sampled toggle changes at least every third edge.
  logic lock_q, lol_q;
  logic ck_tog;
  always_ff @(posedge clk or negedge rsn)
    if (!rsn) ck_tog <= 1'b0;
    else      ck_tog <= ~ck_tog;

  logic [2:0] mt;
  logic [1:0] ml;
  logic [3:0] mc;
  logic       ck_dead, ck_lol;
  always_ff @(posedge ckcnt or negedge rst_n)
    if (!rst_n) begin
      mt <= '0; ml <= '0; mc <= '0; ck_dead <= 1'b0; ck_lol <= 1'b0;
    end else begin
      mt <= {mt[1:0], ck_tog};
      ml <= {ml[0], lock_q};
      if (mt[2] != mt[1]) begin
        mc <= '0; ck_dead <= 1'b0; ck_lol <= 1'b0;
      end else if (mc == 4'(N_MON - 1)) begin
        ck_dead <= 1'b1;
        ck_lol  <= ck_lol | ml[1];
      end else mc <= mc + 4'd1;
    end

  // the monitor's flags assert at once and release on clk, as the reset does
  logic [1:0] kd, kl;
  logic       kd_rn, kl_rn, ck_ok, lol_sn, lk_rn;
  assign kd_rn = rst_n & ~ck_dead;
  assign kl_rn = rst_n & ~ck_lol;
  always_ff @(posedge clk or negedge kd_rn)
    if (!kd_rn) kd <= 2'b00;
    else        kd <= {kd[0], 1'b1};
  always_ff @(posedge clk or negedge kl_rn)
    if (!kl_rn) kl <= 2'b00;
    else        kl <= {kl[0], 1'b1};
  assign ck_ok  = kd[1];
  assign lol_sn = kl[1];
  assign lk_rn  = rsn & ck_ok;

  logic [7:0] cnt_bin;
  always_comb
    for (int i = 0; i < 8; i++) cnt_bin[i] = ^(g2 >> i);

  // 64-cycle window: count is the difference of two reads 64 cycles apart. Windows run only
  // from a start by the state that reads them and stop in any other state, so a window that
  // ends as a new one starts is never read as the new one (E6).
  state_t     st;
  logic       win_go, win_run, reading, win_end;
  logic [5:0] win_t;
  logic [7:0] win_ref, win_cnt;
  logic       win_done;
  assign reading = st == S_SEARCH || st == S_ACQ || st == S_TRIM || st == S_MEAS || st == S_TRACK;
  assign win_end = win_run && reading && !win_go && win_t == 6'(WIN - 1);
  always_ff @(posedge clk or negedge rsn)
    if (!rsn) begin
      win_t <= '0; win_ref <= '0; win_cnt <= '0; win_done <= 1'b0; win_run <= 1'b0;
    end else begin
      win_done <= 1'b0;
      if (win_go) begin
        win_t   <= '0;
        win_ref <= cnt_bin;
        win_run <= 1'b1;
      end else if (!reading) begin
        win_t   <= '0;
        win_run <= 1'b0;
      end else if (win_run) begin
        win_t <= win_t + 6'd1;
        if (win_end) begin
          win_cnt  <= cnt_bin - win_ref;
          win_ref  <= cnt_bin;
          win_done <= 1'b1;
        end
      end
    end

  logic win_ok, win_ge;
  assign win_ok = (win_cnt >= 8'(TARGET - 1)) && (win_cnt <= 8'(TARGET + 1));
  assign win_ge = win_cnt >= 8'(TARGET);

  // registers
  logic [7:0] r_ovr;   // 0: band, 1: trim, 2: enables, 3: hold, 4: tracking off
  logic [2:0] r_band;
  logic [3:0] r_trim;
  logic [1:0] r_gain;
  logic [6:0] r_en;    // bias osc pre fll ss cmp inv
  logic [4:0] r_thr;   // 0: the measured threshold
  logic       restart, clr_lol;

  always_ff @(posedge clk or negedge rsn)
    if (!rsn) begin
      r_ovr <= '0; r_band <= '0; r_trim <= 4'd8; r_gain <= 2'd1; r_en <= '0;
      r_thr <= '0; restart <= 1'b0; clr_lol <= 1'b0;
    end else begin
      restart <= 1'b0;
      clr_lol <= 1'b0;
      if (we)
        case (addr)
          4'h0: begin r_ovr <= {3'b000, wdata[4:0]}; restart <= wdata[7]; clr_lol <= wdata[6]; end
          4'h1: r_band <= wdata[2:0];
          4'h2: r_trim <= wdata[3:0];
          4'h3: r_gain <= wdata[1:0];
          4'h4: r_en   <= wdata[6:0];
          4'h5: r_thr  <= wdata[4:0];
          default: ;
        endcase
    end

  // sequencer
  logic [10:0] tmr;
  logic [10:0] wdog;
  logic [1:0]  sar;       // band bit under trial
  logic [2:0]  band_q;
  logic        stepped;   // the one band step is taken (C20)
  logic [1:0]  step_why;  // 1 rail, 2 inner
  logic [3:0]  nwin;
  logic        ngood, wbad;
  logic        pass;      // 0 plain, 1 chopped
  logic [2:0]  tbit;
  logic [3:0]  trim_q, trim_try, code_p, code_c;
  logic [4:0]  dac_q, dac_p, dac_c;
  logic        trim_done, trim_fail;
  logic        fail_q;
  logic [2:0]  why_fail;  // 1 rail, 2 lock timeout, 3 watchdog, 4 trim end code, 5, 6 DAC end code
  logic [1:0]  why_lol;   // 1 window, 2 slip, 3 rail
  logic        ck_seen;   // clk was lost (the monitor)
  logic        mstep, mup;
  logic [4:0]  thr_meas;

  logic hold, tick;
  assign hold = r_ovr[3];
  assign tick = tmr == 11'(T_CMP - 1);

  logic pe_e;             // the cold search reads pe inverted when chopped
  assign pe_e = pe_s ^ pass;

  logic [3:0] trim_fin;
  logic [4:0] dac_fin;
  assign trim_fin = pe_e ? trim_try & ~4'd1 : trim_try;
  assign dac_fin  = pe_s ? dac_q & ~5'd1 : dac_q;

  logic [3:0] tmean;
  logic [5:0] ddiff, dmag, mdiff;
  logic [4:0] thr_use;
  logic       end_p, end_c, dend, mend;
  assign tmean = 4'(({1'b0, code_p} + {1'b0, trim_fin} + 5'd1) >> 1);
  assign ddiff = {1'b0, dac_fin} - {1'b0, dac_p};
  assign dmag  = ddiff[5] ? -ddiff : ddiff;
  assign end_p = code_p == 4'd0 || code_p == 4'd15;
  assign end_c = trim_fin == 4'd0 || trim_fin == 4'd15;
  // a DAC search that ends on 0 or 31 has run out of range: its code is no measurement
  assign dend  = dac_fin == 5'd0 || dac_fin == 5'd31;
  assign mend  = dac_p == 5'd0 || dac_p == 5'd31;
  // one trim step in DAC codes: the plain search at the trimmed code less the one at the next
  assign mdiff = mup ? {1'b0, dac_p} - {1'b0, dac_fin} : {1'b0, dac_fin} - {1'b0, dac_p};
  assign thr_use = r_thr != 5'd0 ? r_thr : thr_meas;

  logic bad, lost, ck_loss, lock_set, lock_clr, pair_ok;
  assign bad  = slip_s | rail_s;
  assign lost = bad | (win_done & ~win_ok);
  // clk back after the monitor fired: restart as after a loss of lock
  assign ck_loss = !ck_ok && st != S_BIAS && st != S_FAIL;
  assign pair_ok = win_ok && !wbad && !bad && ngood;
  assign lock_set = !restart && !hold && st == S_ACQ && win_done && pair_ok;
  assign lock_clr = restart || (!hold && lock_q && lost);

  always_ff @(posedge clk or negedge lk_rn)
    if (!lk_rn)        lock_q <= 1'b0;
    else if (lock_clr) lock_q <= 1'b0;
    else if (lock_set) lock_q <= 1'b1;

  // reset loads 0 and the monitor loads 1, both at once: one asynchronous load of rsn (a
  // flop with set and reset, sg13g2_sdfbbp); Yosys's slang front end takes no second one
  logic lol_al;
  assign lol_al = rsn & lol_sn;
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clk or negedge lol_al)
    if (!lol_al)      lol_q <= rsn;
    else if (lock_q && lost && !hold) lol_q <= 1'b1;
    else if (clr_lol) lol_q <= 1'b0;
  /* verilator lint_on SYNCASYNCNET */

  always_ff @(posedge clk or negedge rsn)
    if (!rsn) begin
      st <= S_BIAS; tmr <= '0; wdog <= '0; sar <= 2'd2; band_q <= 3'b000;
      stepped <= 1'b0; step_why <= '0; nwin <= '0; ngood <= 1'b0; wbad <= 1'b0;
      pass <= 1'b0; tbit <= 3'd3; trim_q <= 4'd8; trim_try <= 4'd8;
      code_p <= '0; code_c <= '0; dac_q <= DAC_MID; dac_p <= DAC_MID; dac_c <= DAC_MID;
      trim_done <= 1'b0; trim_fail <= 1'b0; win_go <= 1'b0; mstep <= 1'b0; mup <= 1'b0;
      thr_meas <= '0; fail_q <= 1'b0; why_fail <= '0; why_lol <= '0;
    end else if (restart) begin
      st <= S_BIAS; tmr <= '0; wdog <= '0; sar <= 2'd2; band_q <= 3'b000;
      stepped <= 1'b0; step_why <= '0; pass <= 1'b0; dac_q <= DAC_MID;
      trim_done <= 1'b0; trim_fail <= 1'b0; win_go <= 1'b0;
      fail_q <= 1'b0; why_fail <= '0;
    end else if (!hold) begin
      win_go <= 1'b0;
      tmr <= tmr + 11'd1;
      if (!lock_q && st != S_FAIL) wdog <= wdog + 11'd1;

      case (st)
        S_BIAS:
          if (tmr == 11'(T_BIAS - 1)) begin
            st <= S_OSC; tmr <= '0; band_q <= 3'b100; sar <= 2'd2;
          end
        S_OSC:
          if (tmr == 11'(T_OSC - 1)) begin
            st <= S_SEARCH; tmr <= '0; win_go <= 1'b1;
          end
        S_SETTLE:
          if (tmr == 11'(T_SET - 1)) begin
            st <= S_SEARCH; tmr <= '0; win_go <= 1'b1;
          end
        S_SEARCH:
          if (win_done) begin
            // 64 or more keeps the bit: a higher code is a lower frequency
            if (!win_ge) band_q[sar] <= 1'b0;
            tmr <= '0;
            if (sar == 2'd0) st <= S_FLL;
            else begin
              band_q[sar - 2'd1] <= 1'b1;
              sar <= sar - 2'd1;
              st <= S_SETTLE;
            end
          end
        S_STEP:
          if (tmr == 11'(T_SET - 1)) begin
            st <= S_FLL; tmr <= '0;
          end
        S_FLL:
          if (tmr == 11'(T_FLL - 1)) begin
            tmr <= '0;
            if (rail_s) begin
              // rail retry toward the flag: a high rail wants a faster band
              if (stepped || (hi_s && band_q == 3'd0) || (!hi_s && band_q == 3'd7)) begin
                st <= S_FAIL; fail_q <= 1'b1; why_fail <= 3'd1;
              end else begin
                band_q <= hi_s ? band_q - 3'd1 : band_q + 3'd1;
                stepped <= 1'b1; step_why <= 2'd1; st <= S_STEP;
              end
            end else if (!stepped && ihi_s && band_q != 3'd0) begin
              band_q <= band_q - 3'd1; stepped <= 1'b1; step_why <= 2'd2; st <= S_STEP;
            end else if (!stepped && ilo_s && band_q != 3'd7) begin
              band_q <= band_q + 3'd1; stepped <= 1'b1; step_why <= 2'd2; st <= S_STEP;
            end else begin
              st <= S_SS;
            end
          end
        S_SS:
          if (tmr == 11'(T_SS - 1)) begin
            st <= S_ACQ; tmr <= '0; win_go <= 1'b1; nwin <= '0; ngood <= 1'b0; wbad <= 1'b0;
          end
        S_ACQ:
          if (win_done) begin
            nwin <= nwin + 4'd1;
            wbad <= 1'b0;
            ngood <= win_ok && !wbad && !bad;
            if (pair_ok) begin
              tmr <= '0; pass <= 1'b0;
              if (trim_done) begin
                st <= S_TRACK; tbit <= 3'd4; dac_q <= 5'b10000;
              end else begin
                st <= S_TRIM; tbit <= 3'd3; trim_try <= 4'b1000;
              end
            end else if (nwin == 4'(N_LOCKTO - 1)) begin
              st <= S_FAIL; fail_q <= 1'b1; why_fail <= 3'd2;
            end
          end else if (bad) wbad <= 1'b1;
        S_TRIM:
          if (tick) begin
            tmr <= '0;
            // pe high: Q is late at the trial code (a higher code delays Q)
            if (pe_e) trim_try[tbit[1:0]] <= 1'b0;
            if (tbit != 3'd0) begin
              trim_try[tbit[1:0] - 2'd1] <= 1'b1;
              tbit <= tbit - 3'd1;
            end else if (!pass) begin
              code_p <= trim_fin;
              pass <= 1'b1; tbit <= 3'd3; trim_try <= 4'b1000;
            end else begin
              code_c <= trim_fin;
              pass <= 1'b0; tbit <= 3'd4; dac_q <= 5'b10000;
              // an end code is a trim failure and is never averaged (C17)
              if (end_p || end_c) begin
                trim_fail <= 1'b1; fail_q <= 1'b1; why_fail <= 3'd4;
                trim_done <= 1'b1; st <= S_TRACK;
              end else begin
                trim_q <= tmean; trim_try <= tmean; mstep <= 1'b0; st <= S_MEAS;
              end
            end
          end
        S_MEAS:
          // the tracking threshold (E8): a plain DAC search at the trimmed code, then one at
          // the neighbour on the side that keeps the second search in range
          if (tick) begin
            tmr <= '0;
            if (pe_s) dac_q[tbit] <= 1'b0;
            if (tbit != 3'd0) begin
              dac_q[tbit - 3'd1] <= 1'b1;
              tbit <= tbit - 3'd1;
            end else begin
              tbit <= 3'd4; dac_q <= 5'b10000;
              if (!mstep) begin
                dac_p <= dac_fin; mstep <= 1'b1;
                mup <= dac_fin[4];
                trim_try <= dac_fin[4] ? trim_q + 4'd1 : trim_q - 4'd1;
              end else begin
                dac_c <= dac_fin; trim_try <= trim_q; trim_done <= 1'b1; st <= S_TRACK;
                if (mend || dend || mdiff[5] || mdiff == 6'd0) begin
                  trim_fail <= 1'b1; fail_q <= 1'b1; why_fail <= 3'd5;
                end else thr_meas <= 5'(mdiff + 6'd1);
              end
            end
          end
        S_TRACK:
          if (tick) begin
            tmr <= '0;
            // the DAC adds to the raw comparator input in either polarity
            if (pe_s) dac_q[tbit] <= 1'b0;
            if (tbit != 3'd0) begin
              dac_q[tbit - 3'd1] <= 1'b1;
              tbit <= tbit - 3'd1;
            end else begin
              if (!pass) dac_p <= dac_fin;
              else dac_c <= dac_fin;
              // a search out of range is a failure, but its code still gives the error's sign
              if (dend && !fail_q) begin
                fail_q <= 1'b1; why_fail <= 3'd6;
              end
              if (pass && !trim_fail && !r_ovr[4] && dmag > 6'(thr_use)) begin
                // half the code difference against half a trim step (C18)
                if (!ddiff[5] && trim_q != 4'd0) trim_q <= trim_q - 4'd1;
                if (ddiff[5] && trim_q != 4'd15) trim_q <= trim_q + 4'd1;
              end
              pass <= ~pass; tbit <= 3'd4; dac_q <= 5'b10000;
            end
          end
        S_FAIL: ;
        default: st <= S_FAIL;
      endcase

      if (wdog == 11'(T_CAL - 1) && !lock_q && st != S_FAIL) begin
        st <= S_FAIL; fail_q <= 1'b1; why_fail <= 3'd3;
      end

      // loss of lock, or clk back after it stopped: restart at the FLL step
      if ((lock_q && lost) || (ck_loss && st != S_OSC && st != S_SETTLE && st != S_SEARCH)) begin
        st <= S_FLL; tmr <= '0; wdog <= '0;
        if (lock_q && lost) why_lol <= rail_s ? 2'd3 : slip_s ? 2'd2 : 2'd1;
        stepped <= 1'b0; pass <= 1'b0; dac_q <= DAC_MID; trim_try <= trim_q;
        if (st == S_TRIM || st == S_MEAS) trim_done <= 1'b0;
      end else if (ck_loss) begin
        // clk lost in the band search: the search starts again
        st <= S_OSC; tmr <= '0; wdog <= '0; band_q <= 3'b100; sar <= 2'd2;
      end
    end

  always_ff @(posedge clk or negedge rsn)
    if (!rsn)                    ck_seen <= 1'b0;
    else if (!ck_ok)             ck_seen <= 1'b1;
    else if (clr_lol || restart) ck_seen <= 1'b0;

  // outputs, each from a flop (E7): no decode of the state reaches a port
  logic [6:0] en_seq;
  always_comb begin
    en_seq = 7'b0;
    case (st)
      S_BIAS:                     en_seq = 7'b1000000;
      S_OSC, S_SETTLE, S_SEARCH:  en_seq = 7'b1110000;
      S_STEP, S_FLL:              en_seq = 7'b1101000;
      S_SS:                       en_seq = 7'b1101100;
      S_ACQ:                      en_seq = 7'b1100100;
      S_TRIM, S_TRACK:            en_seq = {5'b11001, 1'b1, pass};
      S_MEAS:                     en_seq = 7'b1100110;
      S_FAIL:                     en_seq = 7'b1110000;
      default:                    en_seq = 7'b1000000;
    endcase
  end

  always_ff @(posedge clk or negedge rsn)
    if (!rsn) begin
      {bias_en, osc_en, pre, fll_en, ss_en, cmp_en, cmp_inv} <= '0;
      band <= '0;
      trim <= 4'd8;
    end else begin
      {bias_en, osc_en, pre, fll_en, ss_en, cmp_en, cmp_inv} <= r_ovr[2] ? r_en : en_seq;
      band <= r_ovr[0] ? r_band : band_q;
      trim <= r_ovr[1] ? r_trim : (st == S_TRIM || st == S_MEAS) ? trim_try : trim_q;
    end
  assign gain     = r_gain;
  assign dac      = dac_q;
  assign lock     = lock_q;
  assign lol      = lol_q;
  assign cal_fail = fail_q;

  // registered read
  always_ff @(posedge clk or negedge rsn)
    if (!rsn) rdata <= '0;
    else
      case (addr)
        4'h0: rdata <= r_ovr;
        4'h1: rdata <= {5'b0, r_band};
        4'h2: rdata <= {4'b0, r_trim};
        4'h3: rdata <= {6'b0, r_gain};
        4'h4: rdata <= {1'b0, r_en};
        4'h5: rdata <= {3'b0, thr_use};
        4'h6: rdata <= {4'b0, trim_q};
        4'h7: rdata <= {3'b0, dac_q};
        4'h8: rdata <= {3'b0, ck_seen, st};
        4'h9: rdata <= {lock_q, lol_q, fail_q, trim_fail, trim_done, stepped, step_why};
        4'hA: rdata <= win_cnt;
        4'hB: rdata <= {why_fail, why_lol, band_q};
        4'hC: rdata <= {code_c, code_p};
        4'hD: rdata <= {3'b0, dac_p};
        4'hE: rdata <= {3'b0, dac_c};
        4'hF: rdata <= {1'b0, en_seq};
        default: rdata <= '0;
      endcase

endmodule
