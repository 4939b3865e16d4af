#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "analog.hpp"
#include "linear.hpp"
#include "params.hpp"
#include "pll.hpp"

using namespace fortiq;

namespace {

int passed = 0, failed = 0;

void check(bool ok, const std::string& what) {
    std::printf("%s  %s\n", ok ? "pass" : "MISS", what.c_str());
    (ok ? passed : failed)++;
}

bool near(double a, double b, double rel, double abs_tol = 0) {
    return std::fabs(a - b) <= rel * std::fabs(b) + abs_tol;
}

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    if (!in) {
        std::fprintf(stderr, "test_model: can't open %s\n", path.c_str());
        std::exit(2);
    }
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

std::string without_key(const std::string& text, const std::string& key) {
    std::istringstream in(text);
    std::string line, out;
    while (std::getline(in, line))
        if (line.rfind(key + " ", 0) != 0 && line.rfind(key + "=", 0) != 0) out += line + "\n";
    return out;
}

std::string param_error(const std::string& text) {
    try {
        parse_params(text, "case");
    } catch (const ParamError& e) {
        return e.what();
    }
    return "";
}

// current step into R + C1 parallel C2, from the inverse Laplace transform of (I/s) Z(s)
void test_filter() {
    const double r = 4.8e3, c1 = 52e-12, c2 = 1.1e-12, i = 3e-6;
    const double ct = c1 + c2, tau = r * c1 * c2 / ct;
    auto v2 = [&](double t) { return i * t / ct + i * r * c1 * c1 / (ct * ct) * (1 - std::exp(-t / tau)); };
    auto v1 = [&](double t) { return i * t / ct - i * r * c1 * c2 / (ct * ct) * (1 - std::exp(-t / tau)); };

    Filter lf;
    lf.r = r;
    lf.c1 = c1;
    lf.c2 = c2;
    double worst = 0;
    double t = 0;
    for (double dt : {13e-12, 2e-9, 0.4e-9, 7.7e-9, 31e-9, 160e-9}) {
        lf.advance(i, dt);
        t += dt;
        worst = std::max({worst, std::fabs(lf.v2() - v2(t)), std::fabs(lf.v1() - v1(t))});
    }
    char what[160];
    std::snprintf(what, sizeof what, "filter: current step, v(vctl) and v(C1) against the closed form over 200 ns (worst %.1e V)", worst);
    check(worst < 1e-12, what);

    Filter one = lf;
    one.set(0, 0);
    one.advance(i, t);
    check(std::fabs(one.v2() - v2(t)) < 1e-12, "filter: one interval equals six");

    // phase: the integral of f(v2) against a fine Simpson sum, quadratic tuning
    Filter s;
    s.r = r;
    s.c1 = c1;
    s.c2 = c2;
    s.set(0.55, 0.62);
    Tuning tu{5.9e9, 0.6e9, 0.25e9};
    const double span = 3e-9;
    auto path = s.path(-2e-6);
    double exact = tu.integral(path, span);
    const int n = 20000;
    double h = span / n, sum = 0;
    for (int k = 0; k <= n; ++k) {
        double w = (k == 0 || k == n) ? 1 : (k % 2 ? 4 : 2);
        sum += w * tu.f(path_v(path, k * h));
    }
    sum *= h / 3;
    check(near(exact, sum, 1e-10), "oscillator: phase over 3 ns, closed form against Simpson");

    Tuning fit = Tuning::fit({0.3, 0.6, 0.9}, {6.06117e9, 6.32176e9, 6.61316e9});
    check(near(fit.f(0.3), 6.06117e9, 1e-12) && near(fit.f(0.6), 6.32176e9, 1e-12) &&
              near(fit.f(0.9), 6.61316e9, 1e-12),
          "tuning: the quadratic passes through three table points");
}

void test_params(const std::string& root) {
    std::string text = slurp(root + "/tests/cases/model_params_typ.txt");
    check(param_error(text).empty(), "params: the typical sample reads");
    std::string e = param_error(without_key(text, "gm_ss"));
    check(e.find("missing key 'gm_ss'") != std::string::npos, "params: a missing gm_ss is named (" + e + ")");
    e = param_error(without_key(text, "f_band5"));
    check(e.find("missing key 'f_band5'") != std::string::npos, "params: a missing f_band5 is named (" + e + ")");
    e = param_error(without_key(text, "vn_tune"));
    check(e.find("missing key 'vn_tune'") != std::string::npos, "params: a noise set without the tuning path is refused (" + e + ")");
    e = param_error(without_key(text, "in_pump"));
    check(e.find("missing key 'in_pump'") != std::string::npos, "params: a noise set without the pump is refused (" + e + ")");
    std::string quiet = text;
    for (const char* k : {"pn_osc_1m", "pn_osc_corner", "noise_f", "in_kt", "in_pump", "in_ref", "vn_filt", "vn_tune"})
        quiet = without_key(quiet, k);
    e = param_error(quiet);
    check(e.empty(), "params: a file without the noise keys reads (" + e + ")");
    e = param_error(without_key(text, "in_kt") + "in_kt = 0 0 0\n");
    check(e.find("in_kt") != std::string::npos, "params: a spectrum off the noise_f grid is refused (" + e + ")");
    e = param_error(without_key(text, "noise_f") + "noise_f = 1e4 1e6 1e5 1e7 1e8\n");
    check(e.find("noise_f") != std::string::npos, "params: a noise_f that does not rise is refused (" + e + ")");
    e = param_error(without_key(text, "in_ref") + "in_ref = 0 0 -1e-24 0 0\n");
    check(e.find("in_ref") != std::string::npos, "params: a negative density is refused (" + e + ")");
    e = param_error(text + "in_inband = 1e-23\n");
    check(e.find("unknown key 'in_inband'") != std::string::npos, "params: the white in_inband of old files is refused (" + e + ")");
    e = param_error(text + "kvco_typ = 1e9\n");
    check(e.find("unknown key 'kvco_typ'") != std::string::npos, "params: an unknown key is named (" + e + ")");
    e = param_error(without_key(text, "f_band2") + "f_band2 = 6.2e9 6.5e9\n");
    check(e.find("f_band2") != std::string::npos, "params: a short band row is refused (" + e + ")");
    e = param_error(without_key(text, "ad") + "ad = 0.3x\n");
    check(e.find("ad") != std::string::npos, "params: a garbled value is refused (" + e + ")");
    std::string step_keys;
    for (const char* k : {"source", "corner", "f_ref", "n_div", "kvco_lock", "ad", "gm_ss", "hold_frac", "r_lf",
                          "c1_lf", "c2_lf", "v_pre"}) {
        std::istringstream in(text);
        for (std::string line; std::getline(in, line);)
            if (line.rfind(std::string(k) + " ", 0) == 0) step_keys += line + "\n";
    }
    try {
        fortiq::parse_params(step_keys, "step", true);
        check(true, "params: step mode reads its twelve keys alone");
    } catch (const std::exception& x) {
        check(false, std::string("params: step mode reads its twelve keys alone (") + x.what() + ")");
    }
    try {
        fortiq::parse_params(without_key(step_keys, "gm_ss"), "step", true);
        check(false, "params: step mode refuses a missing gm_ss");
    } catch (const std::exception& x) {
        check(std::string(x.what()).find("missing key 'gm_ss'") != std::string::npos,
              "params: step mode refuses a missing gm_ss");
    }

    // the program refuses the file too, naming the key, with a non-zero status
    std::string tmp = root + "/build/model/missing_r_lf.txt";
    std::ofstream(tmp) << without_key(text, "r_lf");
    std::string cmd = root + "/build/bin/fortiq_model " + tmp + " > " + tmp + ".out 2>&1";
    int rc = std::system(cmd.c_str());
    std::string out = slurp(tmp + ".out");
    check(rc != 0 && out.find("missing key 'r_lf'") != std::string::npos && out.find("model.") == std::string::npos,
          "fortiq_model: a file missing r_lf fails, names it and prints no figure");
}

// a known frequency offset: the phase error at the reference edges moves by df/f_ref cycles a cycle
void test_slip(const std::string& root) {
    Params p = read_params(root + "/tests/cases/model_params_typ.txt");
    const double f_target = p.f_ref * p.n_div;
    for (double df : {1e6, -2.5e6}) {
        Pll pll(p);
        Controls c;
        c.bias_en = c.osc_en = true;
        c.band = 4;
        pll.hold_controls(c);
        pll.force_vctl(0.6);
        pll.set_f_offset(f_target - p.f_band[4][1] + df);
        std::vector<double> ph;
        pll.run_until(20e-9);
        for (int k = 0; k < 40; ++k) {
            pll.run_until(pll.t() + 1 / p.f_ref);
            ph.push_back(pll.phase_err());
        }
        // unwrap, then the mean slope per reference cycle
        const double P = 1 / (f_target + df);
        for (size_t k = 1; k < ph.size(); ++k) ph[k] += P * std::round((ph[k - 1] - ph[k]) / P);
        double slope = (ph.back() - ph.front()) / (ph.size() - 1);
        double f = f_target + df;
        double want = -(df / p.f_ref) / f;   // early crossings when fast
        char what[160];
        std::snprintf(what, sizeof what, "slip: %+.1f MHz, phase error slope %.5f ps a cycle against %.5f", df / 1e6,
                      slope * 1e12, want * 1e12);
        check(near(slope, want, 1e-6) && near(pll.f_osc(), f, 1e-12), what);
    }
}

// the samplers' kick: at each hold the oscillator takes f0 + fc cos(2 pi x/P) + fs sin(2 pi x/P)
// over the next cycle, x the phase error there, so the error moves -f_kick(x) T / f a cycle; the
// kick keys come all three or none
void test_kick(const std::string& root) {
    const std::string text = slurp(root + "/tests/cases/model_params_typ.txt");
    std::string e = param_error(text + "kick_f0 = 1e6\nkick_fs = 0\n");
    check(e.find("missing key 'kick_fc'") != std::string::npos, "kick: kick_f0 and kick_fs without kick_fc are refused by name");
    Params p = parse_params(text + "kick_f0 = 0.5e6\nkick_fc = 0.4e6\nkick_fs = -0.3e6\n", "kick case");
    const double f = p.f_ref * p.n_div, T = 1 / p.f_ref, P = 1 / f;
    auto kick = [&](double x) {
        return p.kick_f0 + p.kick_fc * std::cos(2 * M_PI * x / P) + p.kick_fs * std::sin(2 * M_PI * x / P);
    };
    Pll pll(p);
    Controls c;
    c.bias_en = c.osc_en = true;
    c.band = 4;
    pll.hold_controls(c);
    pll.force_vctl(0.6);
    pll.set_f_offset(f - p.f_band[4][1]);
    pll.run_until(20e-9);
    double prev = pll.phase_err(), worst = 0, span = 0;
    for (int k = 0; k < 60; ++k) {
        pll.run_until(pll.t() + T);
        double x = pll.phase_err();
        double got = x - prev + P * std::round((prev - x) / P), want = -kick(prev) * T / f;
        worst = std::max(worst, std::fabs(got - want));
        span = std::max(span, std::fabs(want));
        prev = x;
    }
    char what[200];
    std::snprintf(what, sizeof what, "kick: open loop, the phase error's move a cycle against -f_kick(x) T/f, worst %.2g of its largest (%.3f ps)",
                  worst / span, span * 1e12);
    check(worst < 1e-3 * span, what);

    // closed: a constant kick is taken up by vctl, the lock phase stays
    Params q = parse_params(text + "kick_f0 = 1e6\nkick_fc = 0\nkick_fs = 0\n", "kick case");
    auto rec = step_response(q, 4, 0.6, 0, 600);
    std::snprintf(what, sizeof what, "kick: closed, a 1 MHz kick from a zero step, phase %.4f ps after 600 cycles (largest %.3f ps)",
                  rec.back().phase_hold * 1e12,
                  std::max_element(rec.begin(), rec.end(), [](const StepPoint& a, const StepPoint& b) {
                      return std::fabs(a.phase_hold) < std::fabs(b.phase_hold);
                  })->phase_hold * 1e12);
    check(std::fabs(rec.back().phase_hold) < 0.01e-12, what);
}

// the sampled loop: H(1) = 1, and a slow loop matches the continuous-time transfer
void test_linear(const std::string& root) {
    Params p = read_params(root + "/tests/cases/model_params_typ.txt");
    SampledLoop L(p);
    check(std::abs(L.h(1.0) - 1.0) < 1e-6, "linear: closed-loop phase transfer is 1 at DC");

    Params q = p;
    q.gm_ss = p.gm_ss / 10;   // crossover near 1 MHz, well under f_ref
    const double pi = 3.14159265358979323846;
    auto h_ct = [&](double f) {
        std::complex<double> s(0, 2 * pi * f);
        double ct = q.c1_lf + q.c2_lf, cs = q.c1_lf * q.c2_lf / ct;
        auto z = (1.0 + s * q.r_lf * q.c1_lf) / (s * ct * (1.0 + s * q.r_lf * cs));
        auto l = q.gm_ss * q.ad / 2 * q.hold_frac * z * 2.0 * pi * q.kvco_lock / s;
        return l / (1.0 + l);
    };
    double lo = 1e4, hi = 1e8;
    for (int it = 0; it < 80; ++it) {
        double mid = std::sqrt(lo * hi);
        (std::abs(h_ct(mid)) < 1 / std::sqrt(2.0) ? hi : lo) = mid;
    }
    LoopFigures lf = loop_figures(q);
    char what[160];
    std::snprintf(what, sizeof what, "linear: slow loop bandwidth %.4f MHz against the continuous-time %.4f MHz",
                  lf.bw_hz / 1e6, lo / 1e6);
    check(near(lf.bw_hz, lo, 0.03), what);

    // the architecture's nominal loop (Loop filter and dynamics): crossover 3.8 MHz, -3 dB at
    // 4.9 MHz, 1.0 dB, a continuous-time estimate at Kpd 1.25 uA/rad and 0.87 GHz/V
    Params a = p;
    a.kvco_lock = 0.87e9;
    a.ad = 0.5;
    a.gm_ss = 10e-6;
    a.hold_frac = 0.5;
    a.r_lf = 3500;
    a.c1_lf = 71e-12;
    a.c2_lf = 1.5e-12;
    LoopFigures af = loop_figures(a);
    std::snprintf(what, sizeof what, "linear: architecture's nominal loop, crossover %.3f MHz, bandwidth %.3f MHz, peaking %.3f dB",
                  af.fc_hz / 1e6, af.bw_hz / 1e6, af.peaking_db);
    check(near(af.fc_hz, 3.8e6, 0.03) && near(af.bw_hz, 4.9e6, 0.05) && std::fabs(af.peaking_db - 1.0) < 0.1, what);

    // in-band current noise well inside the loop: phase noise in / Kpd^2, with the three
    // currents' spectra summed at 10 kHz
    Params n = p;
    n.pn_osc_1m = -300;
    n.noise_f = {1e3, 1e5, 1e7};
    n.in_kt = {1e-24, 2e-25, 1e-25};
    n.in_pump = {8e-24, 1e-24, 1e-25};
    n.in_ref = {3e-25, 3e-25, 3e-25};
    n.vn_filt = n.vn_tune = {0, 0, 0};
    auto pts = phase_noise(n, 1e4, 1e4, 1);
    double kpd = n.gm_ss * n.ad / 2 * n.hold_frac;
    // log-log at 10 kHz, half way (in log f) from 1 kHz to 100 kHz: the geometric mean
    double in10k = std::sqrt(1e-24 * 2e-25) + std::sqrt(8e-24 * 1e-24) + 3e-25;
    std::snprintf(what, sizeof what, "noise: in-band currents at 10 kHz give %.4g rad^2/Hz against in/Kpd^2 %.4g",
                  pts[0].total(), in10k / (kpd * kpd));
    check(near(pts[0].total(), in10k / (kpd * kpd), 0.01), what);

    // the spectra read flat beyond their grid
    check(spectrum_at(n.noise_f, n.in_pump, 10) == 8e-24 && spectrum_at(n.noise_f, n.in_pump, 1e9) == 1e-25,
          "noise: a spectrum reads flat beyond its grid");

    // design review E1: 41 nV/rtHz white with a 6.1 MHz corner at vctl, 1.048 GHz/V: -81.9 dBc/Hz
    // at 1 MHz free running, the loop's 1 - H taken off
    Params t = n;
    t.kvco_lock = 1.048e9;
    t.noise_f = {1e4, 1e5, 1e6, 1e7, 1e8};
    t.in_kt = t.in_pump = t.in_ref = {0, 0, 0, 0, 0};
    t.vn_tune.clear();
    for (double f : t.noise_f) t.vn_tune.push_back(41e-9 * 41e-9 * (1 + 6.1e6 / f));
    t.vn_filt = {0, 0, 0, 0, 0};
    SampledLoop Lt(t);
    auto tp = phase_noise(t, 1e6, 1e6, 1)[0];
    double l_free = 10 * std::log10(tp.tune / std::norm(1.0 - Lt.h(1e6)) / 2);
    std::snprintf(what, sizeof what, "noise: the tuning path of design review E1 gives %.2f dBc/Hz at 1 MHz free running against -81.9",
                  l_free);
    check(std::fabs(l_free + 81.9) < 0.08, what);   // the review's figure to one decimal

    // the filter's open-circuit noise at vctl is referred as the tuning path's
    Params fl = t;
    fl.vn_filt = fl.vn_tune;
    fl.vn_tune = {0, 0, 0, 0, 0};
    auto fp = phase_noise(fl, 3e6, 3e6, 1)[0];
    check(near(fp.filter_r, phase_noise(t, 3e6, 3e6, 1)[0].tune, 1e-12),
          "noise: the filter's noise at vctl and the tuning path's take the same path");
    NoisePoint v = integrated_noise(t, 1e4, 1e8);
    std::snprintf(what, sizeof what, "noise: rj is the root of the sources' variances (%.4g ps)", rj_seconds(t, 1e4, 1e8) * 1e12);
    check(near(rj_seconds(t, 1e4, 1e8), std::sqrt(v.total()) / (2 * pi * t.f_ref * t.n_div), 1e-12), what);
}

// the event model's small step against the sampled loop's recursion from the same state
void test_step_against_linear(const std::string& root) {
    Params p = read_params(root + "/tests/cases/model_params_typ.txt");
    const double s0 = -1e-12, f0 = p.f_ref * p.n_div;
    auto rec = step_response(p, 4, 0.6, s0, 30);
    SampledLoop L(p);
    double x[3] = {0, 0, -s0 * f0};   // theta at the first hold, cycles
    double worst = 0;
    for (size_t k = 0; k < rec.size(); ++k) {
        worst = std::max(worst, std::fabs(-x[2] / f0 - rec[k].phase_hold));
        double i = -L.k * x[2];
        double y[3];
        for (int r = 0; r < 3; ++r) y[r] = L.a[r][0] * x[0] + L.a[r][1] * x[1] + L.a[r][2] * x[2] + L.b[r] * i;
        std::copy(y, y + 3, x);
    }
    char what[160];
    std::snprintf(what, sizeof what, "step: 1 ps step, event model against the sampled recursion, worst %.1e of the step",
                  worst / std::fabs(s0));
    check(worst < 0.01 * std::fabs(s0), what);
    check(std::fabs(rec.back().phase_hold) < 0.1 * std::fabs(s0), "step: the 1 ps step settles within 30 cycles");
}

// a preset frequency off by df: from a zero step no pump current flows in the first cycle, so the
// second hold comes df T / f0 early
void test_step_f_preset(const std::string& root) {
    Params p = read_params(root + "/tests/cases/model_params_typ.txt");
    const double f0 = p.f_ref * p.n_div, df = 1e6, T = 1 / p.f_ref;
    auto rec = step_response(p, 4, 0.6, 0, 4, f0 + df);
    double got = rec[1].phase_hold - rec[0].phase_hold, want = -df * T / f0;
    char what[160];
    std::snprintf(what, sizeof what, "step: preset 1 MHz high, the second hold %.4g ps against %.4g ps",
                  got * 1e12, want * 1e12);
    check(std::fabs(got - want) < 1e-3 * std::fabs(want), what);
}

// a pump offset q_ss0 moves the lock point to ad sin(2 pi x) = 2 q_ss0 / (gm_ss hold_frac T): a zero
// step from there holds its phase
void test_step_pump_offset(const std::string& root) {
    Params p = read_params(root + "/tests/cases/model_params_typ.txt");
    const double f0 = p.f_ref * p.n_div, T = 1 / p.f_ref;
    p.q_ss0 = 0.3 * p.gm_ss * p.ad * p.hold_frac * T;
    auto rec = step_response(p, 4, 0.6, 0, 30);
    double want = -std::asin(0.6) / (2 * M_PI * f0), drift = 0;
    for (const auto& r : rec) drift = std::max(drift, std::fabs(r.phase_hold - rec[0].phase_hold));
    char what[160];
    std::snprintf(what, sizeof what, "step: pump offset, lock point %.4g ps against %.4g ps, drift %.2g ps over 30 cycles",
                  rec[0].phase_hold * 1e12, want * 1e12, drift * 1e12);
    check(std::fabs(rec[0].phase_hold - want) < 1e-3 * std::fabs(want) && drift < 0.01e-12, what);
}

void test_cold_start(const std::string& root) {
    Params p = read_params(root + "/tests/cases/model_params_typ.txt");
    LockRun r = cold_start(p);
    char what[200];
    std::snprintf(what, sizeof what, "cold start, typical sample: lock held 5 us, declared %.2f us after reset release (band %d, vctl %.3f V)",
                  r.t_lock * 1e6, r.band, r.vctl);
    check(r.locked && r.t_lock < 10e-6, what);
    check(!r.cal_fail, "cold start, typical sample: no cal_fail through lock and trim");
}

}  // namespace

int main(int argc, char** argv) {
    std::string root = argc > 1 ? argv[1] : ".";
    test_filter();
    test_params(root);
    test_step_f_preset(root);
    test_step_pump_offset(root);
    test_slip(root);
    test_kick(root);
    test_linear(root);
    test_step_against_linear(root);
    test_cold_start(root);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
