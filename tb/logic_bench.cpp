#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "pll.hpp"

using fortiq::Params;
using fortiq::Pll;

namespace {

constexpr double kNs = 1e-9, kUs = 1e-6;
constexpr double kWin = 0.64e-6;   // one 64-cycle window
constexpr double kRelease = 50e-9;

enum Reg { OVR = 0, BAND = 1, TRIM = 2, GAIN = 3, ENA = 4, THR = 5, TRIMQ = 6, DACQ = 7,
           STATE = 8, STATUS = 9, COUNT = 10, SEARCH = 11, CODES = 12, DACP = 13, DACC = 14,
           ENSEQ = 15 };
enum State { S_BIAS, S_OSC, S_SETTLE, S_SEARCH, S_STEP, S_FLL, S_SS, S_ACQ, S_TRIM, S_TRACK,
             S_FAIL, S_MEAS };

struct Result {
    int checks = 0, misses = 0;
    std::vector<std::string> notes;
    void check(bool ok, const std::string& what) {
        ++checks;
        if (!ok) {
            ++misses;
            notes.push_back("MISS " + what);
        } else {
            notes.push_back("ok   " + what);
        }
    }
};

std::string fmt(const char* f, double a, double b = 0, double c = 0) {
    char s[256];
    std::snprintf(s, sizeof s, f, a, b, c);
    return s;
}

// one cold start around the model; time from reset release
struct Run {
    Params p;
    Pll pll;
    double lock_rise = -1;  // the clk edge where lock first rose, from release
    bool ever_locked = false;
    double last_edge = 0;   // outputs change only at a rising clk edge
    explicit Run(const Params& q) : p(q), pll(q) {
        pll.on_clk([this](fortiq::Bus&) { last_edge = pll.t(); });
        pll.run_until(kRelease);
        pll.set_rst_n(true);
    }
    double t() const { return pll.t() - kRelease; }
    // step in 10 ns until cond holds or t reaches limit (from release); true when cond held
    bool until(double limit, const std::function<bool()>& cond, const std::function<void()>& each = {}) {
        while (t() < limit) {
            pll.run_until(pll.t() + 10 * kNs);
            if (pll.lock() && !ever_locked) {
                ever_locked = true;
                lock_rise = last_edge - kRelease;
            }
            if (each) each();
            if (cond()) return true;
        }
        return false;
    }
    bool wait_lock(double limit) {
        return until(limit, [&] { return pll.lock() || pll.cal_fail(); }) && pll.lock();
    }
    int reg(int a) { return pll.reg_read(a); }
    int status() { return reg(STATUS); }
    int searched() { return reg(SEARCH) & 7; }
    int stepped() { return (status() >> 2) & 1; }
    int step_why() { return status() & 3; }
};

Params load(const std::string& dir, const std::string& name) {
    return fortiq::read_params(dir + "/logic_" + name + ".txt");
}

// the threshold register from the parameters: half the code difference against half a step
int trk_thr(const Params& p) { return int(std::floor(p.trim_step * p.cmp_slope / p.dac_step)); }

Result normal_lock(const std::string& dir, double& lock_us) {
    Result r;
    Run run(load(dir, "typ"));
    bool locked = run.wait_lock(10 * kUs);
    lock_us = run.lock_rise / kUs;
    r.check(locked, fmt("lock within 10 us of reset release (%.3f us; budget 6.0)", lock_us));
    double t_lock = run.t();
    bool held = !run.until(t_lock + 8 * kUs, [&] { return !run.pll.lock(); });
    r.check(held, "lock held 8 us, through the cold trim and tracking");
    r.check(!run.pll.lol() && !run.pll.cal_fail(), "lol and cal_fail low");
    r.check(run.step_why() == 0, fmt("no band step (band %.0f, vctl %.3f V)", run.pll.band(), run.pll.vctl()));
    int cnt = run.reg(COUNT);
    r.check(cnt >= 63 && cnt <= 65, fmt("window count in lock %.0f", cnt));
    return r;
}

Result unreachable(const std::string& dir, const char* set) {
    Result r;
    Run run(load(dir, set));
    run.until(30 * kUs, [&] { return run.pll.cal_fail(); });
    double t_fail = run.t();
    run.until(t_fail + 5 * kUs, [] { return false; });
    r.check(run.pll.cal_fail(), fmt("cal_fail set (%.2f us)", t_fail / kUs));
    r.check(!run.ever_locked, "lock never high");
    r.check(((run.reg(SEARCH) >> 5) & 7) == 1, fmt("cause: a rail flag with no band to step to (band %.0f)", run.pll.band()));
    return r;
}

Result offset_after_handover(const std::string& dir, double& drop_us) {
    Result r;
    Run run(load(dir, "typ"));
    bool locked = run.wait_lock(10 * kUs);
    r.check(locked, "lock before the offset");
    double t0 = run.t();
    run.pll.set_f_offset(20e6);
    bool dropped = run.until(t0 + 5 * kUs, [&] { return !run.pll.lock(); });
    drop_us = (run.t() - t0) / kUs;
    static const char* why[] = {"?", "a window count", "a slip", "a rail flag"};
    int cause = (run.reg(SEARCH) >> 3) & 3;
    r.check(dropped && run.t() - t0 <= 2 * kWin,
            std::string(fmt("lock drops within two windows (%.3f us, by ", drop_us)) + why[cause] + ")");
    r.check(run.pll.lol(), "lol set");
    return r;
}

Result div_drift(const std::string& dir) {
    Result r;
    Run run(load(dir, "typ"));
    bool locked = run.wait_lock(10 * kUs);
    r.check(locked, "lock before the drift");
    double t0 = run.t(), d0 = run.p.div_delay;
    const double ramp = 10 * kUs;
    bool dropped = run.until(t0 + ramp + 3 * kUs, [&] { return !run.pll.lock(); }, [&] {
        double x = std::min(1.0, (run.t() - t0) / ramp);
        run.pll.set_div_delay(d0 + 300e-12 * x);
    });
    r.check(!dropped, "lock holds while the divider's delay drifts 300 ps over 10 us (C14)");
    r.check(!run.pll.lol(), "lol low");
    return r;
}

// R9: the PFD's error moved out to 200..300 ps in lock by steps of the divider's delay; with the
// FLL pump off after handover nothing fights the sampler
Result r9(const std::string& dir, double& wander_ps) {
    Result r;
    Run run(load(dir, "typ"));
    bool locked = run.wait_lock(10 * kUs);
    r.check(locked, "lock before the steps");
    double d0 = run.p.div_delay, t_step = 0, first = 0;
    double lo = 1, hi = -1;
    const double period = 1 / (run.p.n_div * run.p.f_ref);
    // the cycle's mean is counted modulo the oscillator's period: unwrapped against the first
    run.pll.on_ref = [&](double t_hold, double, double mean) {
        if (t_hold - kRelease > t_step + 1 * kUs) {
            if (hi < lo) first = mean;
            double d = std::remainder(mean - first, period);
            lo = std::min(lo, d);
            hi = std::max(hi, d);
        }
    };
    bool fll = false, dropped = false;
    wander_ps = 0;
    for (double x : {200e-12, 240e-12, 260e-12, 300e-12}) {
        run.pll.set_div_delay(d0 + x);
        t_step = run.t();
        lo = 1, hi = -1;
        dropped = run.until(t_step + 2 * kUs, [&] { return !run.pll.lock(); },
                            [&] { fll = fll || run.pll.controls().fll_en; }) || dropped;
        if (hi >= lo) wander_ps = std::max(wander_ps, (hi - lo) * 1e12);
    }
    run.pll.on_ref = nullptr;
    r.check(!dropped && !run.pll.lol(), "lock held through divider delays of +200, 240, 260 and 300 ps");
    r.check(!fll, "the FLL pump stays off after handover");
    r.check(wander_ps < 1.0, fmt("phase wander within 1 ps over the second microsecond after each step (%.3f ps)", wander_ps));
    return r;
}

Result adjacent(const std::string& dir) {
    Result r;
    Run run(load(dir, "adjacent"));
    bool locked = run.wait_lock(10 * kUs);
    r.check(locked, fmt("lock (%.2f us)", run.t() / kUs));
    r.check(run.searched() == 0 && run.stepped() == 0,
            fmt("the search ends in the upper band, 6.335 GHz (band %.0f, vctl %.3f V), no step",
                run.pll.band(), run.pll.vctl()));
    return r;
}

Result trim_warming(const std::string& dir, const char* set, double& worst) {
    Result r;
    Params p = load(dir, set);
    Run run(p);
    // a write before the reset synchroniser releases is lost
    run.until(0.1 * kUs, [] { return false; });
    run.pll.reg_write(THR, trk_thr(p));
    r.check(run.reg(THR) == trk_thr(p), fmt("tracking threshold %.0f written", trk_thr(p)));
    bool locked = run.wait_lock(10 * kUs);
    r.check(locked, "lock");
    bool trimmed = run.until(run.t() + 6 * kUs, [&] { return run.pll.controls().cmp_inv == false &&
                                                            ((run.status() >> 3) & 1); });
    r.check(trimmed, "cold trim done");
    int code0 = run.pll.trim();
    double e0 = run.pll.iq_err_deg();
    worst = std::fabs(e0);
    // warming: the oscillator slows, the loop moves vctl up to follow
    double off = 0;
    auto follow = [&](double v_target, double t_max) {
        return run.until(t_max, [&] { return run.pll.vctl() >= v_target; }, [&] {
            off -= 0.2e6;  // 20 MHz/us
            run.pll.set_f_offset(off);
            worst = std::max(worst, std::fabs(run.pll.iq_err_deg()));
        });
    };
    bool at07 = follow(0.70, run.t() + 30 * kUs);
    double hold07 = run.t() + 15 * kUs;
    run.until(hold07, [] { return false; }, [&] { worst = std::max(worst, std::fabs(run.pll.iq_err_deg())); });
    int code07 = run.pll.trim();
    bool at09 = follow(0.90, run.t() + 30 * kUs);
    double hold09 = run.t() + 15 * kUs;
    run.until(hold09, [] { return false; }, [&] { worst = std::max(worst, std::fabs(run.pll.iq_err_deg())); });
    r.check(at07 && at09, fmt("vctl moved to 0.70 and 0.90 V (now %.3f V)", run.pll.vctl()));
    r.check(run.pll.lock() && !run.pll.lol(), "lock held");
    r.check(worst <= 2.0, fmt("I/Q error within 2 degrees over the run (worst %.2f; cold %.2f)", worst, e0));
    r.notes.push_back(fmt("     trim code cold / at 0.7 V / at 0.9 V: %.0f / %.0f / %.0f", code0, code07, run.pll.trim()));
    return r;
}

Result trim_end(const std::string& dir) {
    Result r;
    Run run(load(dir, "trim_end"));
    bool locked = run.wait_lock(10 * kUs);
    r.check(locked, "lock");
    run.until(run.t() + 6 * kUs, [&] { return (run.status() >> 3) & 1; });
    int st = run.status();
    r.check(((st >> 4) & 1) && run.pll.cal_fail(), "a search on an end code is a trim failure: cal_fail (C17)");
    r.check(run.pll.trim() == 8, fmt("trim held at code 8, never averaged (code %.0f)", run.pll.trim()));
    r.check(run.pll.lock(), "lock stays");
    return r;
}

Result boundary(const std::string& dir) {
    Result r;
    Run run(load(dir, "boundary"));
    bool locked = run.wait_lock(10 * kUs);
    r.check(locked, "lock");
    r.check(run.searched() == 4,
            fmt("a count of 64 goes to the lower-frequency half: the search ends in band 4 (band %.0f)",
                run.searched()));
    r.check(run.stepped() == 0, fmt("no band step (vctl %.3f V)", run.pll.vctl()));
    return r;
}

Result r11(const std::string& dir, const char* set, double v) {
    Result r;
    Run run(load(dir, set));
    double c1max = 0;
    bool locked = false;
    run.until(10 * kUs, [&] { return run.pll.lock() || run.pll.cal_fail(); }, [&] {
        if (run.pll.controls().fll_en) c1max = std::max(c1max, run.pll.vc1());
    });
    locked = run.pll.lock();
    r.check(locked && !run.pll.cal_fail(), fmt("lock with the target at %.2f V in band 0 (%.3f us)", v, run.lock_rise / kUs));
    r.check(run.step_why() != 1, fmt("no rail retry (C1 at most %.3f V, sampled every 10 ns while the FLL ran)", c1max));
    if (v < 0.75)
        r.check(run.stepped() == 0, "no band step");
    return r;
}

Result c20(const std::string& dir, double& lock_us) {
    Result r;
    Params p = load(dir, "c20");
    Run run(p);
    // the search sees the oscillator 3.6% fast and keeps band 3, as the tie and one count do in C20
    run.pll.set_f_offset(0.036 * 6.4e9);
    run.until(5 * kUs, [&] { return run.pll.controls().fll_en; });
    run.pll.set_f_offset(0);
    r.check(run.pll.band() == 3, fmt("the search ends in band 3 (band %.0f)", run.pll.band()));
    bool locked = run.wait_lock(12 * kUs);
    lock_us = run.lock_rise / kUs;
    r.check(locked && lock_us > 0 && lock_us <= 7.6, fmt("lock within 7.6 us of reset release (%.3f us)", lock_us));
    r.check(run.step_why() == 1 && run.pll.band() == 2,
            fmt("one rail retry to band 2 (band %.0f), then the inner flag ignored (vctl %.3f V)",
                run.pll.band(), run.pll.vctl()));
    r.check(!run.pll.cal_fail(), "no cal_fail");
    return r;
}


// E6: a restart written at 64 consecutive clk cycles after lock, so that the end of a window
// that no state started meets every edge where the search or acquisition starts its own
Result restart_offsets(const std::string& dir, int& bad) {
    Result r;
    bad = 0;
    std::string which;
    int locked_all = 0;
    for (int k = 0; k < 64; ++k) {
        Run run(load(dir, "band7"));
        if (!run.wait_lock(10 * kUs)) continue;
        ++locked_all;
        run.until(run.t() + k * 10 * kNs + 5 * kNs, [] { return false; });
        run.pll.reg_write(OVR, 0x80);
        run.until(run.t() + 0.05 * kUs, [] { return false; });
        bool relock = run.wait_lock(run.t() + 12 * kUs);
        if (!relock || run.pll.cal_fail() || run.pll.band() != 7) {
            ++bad;
            which += fmt(" +%.0f (band %.0f, cal_fail %.0f)", k, run.pll.band(), run.pll.cal_fail());
        }
    }
    r.check(locked_all == 64, fmt("cold lock before each restart (%.0f of 64)", locked_all));
    r.check(bad == 0, fmt("every restart locks again in band 7 with no cal_fail (%.0f of 64 offsets miss)", bad) +
                          (which.empty() ? "" : ":" + which));
    return r;
}

// E6: a 20 MHz offset applied at 64 consecutive clk cycles after lock; after the loss, lock is
// declared only after two windows that the acquisition started itself
Result lol_phases(const std::string& dir, int& bad, double& least_us) {
    Result r;
    bad = 0;
    least_us = 1e9;
    int dropped_all = 0, relocked_all = 0;
    std::string which;
    for (int k = 0; k < 64; ++k) {
        Run run(load(dir, "typ"));
        if (!run.wait_lock(10 * kUs)) continue;
        run.until(run.t() + k * 10 * kNs + 5 * kNs, [] { return false; });
        run.pll.set_f_offset(20e6);
        if (!run.until(run.t() + 5 * kUs, [&] { return !run.pll.lock(); })) continue;
        ++dropped_all;
        // the clk edge where fll_en last fell: the handover that starts acquisition
        bool fll = run.pll.controls().fll_en;
        double t_hand = -1;
        bool relock = run.until(run.t() + 15 * kUs, [&] { return run.pll.lock() || run.pll.cal_fail(); }, [&] {
            bool now = run.pll.controls().fll_en;
            if (fll && !now) t_hand = run.last_edge;
            fll = now;
        }) && run.pll.lock();
        if (!relock || t_hand < 0) continue;
        ++relocked_all;
        double gap = (run.pll.t_lock_rise() - t_hand) / kUs;
        least_us = std::min(least_us, gap);
        if (gap < (2 * kWin - 5 * kNs) / kUs) {
            ++bad;
            which += fmt(" +%.0f (%.3f us)", k, gap);
        }
    }
    r.check(dropped_all == 64, fmt("lock drops after the offset (%.0f of 64)", dropped_all));
    r.check(relocked_all == 64, fmt("lock again with the offset held (%.0f of 64)", relocked_all));
    r.check(bad == 0, fmt("lock declared no sooner than two windows after handover (%.0f of 64 sooner; least %.3f us)",
                          bad, least_us) + which);
    return r;
}

// E8: the tracking threshold measured on chip in DAC codes during the cold trim, the register
// left at reset; warming as trim_warming
Result trk_corner(const std::string& dir, const char* set, double& worst, bool expect_fail = false) {
    Result r;
    Params p = load(dir, set);
    const double n = p.trim_step * p.cmp_slope / p.dac_step;
    Run run(p);
    bool locked = run.wait_lock(10 * kUs);
    r.check(locked, "lock");
    bool trimmed = run.until(run.t() + 10 * kUs, [&] {
        return ((run.status() >> 3) & 1) && !run.pll.controls().cmp_inv; });
    r.check(trimmed, "cold trim and threshold measurement done");
    int thr = run.reg(THR);
    if (expect_fail) {
        run.until(run.t() + 4 * kUs, [] { return false; });
        int why = (run.reg(SEARCH) >> 5) & 7, st = run.status(), code = run.pll.trim();
        r.check(run.pll.cal_fail() && (why == 5 || why == 6),
                fmt("a DAC search on code 0 or 31 is a failure: cal_fail, why_fail 5 (measurement) or 6"
                    " (tracking) (why_fail %.0f)", why));
        r.check(run.pll.lock(), "lock stays");
        run.until(run.t() + 10 * kUs, [] { return false; });
        if (why == 5)
            r.check(((st >> 4) & 1) && run.pll.trim() == code,
                    fmt("no threshold: trim_fail, the trim holds its cold code (%.0f)", run.pll.trim()));
        else {
            int dp = run.reg(DACP), dc = run.reg(DACC);
            r.check(dp == 0 || dp == 31 || dc == 0 || dc == 31,
                    fmt("a tracking search reads an end code (plain %.0f, chopped %.0f)", dp, dc));
        }
        worst = 0;
        return r;
    }
    r.check(thr >= int(std::floor(n)) + 1 && thr <= int(std::ceil(n)) + 1,
            fmt("threshold in use one above the measured step, %.2f codes a trim step (register 0x5 reads %.0f)", n, thr));
    int code0 = run.pll.trim(), moves = 0, back = 0, last = code0, dir_ = 0;
    double e0 = run.pll.iq_err_deg();
    worst = std::fabs(e0);
    double off = 0;
    auto watch = [&] {
        worst = std::max(worst, std::fabs(run.pll.iq_err_deg()));
        int c = run.pll.trim();
        if (c != last) {
            int d = c > last ? 1 : -1;
            ++moves;
            if (dir_ != 0 && d != dir_) ++back;
            dir_ = d;
            last = c;
        }
    };
    auto follow = [&](double v_target, double t_max) {
        return run.until(t_max, [&] { return run.pll.vctl() >= v_target; }, [&] {
            off -= 0.2e6;
            run.pll.set_f_offset(off);
            watch();
        });
    };
    bool at07 = follow(0.70, run.t() + 30 * kUs);
    run.until(run.t() + 15 * kUs, [] { return false; }, watch);
    int code07 = run.pll.trim();
    bool at09 = follow(0.90, run.t() + 30 * kUs);
    run.until(run.t() + 15 * kUs, [] { return false; }, watch);
    r.check(at07 && at09, fmt("vctl moved to 0.70 and 0.90 V (now %.3f V)", run.pll.vctl()));
    r.check(run.pll.lock() && !run.pll.lol() && !run.pll.cal_fail(), "lock held, no lol, no cal_fail");
    r.check(worst <= 2.0, fmt("I/Q error within 2 degrees over the run (worst %.2f; cold %.2f)", worst, e0));
    r.check(back == 0, fmt("the trim never steps back (%.0f moves, %.0f back)", moves, back));
    r.notes.push_back(fmt("     trim code cold / at 0.7 V / at 0.9 V: %.0f / %.0f / %.0f", code0, code07, run.pll.trim()));
    return r;
}

// E9: the reference stops after lock, the oscillator drifts 9% slow; then it returns
Result clk_stop(const std::string& dir, double& lost_us) {
    Result r;
    Run run(load(dir, "typ"));
    bool locked = run.wait_lock(10 * kUs);
    r.check(locked, "lock before the reference stops");
    run.until(run.t() + 2 * kUs, [] { return false; });
    double t0 = run.t();
    run.pll.set_ref_on(false);
    run.pll.set_f_offset(-0.09 * run.p.f_ref * run.p.n_div);
    bool gone = run.until(t0 + 20 * kUs, [&] { return !run.pll.lock() && run.pll.lol(); });
    lost_us = gone ? (run.t() - t0) / kUs : -1;
    run.until(t0 + 20 * kUs, [] { return false; });
    r.check(gone && lost_us <= 1.0, fmt("lock cleared and lol set within 1 us of the stop (%.3f us)", lost_us));
    r.check(!run.pll.lock() && run.pll.lol(), "still so 20 us after the stop");
    run.pll.set_f_offset(0);
    run.pll.set_ref_on(true);
    double t1 = run.t();
    bool relock = run.until(t1 + 12 * kUs, [&] { return run.pll.lock() || run.pll.cal_fail(); }) && run.pll.lock();
    r.check(relock, fmt("lock again within 12 us of the reference's return (%.2f us)", (run.t() - t1) / kUs));
    return r;
}

Result registers(const std::string& dir) {
    Result r;
    Run run(load(dir, "typ"));
    run.until(0.1 * kUs, [] { return false; });
    r.check(run.reg(TRIM) == 8 && run.reg(GAIN) == 1 && run.reg(OVR) == 0 && run.reg(ENA) == 0,
            "reset values: trim 8, gain 1, no override");
    bool rw = true;
    for (auto [a, v] : std::vector<std::pair<int, int>>{{BAND, 5}, {TRIM, 3}, {GAIN, 2}, {ENA, 0x55}, {THR, 7}}) {
        run.pll.reg_write(a, v);
        rw = rw && run.reg(a) == v;
    }
    r.check(rw, "band, trim, gain, enables, threshold write and read back");
    r.check(run.pll.controls().gain == 2, "gain drives its output");
    run.pll.reg_write(GAIN, 1);
    run.pll.reg_write(THR, trk_thr(run.p));
    bool locked = run.wait_lock(10 * kUs);
    r.check(locked, "lock with registers written and no override");
    int cnt = run.reg(COUNT);
    r.check(cnt >= 63 && cnt <= 65, fmt("count register reads 64 +/- 1 in lock (%.0f)", cnt));
    int st = run.reg(STATE) & 15;
    r.check(st == S_TRIM || st == S_TRACK || st == S_MEAS,
            fmt("state register reads trim, threshold measurement or track (%.0f)", st));
    int band = run.pll.band();
    run.pll.reg_write(BAND, (band + 4) & 7);
    run.pll.reg_write(TRIM, 13);
    run.pll.reg_write(OVR, 0x03);
    run.until(run.t() + 0.1 * kUs, [] { return false; });
    r.check(run.pll.band() == ((band + 4) & 7) && run.pll.trim() == 13, "band and trim overrides drive the outputs");
    bool lost = run.until(run.t() + 3 * kUs, [&] { return run.pll.lol(); });
    r.check(lost && !run.pll.lock(), "a band four codes away drops lock and sets lol");
    run.pll.reg_write(OVR, 0x00);
    run.pll.reg_write(ENA, 0x60);
    run.pll.reg_write(OVR, 0x0c);
    run.until(run.t() + 0.1 * kUs, [] { return false; });
    const auto& c = run.pll.controls();
    r.check(c.bias_en && c.osc_en && !c.pre && !c.fll_en && !c.ss_en && !c.cmp_en, "enable override drives the enables");
    int s0 = run.reg(STATE);
    run.until(run.t() + 2 * kUs, [] { return false; });
    r.check(run.reg(STATE) == s0, "hold freezes the sequencer");
    run.pll.reg_write(OVR, 0x40);
    run.until(run.t() + 0.1 * kUs, [] { return false; });
    r.check(!run.pll.lol(), "writing bit 6 clears lol");
    run.pll.reg_write(OVR, 0x80);
    double t0 = run.t();
    run.until(t0 + 0.1 * kUs, [] { return false; });
    bool relock = run.until(t0 + 10 * kUs, [&] { return run.pll.lock(); });
    r.check(relock, fmt("writing bit 7 restarts the sequence, which locks again (%.2f us)", (run.t() - t0) / kUs));
    return r;
}

// E7, E10: the Icarus reset test's output (tb/reset_tb.sv): every output after every clk edge
Result reset_test(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw std::runtime_error("no reset test output: " + path);
    std::map<std::string, std::string> v;
    std::string line;
    while (std::getline(f, line)) {
        auto eq = line.find(" = ");
        if (eq != std::string::npos) v[line.substr(0, eq)] = line.substr(eq + 3);
    }
    for (const char* k : {"reset_edges", "reset_x", "reset_wrong", "reset_cover_missing"})
        if (!v.count(k)) throw std::runtime_error(std::string("the reset test printed no ") + k);
    Result r;
    int edges = std::stoi(v["reset_edges"]);
    r.check(std::stoi(v["reset_x"]) == 0,
            "no output unknown after any clk edge (" + v["reset_edges"] + " edges; ports " + v["reset_x_ports"] + ")");
    r.check(std::stoi(v["reset_wrong"]) == 0,
            "in reset: enables 0, gain x1, trim 8, DAC 16, band 0, flags and rdata 0 (ports off: " +
            v["reset_wrong_ports"] + ")");
    r.check(std::stoi(v["reset_cover_missing"]) == 0 && edges > 0,
            "the run passed acquisition, cold trim, measurement, tracking and a loss of lock");
    return r;
}

// Listed misses: "case reason..." a line; a listed case still runs and prints, and passing it is a
// failure until its line goes.
std::map<std::string, std::string> listed_misses(const std::string& path) {
    std::map<std::string, std::string> out;
    std::ifstream f(path);
    if (!f) throw std::runtime_error("can't read " + path);
    std::string line;
    while (std::getline(f, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream in(line);
        std::string name, reason;
        in >> name;
        std::getline(in >> std::ws, reason);
        if (reason.empty()) throw std::runtime_error(path + ": '" + name + "' gives no reason");
        out[name] = reason;
    }
    return out;
}

}  // namespace

int main(int argc, char** argv) {
    std::string dir = argc > 1 ? argv[1] : "tests/cases";
    std::string reset_out = argc > 2 ? argv[2] : "build/logic/reset_bench.txt";
    int failures = 0, cases = 0, crashed = 0, listed = 0;
    auto misses = listed_misses(dir + "/logic_misses.txt");
    double lock_us = 0, drop_us = 0, c20_us = 0, worst = 0, worst_big = 0, r9_wander = 0;
    double relock_least_us = 0, clk_lost_us = 0;
    int restart_bad = 0, lol_bad = 0;
    std::map<std::string, double> trk_worst;
    auto trk = [&](const char* set) { return trk_corner(dir, set, trk_worst[set]); };
    std::vector<std::pair<std::string, std::function<Result()>>> list = {
        {"normal_lock", [&] { return normal_lock(dir, lock_us); }},
        {"unreachable_low", [&] { return unreachable(dir, "unreach_low"); }},
        {"unreachable_high", [&] { return unreachable(dir, "unreach_high"); }},
        {"offset_20mhz_after_handover", [&] { return offset_after_handover(dir, drop_us); }},
        {"divider_delay_drift_300ps", [&] { return div_drift(dir); }},
        {"pfd_error_200_300ps_r9", [&] { return r9(dir, r9_wander); }},
        {"adjacent_bands_6g21_6g335", [&] { return adjacent(dir); }},
        {"trim_warming_typ", [&] { return trim_warming(dir, "typ", worst); }},
        {"trim_warming_10deg_per_v", [&] { return trim_warming(dir, "trim", worst_big); }},
        {"trim_end_code", [&] { return trim_end(dir); }},
        {"band_boundary_r7", [&] { return boundary(dir); }},
        {"fll_pulses_near_top_r11", [&] { return r11(dir, "r11", 0.72); }},
        {"fll_pulses_near_rail_r11", [&] { return r11(dir, "r11_rail", 0.88); }},
        {"c20_rail_retry_slow", [&] { return c20(dir, c20_us); }},
        {"registers", [&] { return registers(dir); }},
        {"restart_64_offsets_e6", [&] { return restart_offsets(dir, restart_bad); }},
        {"lol_64_phases_e6", [&] { return lol_phases(dir, lol_bad, relock_least_us); }},
        {"track_threshold_typ_lo_e8", [&] { return trk("trk_typ_lo"); }},
        {"track_threshold_typ_hi_e8", [&] { return trk("trk_typ_hi"); }},
        {"track_threshold_slow_lo_e8", [&] { return trk("trk_slow_lo"); }},
        {"track_threshold_slow_hi_e8", [&] { return trk("trk_slow_hi"); }},
        {"track_threshold_fast_lo_e8", [&] { return trk("trk_fast_lo"); }},
        {"track_threshold_fast_hi_e8", [&] { return trk("trk_fast_hi"); }},
        {"track_threshold_4_codes_e8", [&] { return trk("trk_n4"); }},
        {"track_threshold_12_codes_e8", [&] { return trk("trk_n12"); }},
        {"track_dac_end_code_e8", [&] { return trk_corner(dir, "trk_dac_end", trk_worst["trk_dac_end"], true); }},
        {"track_measure_end_code_e8", [&] { return trk_corner(dir, "trk_meas_end", trk_worst["trk_meas_end"], true); }},
        {"clk_stopped_e9", [&] { return clk_stop(dir, clk_lost_us); }},
        {"reset_test_e7_e10", [&] { return reset_test(reset_out); }},
    };
    for (auto& [name, fn] : list) {
        try {
            Result r = fn();
            ++cases;
            auto m = misses.find(name);
            if (m == misses.end()) {
                failures += r.misses;
                std::printf("case %s: %s (%d checks, %d missed)\n", name.c_str(), r.misses ? "MISS" : "pass",
                            r.checks, r.misses);
            } else if (r.misses) {
                ++listed;
                std::printf("case %s: MISS, listed (%d checks, %d missed): %s\n", name.c_str(), r.checks,
                            r.misses, m->second.c_str());
            } else {
                ++failures;
                std::printf("case %s: pass, but listed as a miss in logic_misses.txt: take its line out\n",
                            name.c_str());
            }
            for (auto& n : r.notes) std::printf("  %s\n", n.c_str());
        } catch (const std::exception& e) {
            ++crashed;
            std::printf("case %s: CRASH %s\n", name.c_str(), e.what());
        }
        std::fflush(stdout);
    }
    std::printf("lock_us_typ = %.3f\n", lock_us);
    std::printf("lol_after_offset_us = %.3f\n", drop_us);
    std::printf("lock_us_c20 = %.3f\n", c20_us);
    std::printf("wander_r9_ps = %.3f\n", r9_wander);
    std::printf("iq_worst_deg_typ = %.3f\n", worst);
    std::printf("iq_worst_deg_10deg_per_v = %.3f\n", worst_big);
    std::printf("restart_offsets_missed = %d\n", restart_bad);
    std::printf("lol_phases_early_lock = %d\n", lol_bad);
    std::printf("relock_least_us = %.3f\n", relock_least_us);
    std::printf("clk_lost_us = %.3f\n", clk_lost_us);
    for (auto& [set, w] : trk_worst)
        if (set != "trk_dac_end" && set != "trk_meas_end") std::printf("iq_worst_deg_%s = %.3f\n", set.c_str(), w);
    for (auto& [name, reason] : misses)
        if (std::none_of(list.begin(), list.end(), [&](auto& c) { return c.first == name; })) {
            ++failures;
            std::printf("logic_misses.txt lists '%s', which is no case\n", name.c_str());
        }
    std::printf("listed_misses = %d\n", listed);
    std::printf("failures = %d\n", failures + crashed);
    std::printf("cases = %d\n", cases);
    std::printf("logic: figures from the loop model (model/) around the Verilated fortiq_ctrl\n");
    return crashed ? 2 : 0;
}
