#include "pll.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "Vfortiq_ctrl.h"
#include "verilated.h"

namespace fortiq {

namespace {

enum Kind { REF_RISE, REF_FALL, HOLD_END, DIV32_RISE, CKCNT_EDGE, UP_PASS, DN_PASS };

constexpr double kPi = 3.14159265358979323846;

double wrap_half(double x) { return x - std::floor(x + 0.5); }

}  // namespace

Pll::Pll(const Params& p) : p_(p), ctrl_(std::make_unique<Vfortiq_ctrl>()) {
    lf_.r = p.r_lf;
    lf_.c1 = p.c1_lf;
    lf_.c2 = p.c2_lf;
    lf_.set(p.v_pre, p.v_pre);
    div_delay_ = p.div_delay;
    for (int b = 0; b < 8; ++b) bands_[b] = Tuning::fit(p.vctl_pts, p.f_band[b]);
    tune_ = bands_[0];
    const double T = 1 / p.f_ref;
    q_.push({0.0, REF_RISE, 0});
    q_.push({T / 2, REF_FALL, 0});

    auto& c = *ctrl_;
    c.clk = 0;
    c.rst_n = 0;
    c.ckcnt = 0;
    c.rail_hi = c.rail_lo = c.inner_hi = c.inner_lo = 0;
    c.slip = 0;
    c.pe = 0;
    c.addr = 0;
    c.wdata = 0;
    c.we = 0;
    c.eval();
    read_outputs();
}

Pll::~Pll() { ctrl_->final(); }

double Pll::vctl() const { return forced_ ? v_forced_ : lf_.v2(); }
double Pll::vc1() const { return forced_ ? v_forced_ : lf_.v1(); }
bool Pll::osc_on() const { return ctl_.bias_en && ctl_.osc_en; }
double Pll::f_osc() const { return osc_on() ? tune_.f(vctl()) + f_offset_ + kick_ : 0.0; }

double Pll::iq_err_deg() const {
    return p_.iq_raw + p_.iq_dvctl * (vctl() - p_.v_pre) + p_.trim_step * (ctl_.trim - 8);
}

bool Pll::filter_held() const { return forced_ || ctl_.pre; }

void Pll::force_vctl(double v) {
    forced_ = true;
    v_forced_ = v;
}

void Pll::release_vctl() {
    if (forced_) lf_.set(v_forced_, v_forced_);
    forced_ = false;
}

void Pll::set_linear_tuning(double v0, double f0) {
    linear_ = true;
    lin_ = Tuning{f0 - p_.kvco_lock * v0, p_.kvco_lock, 0};
    tune_ = lin_;
}

void Pll::preset(double v, double phase_err_s) {
    lf_.set(v, v);
    held_on_ = false;
    i_ss_ = 0;
    kick_ = 0;
    cycle_t_ = -1;
    const double T = 1 / p_.f_ref;
    double t_hold = std::ceil(t_ / T - 1e-12) * T;
    if (t_hold <= t_) t_hold += T;
    // stable crossing phase_err_s from the hold; f constant until then (no pump current)
    double f = tune_.f(v) + f_offset_;
    theta_ = wrap_half(-phase_err_s * f - f * (t_hold - t_));
    if (theta_ < 0) theta_ += 1;
}

void Pll::set_rst_n(bool on) {
    rst_n_ = on;
    if (!on) {
        ctrl_->rst_n = 0;
        ctrl_->eval();
        read_outputs();
    }
}

void Pll::reg_write(int addr, int data) { writes_.emplace_back(addr, data); }

int Pll::reg_read(int addr) {
    read_addr_ = addr;
    const double T = 1 / p_.f_ref;
    // the read register loads on one rising edge of clk, then holds
    double t_end = t_ + 4 * T + 1e-12;
    run_until(t_end);
    read_addr_ = -1;
    return ctrl_->rdata;
}

double Pll::i_filter() const {
    double i = 0;
    if (held_on_) i += i_ss_;
    if (ctl_.fll_en && osc_on()) {
        if (up_out_) i += p_.i_fll_up;
        if (dn_out_) i -= p_.i_fll_dn;
    }
    // pump compliance: vctl stays between the rails (vdd = 2 v_pre)
    double v = lf_.v2();
    if ((v >= 2 * p_.v_pre && i > 0) || (v <= 0 && i < 0)) i = 0;
    return i;
}

Filter::Path Pll::path(double i) const {
    if (filter_held()) return {vctl(), 0, 0, lf_.tau()};
    return lf_.path(i);
}

void Pll::advance_analog(double dt) {
    if (dt <= 0) return;
    double i = i_filter();
    if (osc_on()) theta_ += tune_.integral(path(i), dt) + (f_offset_ + kick_) * dt;
    if (!filter_held()) lf_.advance(i, dt);
}

// time of the next stable crossing (theta reaching 1) before t_limit, else infinity
double Pll::next_crossing(double t_limit) const {
    if (!osc_on()) return std::numeric_limits<double>::infinity();
    Filter::Path pa = path(i_filter());
    const double fa = f_offset_ + kick_;
    auto g = [&](double s) { return theta_ + tune_.integral(pa, s) + fa * s - 1.0; };
    double S = t_limit - t_;
    if (S <= 0 || g(S) < 0) return std::numeric_limits<double>::infinity();
    double lo = 0, hi = S;
    double f0 = tune_.f(path_v(pa, 0)) + fa;
    double s = std::clamp((1.0 - theta_) / std::max(f0, 1.0), lo, hi);
    for (int it = 0; it < 60; ++it) {
        double gs = g(s);
        if (gs < 0) lo = s; else hi = s;
        double fs = tune_.f(path_v(pa, s)) + fa;
        double sn = s - gs / fs;
        if (!(sn > lo && sn < hi)) sn = (lo + hi) / 2;
        if (std::fabs(sn - s) < 1e-19 || hi - lo < 1e-19) { s = sn; break; }
        s = sn;
    }
    return t_ + s;
}

void Pll::run_until(double t_end) {
    while (t_ < t_end) {
        double t_ev = q_.top().t;
        double t_lim = std::min(t_ev, t_end);
        double t_c = next_crossing(t_lim);
        if (t_c <= t_lim) {
            advance_analog(t_c - t_);
            t_ = t_c;
            theta_ = 0;
            on_osc_rise();
            continue;
        }
        advance_analog(t_lim - t_);
        t_ = t_lim;
        if (t_lim < t_ev) break;
        Event e = q_.top();
        q_.pop();
        switch (e.kind) {
            case REF_RISE: on_ref_rise(); break;
            case REF_FALL: on_ref_fall(); break;
            case HOLD_END:
                held_on_ = false;
                i_ss_ = 0;
                break;
            case DIV32_RISE:
                if (e.tag == div_gen_) on_div32_rise();
                break;
            case CKCNT_EDGE:
                if (e.tag == div_gen_) {
                    ckcnt_ = !ckcnt_;
                    ctrl_->ckcnt = ckcnt_;
                    ctrl_->eval();
                    read_outputs();
                }
                break;
            case UP_PASS:
                if (e.tag == pfd_gen_ && up_ && !dn_) up_out_ = true;
                break;
            case DN_PASS:
                if (e.tag == pfd_gen_ && dn_ && !up_) dn_out_ = true;
                break;
        }
    }
}

void Pll::on_osc_rise() {
    ++n_rise_;
    // cleared divider chain: div32 rises at n/2 + n k, ckcnt (osc/2n) toggles every n cycles
    const long n = p_.n_div;
    if (n_rise_ % n == n / 2) q_.push({t_ + div_delay_, DIV32_RISE, div_gen_});
    if (n_rise_ % n == 0) q_.push({t_ + div_delay_, CKCNT_EDGE, div_gen_});
    if (cycle_t_ >= 0) {
        const double P = 1 / (p_.f_ref * p_.n_div);
        double w = std::fmod(t_ - cycle_t_, P);
        if (cycle_n_ == 0) cycle_w0_ = w;
        w += P * std::round((cycle_w0_ - w) / P);
        cycle_sum_ += w;
        ++cycle_n_;
    }
}

void Pll::on_ref_rise() {
    const double T = 1 / p_.f_ref;
    q_.push({t_ + T, REF_RISE, 0});
    if (!ref_on_) return;

    if (on_ref && cycle_t_ >= 0 && cycle_n_ > 0) on_ref(cycle_t_, cycle_err_, cycle_sum_ / cycle_n_);

    // sampler holds: dv = ad sin(phase error); the stable crossing is where the pump retards an
    // early oscillator, so the current's sign follows Kvco's
    double x = wrap_half(theta_);
    if (osc_on()) {
        t_ref_last_ = t_;
        phase_err_ = -x / f_osc();
        // the samplers' edges at this hold move the oscillator by a frequency over the cycle
        const double w = 2 * kPi * phase_err_ * p_.f_ref * p_.n_div;
        kick_ = p_.kick_f0 + p_.kick_fc * std::cos(w) + p_.kick_fs * std::sin(w);
    }
    cycle_t_ = t_;
    cycle_err_ = phase_err_;
    cycle_sum_ = 0;
    cycle_n_ = 0;
    if (ctl_.ss_en && osc_on()) {
        double dv = p_.ad * std::sin(2 * kPi * x);
        double sigma = p_.kvco_lock > 0 ? 1.0 : -1.0;
        // ss_pump has no gain input: the logic's gain code reaches no circuit
        i_ss_ = -sigma * p_.gm_ss * dv / 2 + p_.q_ss0 / (p_.hold_frac * T);
        held_on_ = true;
        q_.push({t_ + p_.hold_frac * T, HOLD_END, 0});
    }

    // pfd: ref sets up
    up_ = true;
    if (dn_) pfd_reset();
    else q_.push({t_ + p_.dead_zone, UP_PASS, pfd_gen_});
}

void Pll::on_div32_rise() {
    dn_ = true;
    if (up_) pfd_reset();
    else q_.push({t_ + p_.dead_zone, DN_PASS, pfd_gen_});
}

void Pll::pfd_reset() {
    up_ = dn_ = up_out_ = dn_out_ = false;
    ++pfd_gen_;
}

void Pll::on_ref_fall() {
    const double T = 1 / p_.f_ref;
    q_.push({t_ + T, REF_FALL, 0});
    if (!ref_on_) return;
    clk_ = !clk_;
    if (clk_) on_clk_rise();
    else {
        ctrl_->clk = 0;
        ctrl_->eval();
        read_outputs();
    }
}

void Pll::on_clk_rise() {
    auto& c = *ctrl_;
    double v1 = vc1();
    c.rail_hi = v1 > p_.rail_hi;
    c.rail_lo = v1 < p_.rail_lo;
    c.inner_hi = v1 > p_.inner_hi;
    c.inner_lo = v1 < p_.inner_lo;
    c.slip = up_ || dn_;
    c.pe = pe_;
    c.rst_n = rst_n_;

    bus_ = Bus{};
    if (!writes_.empty()) {
        bus_.addr = writes_.front().first;
        bus_.wdata = writes_.front().second;
        bus_.we = true;
        writes_.erase(writes_.begin());
    } else if (read_addr_ >= 0) {
        bus_.addr = read_addr_;
    }
    if (clk_hook_) clk_hook_(bus_);
    c.addr = bus_.addr & 0xf;
    c.wdata = bus_.wdata & 0xff;
    c.we = bus_.we;

    // latched comparator: decides on this edge from the trim set after the last one
    bool decision = false;
    if (ctl_.cmp_en && ctl_.bias_en) {
        double e = iq_err_deg();
        double vin = p_.cmp_slope * (ctl_.cmp_inv ? -e : e) + p_.cmp_offset + p_.dac_step * (ctl_.dac - 16);
        decision = vin > 0;
    }

    c.clk = 1;
    c.eval();
    bus_.rdata = c.rdata;
    read_outputs();
    pe_ = decision;
}

void Pll::read_outputs() {
    const auto& c = *ctrl_;
    Controls n;
    n.bias_en = c.bias_en;
    n.osc_en = c.osc_en;
    n.pre = c.pre;
    n.fll_en = c.fll_en;
    n.ss_en = c.ss_en;
    n.band = c.band;
    n.gain = c.gain;
    n.trim = c.trim;
    n.dac = c.dac;
    n.cmp_en = c.cmp_en;
    n.cmp_inv = c.cmp_inv;
    n.lock = c.lock;
    n.lol = c.lol;
    n.cal_fail = c.cal_fail;
    if (hold_) {
        held_.lock = n.lock;
        held_.lol = n.lol;
        held_.cal_fail = n.cal_fail;
        n = held_;
    }
    set_controls(n);
}

void Pll::set_controls(const Controls& n) {
    bool was_on = osc_on();
    if (n.lock && !ctl_.lock) t_lock_rise_ = t_;
    ctl_ = n;
    if (!linear_) tune_ = bands_[ctl_.band & 7];
    if (ctl_.pre) lf_.set(p_.v_pre, p_.v_pre);
    if (was_on && !osc_on()) {
        // divider chain cleared while the oscillator is off
        n_rise_ = div_phase_;
        ++div_gen_;
        if (ckcnt_) {
            ckcnt_ = false;
            ctrl_->ckcnt = 0;
            ctrl_->eval();
        }
    }
}

LockRun cold_start(const Params& p, double hold, double limit, double t_release,
                   const std::function<void(const Pll&)>& every_10ns) {
    Pll pll(p);
    pll.run_until(t_release);
    pll.set_rst_n(true);
    LockRun r;
    bool was = false;
    double t_rise = 0;
    const double dt = 10e-9;
    for (double t = t_release + dt; t < t_release + limit + hold; t += dt) {
        pll.run_until(t);
        if (every_10ns) every_10ns(pll);
        bool now = pll.lock();
        if (now && !was) t_rise = pll.t_lock_rise();
        was = now;
        if (now && pll.t() - t_rise >= hold) {
            r.locked = true;
            r.t_lock = t_rise - t_release;
            break;
        }
        if (!now && (pll.cal_fail() || pll.t() > t_release + limit)) break;
    }
    r.band = pll.band();
    r.vctl = pll.vctl();
    r.cal_fail = pll.cal_fail();
    return r;
}

std::vector<StepPoint> step_response(const Params& p, int band, double vctl, double step_s, int cycles,
                                     double f_preset) {
    Pll pll(p);
    pll.run_until(20e-9);
    pll.set_rst_n(true);
    pll.run_until(60e-9);
    // logic held: band and enables overridden (bias, osc, ss, comparator), sequencer on hold
    pll.reg_write(1, band);
    pll.reg_write(4, 0x66);
    pll.reg_write(0, 0x0d);
    pll.run_until(120e-9);
    const Controls& c = pll.controls();
    if (!(c.bias_en && c.osc_en && c.ss_en && !c.fll_en && !c.pre && c.band == band))
        throw std::runtime_error("step: the register override did not hold the logic in lock");
    const double P = 1 / (p.f_ref * p.n_div), T = 1 / p.f_ref;
    const double f0 = f_preset > 0 ? f_preset : p.f_ref * p.n_div;
    pll.set_linear_tuning(vctl, f0);
    // the lock point: where the held difference's current cancels the pump's offset q_ss0; the
    // step is taken from there, as the transistor record's from its final phase
    const double s = (p.kvco_lock > 0 ? 1.0 : -1.0) * 2 * p.q_ss0 / (p.hold_frac * T) /
                     (p.gm_ss * p.ad);
    if (std::fabs(s) >= 1) throw std::runtime_error("step: q_ss0 exceeds the detector's reach: no lock point");
    pll.preset(vctl, step_s - std::asin(s) / (2 * kPi) / f0);

    std::vector<StepPoint> rec;
    double t0 = -1, prev = 0;
    // first cycle in [-P/2, P/2), later ones unwrapped across cycles
    pll.on_ref = [&](double t_ref, double at_hold, double w) {
        if (int(rec.size()) >= cycles) return;
        double ph;
        if (t0 < 0) {
            t0 = t_ref;
            ph = w - P * std::floor(w / P + 0.5);
        } else {
            ph = w + P * std::round((prev - w) / P);
        }
        prev = ph;
        rec.push_back({t_ref - t0, at_hold, ph});
    };
    pll.run_until(pll.t() + (cycles + 3) * T);
    if (int(rec.size()) < cycles) throw std::runtime_error("step: fewer reference edges than asked");
    return rec;
}

}  // namespace fortiq
