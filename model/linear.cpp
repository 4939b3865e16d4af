#include "linear.hpp"

#include <cmath>

#include "analog.hpp"

namespace fortiq {

namespace {

constexpr double kPi = 3.14159265358979323846;

struct State {
    double q, u, theta;
};

// one interval of length s at current i: the event model's closed forms, with the tuning
// linearised to f = kvco_lock v about the lock point
State propagate(const Filter& proto, double kvco, State x, double i, double s) {
    Filter lf = proto;
    lf.q = x.q;
    lf.u = x.u;
    Tuning lin{0, kvco, 0};
    double dtheta = lin.integral(lf.path(i), s);
    lf.advance(i, s);
    return {lf.q, lf.u, x.theta + dtheta};
}

}  // namespace

SampledLoop::SampledLoop(const Params& p, double gain) {
    T = 1 / p.f_ref;
    f_osc = p.f_ref * p.n_div;
    Filter lf;
    lf.r = p.r_lf;
    lf.c1 = p.c1_lf;
    lf.c2 = p.c2_lf;
    double th = p.hold_frac * T;
    auto period = [&](State x, double i) {
        x = propagate(lf, p.kvco_lock, x, i, th);
        return propagate(lf, p.kvco_lock, x, 0, T - th);
    };
    for (int j = 0; j < 3; ++j) {
        State e{j == 0 ? 1.0 : 0.0, j == 1 ? 1.0 : 0.0, j == 2 ? 1.0 : 0.0};
        State y = period(e, 0);
        a[0][j] = y.q;
        a[1][j] = y.u;
        a[2][j] = y.theta;
    }
    State y = period({0, 0, 0}, 1.0);
    b[0] = y.q;
    b[1] = y.u;
    b[2] = y.theta;
    // i = -sigma gm ad sin(2 pi x)/2 ~ -k x with sigma = sign(Kvco), x in cycles
    double sigma = p.kvco_lock > 0 ? 1.0 : -1.0;
    k = sigma * gain * p.gm_ss * p.ad / 2 * 2 * kPi;
}

// x[n+1] = (A - k b c') x[n] + k b r[n], y = c' x, c' = (0 0 1): H = c'(zI - Acl)^-1 b k
cplx SampledLoop::h(double f) const {
    cplx z = std::polar(1.0, 2 * kPi * f * T);
    cplx m[3][4];
    for (int i = 0; i < 3; ++i) {
        for (int j = 0; j < 3; ++j) m[i][j] = -(a[i][j] - (j == 2 ? k * b[i] : 0.0));
        m[i][i] += z;
        m[i][3] = k * b[i];
    }
    for (int c = 0; c < 3; ++c) {
        int piv = c;
        for (int i = c + 1; i < 3; ++i)
            if (std::abs(m[i][c]) > std::abs(m[piv][c])) piv = i;
        for (int j = 0; j < 4; ++j) std::swap(m[c][j], m[piv][j]);
        for (int i = 0; i < 3; ++i) {
            if (i == c) continue;
            cplx g = m[i][c] / m[c][c];
            for (int j = 0; j < 4; ++j) m[i][j] -= g * m[c][j];
        }
    }
    return m[2][3] / m[2][2];
}

LoopFigures loop_figures(const Params& p, double gain) {
    SampledLoop L(p, gain);
    double f_nyq = p.f_ref / 2;
    double peak = 0, bw = f_nyq;
    double f_prev = 0;
    bool found = false;
    const int n = 4000;
    for (int i = 0; i <= n; ++i) {
        double f = 1e3 * std::pow(f_nyq / 1e3, double(i) / n);
        double m = std::abs(L.h(f));
        peak = std::max(peak, m);
        if (!found && m < 1 / std::sqrt(2.0) && i > 0) {
            double lo = f_prev, hi = f;
            for (int it = 0; it < 60; ++it) {
                double mid = std::sqrt(lo * hi);
                if (std::abs(L.h(mid)) < 1 / std::sqrt(2.0)) hi = mid; else lo = mid;
            }
            bw = std::sqrt(lo * hi);
            found = true;
        }
        f_prev = f;
    }
    double kpd_avg = std::fabs(gain * p.gm_ss * p.ad / 2) * p.hold_frac;
    auto open_loop = [&](double f) {
        cplx h = L.h(f);
        return h / (1.0 - h);
    };
    double fc = NAN, pm = NAN;
    for (int i = 1; i <= n; ++i) {
        double f0 = 1e3 * std::pow(f_nyq / 1e3, double(i - 1) / n), f1 = 1e3 * std::pow(f_nyq / 1e3, double(i) / n);
        if (std::abs(open_loop(f0)) >= 1 && std::abs(open_loop(f1)) < 1) {
            double lo = f0, hi = f1;
            for (int it = 0; it < 60; ++it) {
                double mid = std::sqrt(lo * hi);
                if (std::abs(open_loop(mid)) >= 1) lo = mid; else hi = mid;
            }
            fc = std::sqrt(lo * hi);
            pm = 180 + std::arg(open_loop(fc)) * 180 / kPi;
            break;
        }
    }
    return {found ? bw : NAN, 20 * std::log10(peak), kpd_avg, fc, pm};
}

double spectrum_at(const std::vector<double>& fs, const std::vector<double>& s, double f) {
    if (f <= fs.front()) return s.front();
    if (f >= fs.back()) return s.back();
    size_t i = 1;
    while (fs[i] < f) ++i;
    double a = s[i - 1], b = s[i];
    double x = std::log(f / fs[i - 1]) / std::log(fs[i] / fs[i - 1]);
    if (a <= 0 || b <= 0) return a + (b - a) * x;
    return a * std::pow(b / a, x);
}

// the oscillator's own noise and the tuning path's (at vctl, through 2 pi Kvco / s) are shaped
// by 1 - H; a current at the filter input reaches the phase through G = Z 2 pi Kvco / s and
// 1 - H; the filter's open-circuit noise at vctl as the tuning path's
std::vector<NoisePoint> phase_noise(const Params& p, double f_lo, double f_hi, int n) {
    SampledLoop L(p);
    std::vector<NoisePoint> out;
    double ct = p.c1_lf + p.c2_lf, cs = p.c1_lf * p.c2_lf / ct;
    double kvco_rad = 2 * kPi * p.kvco_lock;
    for (int i = 0; i < n; ++i) {
        double f = f_lo * std::pow(f_hi / f_lo, n == 1 ? 0.0 : double(i) / (n - 1));
        cplx s(0, 2 * kPi * f);
        cplx h = L.h(f), e = 1.0 - h;
        cplx z = (1.0 + s * p.r_lf * p.c1_lf) / (s * ct * (1.0 + s * p.r_lf * cs));
        double gi = std::norm(z * kvco_rad / s * e), gv = std::norm(kvco_rad / s * e);
        double l_osc = p.pn_osc_1m + 20 * std::log10(1e6 / f);
        double s_osc = 2 * std::pow(10.0, l_osc / 10) * (1 + p.pn_osc_corner / f);
        auto at = [&](const std::vector<double>& sp) { return spectrum_at(p.noise_f, sp, f); };
        NoisePoint np;
        np.f = f;
        np.osc = std::norm(e) * s_osc;
        np.tune = gv * at(p.vn_tune);
        np.kt = gi * at(p.in_kt);
        np.pump = gi * at(p.in_pump);
        np.ref = gi * at(p.in_ref);
        np.filter_r = gv * at(p.vn_filt);
        out.push_back(np);
    }
    return out;
}

// trapezoids on a log grid of 4001 points
NoisePoint integrated_noise(const Params& p, double f_lo, double f_hi) {
    const int n = 4001;
    auto pts = phase_noise(p, f_lo, f_hi, n);
    NoisePoint v{0, 0, 0, 0, 0, 0, 0};
    for (int i = 1; i < n; ++i) {
        double w = (pts[i].f - pts[i - 1].f) / 2;
        v.osc += w * (pts[i].osc + pts[i - 1].osc);
        v.tune += w * (pts[i].tune + pts[i - 1].tune);
        v.kt += w * (pts[i].kt + pts[i - 1].kt);
        v.pump += w * (pts[i].pump + pts[i - 1].pump);
        v.ref += w * (pts[i].ref + pts[i - 1].ref);
        v.filter_r += w * (pts[i].filter_r + pts[i - 1].filter_r);
    }
    return v;
}

double rj_seconds(const Params& p, double f_lo, double f_hi) {
    return std::sqrt(integrated_noise(p, f_lo, f_hi).total()) / (2 * kPi * p.f_ref * p.n_div);
}

}  // namespace fortiq
