// Tests of the edge extraction on synthetic edges with known answers.
//
// The synthetic wrdata files are written by this program into a fresh folder
// under $TMPDIR (or /tmp): piecewise-linear square waves with every ramp's ends
// sampled, so linear interpolation finds each crossing exactly, plus one sine.
// One real ngspice file is read from tests/cases/ (argument 1: the project
// root, default "."). Each case prints a line; the last line is
// "N passed, N failed", and the exit status is 1 if any case failed.
//
//   test_edges [PROJECT_ROOT]
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "edges.hpp"

namespace {

int g_pass = 0, g_fail = 0;
std::string g_dir;

void report(const std::string& name, bool ok, const std::string& detail) {
    std::printf("%s %s%s%s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.empty() ? "" : ": ",
                detail.c_str());
    (ok ? g_pass : g_fail)++;
}

// A square wave as its crossing times; ramps of width w centred on them, from
// lo to hi.
struct Square {
    std::string name;
    std::vector<double> rise, fall;
    double lo = 0.0, hi = 1.2, w = 10e-12;
};

// Value of the piecewise-linear wave at t.
double value(const Square& s, double t) {
    // Latest edge whose ramp has started at t.
    double best_t = -1e300;
    bool best_up = false;
    for (double r : s.rise)
        if (r - s.w / 2 <= t && r > best_t) best_t = r, best_up = true;
    for (double f : s.fall)
        if (f - s.w / 2 <= t && f > best_t) best_t = f, best_up = false;
    if (best_t == -1e300) {  // before any ramp: the level opposite the first edge
        const bool first_up = !s.rise.empty() &&
                              (s.fall.empty() || s.rise.front() < s.fall.front());
        return first_up ? s.lo : s.hi;
    }
    const double x = std::min(1.0, (t - (best_t - s.w / 2)) / s.w);
    return best_up ? s.lo + (s.hi - s.lo) * x : s.hi - (s.hi - s.lo) * x;
}

// Write a wrdata file (ngspice's layout) holding the waves on the union of
// their ramp ends and a coarse grid, from 0 to t_end; numbers in `num`
// (ngspice's own is " %.8e").
std::string write_waves(const std::string& file, const std::vector<Square>& w, double t_end,
                        double grid, const char* num = " %.15e") {
    std::vector<double> ts;
    for (double t = 0; t <= t_end; t += grid) ts.push_back(t);
    for (const auto& s : w)
        for (const auto* v : {&s.rise, &s.fall})
            for (double e : *v) {
                ts.push_back(e - s.w / 2);
                ts.push_back(e + s.w / 2);
            }
    std::sort(ts.begin(), ts.end());
    ts.erase(std::remove_if(ts.begin(), ts.end(), [&](double t) { return t < 0 || t > t_end; }),
             ts.end());
    ts.erase(std::unique(ts.begin(), ts.end(), [](double a, double b) { return b - a < 1e-16; }),
             ts.end());
    const std::string path = g_dir + "/" + file;
    std::FILE* f = std::fopen(path.c_str(), "w");
    std::fprintf(f, " %-15s", "time");
    for (const auto& s : w) std::fprintf(f, " %-15s", s.name.c_str());
    std::fprintf(f, "\n");
    // Waves are evaluated edge by edge; keep it simple, the files are small.
    for (double t : ts) {
        std::fprintf(f, num, t);
        for (const auto& s : w) std::fprintf(f, num, value(s, t));
        std::fprintf(f, " \n");
    }
    std::fclose(f);
    return path;
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream(path) << text;
}

struct Run {
    int status;
    std::string out, err;
    std::map<std::string, double> v;
};

Run run(const std::vector<std::string>& args) {
    std::vector<const char*> argv{"edges"};
    for (const auto& a : args) argv.push_back(a.c_str());
    std::ostringstream o, e;
    Run r;
    r.status = edges::run_cli(static_cast<int>(argv.size()), argv.data(), o, e);
    r.out = o.str();
    r.err = e.str();
    std::istringstream is(r.out);
    std::string name, eq;
    double x;
    while (is >> name >> eq >> x) r.v[name] = x;
    return r;
}

// A figure from a run, NaN when missing (so every comparison with it fails).
double get(const Run& r, const std::string& k) {
    const auto it = r.v.find(k);
    return it == r.v.end() ? std::nan("") : it->second;
}

// Expect success and each named figure within tol of its known value.
void expect(const std::string& name, const std::vector<std::string>& args,
            const std::vector<std::pair<std::string, double>>& want, double tol) {
    const Run r = run(args);
    std::string detail;
    bool ok = r.status == 0;
    if (!ok) detail = "exit " + std::to_string(r.status) + ", " + r.err;
    for (const auto& [k, x] : want) {
        auto it = r.v.find(k);
        char b[160];
        if (it == r.v.end()) {
            ok = false;
            detail += k + " missing; ";
        } else if (!(std::fabs(it->second - x) <= tol)) {
            ok = false;
            std::snprintf(b, sizeof b, "%s = %.9g, want %.9g; ", k.c_str(), it->second, x);
            detail += b;
        }
    }
    if (ok) {
        for (const auto& [k, x] : want) {
            char b[96];
            std::snprintf(b, sizeof b, "%s%s = %.9g", detail.empty() ? "" : ", ", k.c_str(),
                          r.v.at(k));
            detail += b;
        }
    }
    report(name, ok, detail);
}

// Expect exit status 2, no figures on stdout, and one line on stderr that
// holds `needle`.
void expect_error(const std::string& name, const std::vector<std::string>& args,
                  const std::string& needle) {
    const Run r = run(args);
    const bool one_line =
        !r.err.empty() && r.err.back() == '\n' && r.err.find('\n') == r.err.size() - 1;
    const bool ok = r.status == 2 && r.out.empty() && one_line &&
                    r.err.find(needle) != std::string::npos;
    std::string e = r.err;
    if (!e.empty() && e.back() == '\n') e.pop_back();
    report(name, ok, "exit " + std::to_string(r.status) + ", stderr '" + e + "'" +
                         (r.out.empty() ? "" : ", stdout not empty"));
}

// I and Q as differential square waves of period T: I rises at k*T, falls at
// k*T + T/2; Q rises rise_deg and falls fall_deg after I's same edge.
std::vector<Square> iq_waves(double T, int n, double rise_deg, double fall_deg) {
    Square ip{"v(ip)", {}, {}}, in{"v(in)", {}, {}}, qp{"v(qp)", {}, {}}, qn{"v(qn)", {}, {}};
    for (int k = 1; k <= n; ++k) {
        const double t = k * T;
        ip.rise.push_back(t);
        ip.fall.push_back(t + T / 2);
        qp.rise.push_back(t + T * rise_deg / 360);
        qp.fall.push_back(t + T / 2 + T * fall_deg / 360);
    }
    in.rise = ip.fall, in.fall = ip.rise;
    qn.rise = qp.fall, qn.fall = qp.rise;
    for (auto* s : {&ip, &in, &qp, &qn}) s->lo = 0.35, s->hi = 0.85, s->w = 12e-12;
    return {ip, in, qp, qn};
}

}  // namespace

int main(int argc, char** argv) {
    const std::string root = argc > 1 ? argv[1] : ".";
    const char* tmp = std::getenv("TMPDIR");
    std::string templ = std::string(tmp && *tmp ? tmp : "/tmp") + "/test_edges.XXXXXX";
    std::vector<char> tb(templ.begin(), templ.end());
    tb.push_back('\0');
    if (!mkdtemp(tb.data())) {
        std::printf("FAIL setup: cannot make a temporary folder from %s\n", templ.c_str());
        std::printf("0 passed, 1 failed\n");
        return 1;
    }
    g_dir = tb.data();

    const double T64 = 1.0 / 6.4e9;  // 156.25 ps

    // ---- period: known periods, and the factor of 2 between them
    {
        Square a{"v(clk)", {}, {}}, b{"v(half)", {}, {}};
        for (int k = 1; k <= 40; ++k) {
            a.rise.push_back(k * T64), a.fall.push_back(k * T64 + 0.4 * T64);
            if (k <= 20) b.rise.push_back(2 * k * T64), b.fall.push_back(2 * k * T64 + 0.7 * T64);
        }
        const std::string f = write_waves("period.dat", {a, b}, 45 * T64, 20e-12);
        expect("period 6.4 GHz", {"period", f, "v(clk)"},
               {{"f_ghz", 6.4}, {"period_ps", 156.25}, {"period_min_ps", 156.25},
                {"period_max_ps", 156.25}, {"cycles", 39}}, 1e-6);
        // Falling edges at 40% of the period must not count as cycles.
        expect("period halved rate 3.2 GHz (factor of 2)", {"period", f, "half"},
               {{"f_ghz", 3.2}, {"period_ps", 312.5}, {"cycles", 19}}, 1e-6);
        expect("period window --from/--to", {"period", f, "clk", "--from", "1.01n", "--to", "3n"},
               {{"period_ps", 156.25}, {"cycles", 12}}, 1e-6);
        expect("duty 40% and 35%", {"duty", f, "clk"}, {{"duty_pct", 40}}, 1e-6);
        expect("duty of the halved wave", {"duty", f, "half"}, {{"duty_pct", 35}}, 1e-6);
        expect("threshold --thr 1.1 V on a ramp", {"duty", f, "clk", "--thr", "1.1"},
               // Rising crosses 1.1 V 10ps*(1.1/1.2-0.5) late, falling that much early.
               {{"duty_pct", 100 * (0.4 * T64 - 2 * 10e-12 * (1.1 / 1.2 - 0.5)) / T64}}, 1e-6);
    }

    // ---- period of a sine sampled 200 points a cycle (interpolation, not exact)
    {
        const std::string p = g_dir + "/sine.dat";
        std::FILE* f = std::fopen(p.c_str(), "w");
        std::fprintf(f, " time            v(s)            \n");
        const double h = T64 / 200;
        for (int i = 0; i <= 200 * 30; ++i)
            std::fprintf(f, " %.8e  %.8e \n", i * h, 0.6 + 0.4 * std::sin(2 * M_PI * i / 200.0 + 0.3));
        std::fclose(f);
        expect("period of a sine, 200 points a cycle", {"period", p, "v(s)"},
               {{"f_ghz", 6.4}, {"period_min_ps", 156.25}, {"period_max_ps", 156.25}}, 2e-4);
    }

    // ---- I/Q: right order, swapped, and worst-picking in both orders
    {
        const std::string f = write_waves("iq90.dat", iq_waves(T64, 30, 90, 90), 32 * T64, 25e-12);
        expect("iq in quadrature", {"iq", f, "v(ip)-v(in)", "v(qp)-v(qn)"},
               {{"iq_rise_deg", 90}, {"iq_fall_deg", 90}, {"iq_err_deg", 0}, {"duty_i_pct", 50},
                {"duty_q_pct", 50}}, 1e-6);
        expect("iq swapped I and Q reads -90", {"iq", f, "qp-qn", "ip-in"},
               {{"iq_rise_deg", -90}, {"iq_fall_deg", -90}, {"iq_err_deg", 180}}, 1e-6);
        expect("iq one side inverted reads -90", {"iq", f, "ip-in", "qn-qp"},
               {{"iq_rise_deg", -90}, {"iq_fall_deg", -90}, {"iq_err_deg", 180}}, 1e-6);

        const std::string r = write_waves("iq_rise_worse.dat", iq_waves(T64, 30, 93, 88.5),
                                          32 * T64, 25e-12);
        expect("iq rising worse (93 vs 88.5)", {"iq", r, "ip-in", "qp-qn"},
               {{"iq_rise_deg", 93}, {"iq_fall_deg", 88.5}, {"iq_err_deg", 3},
                {"duty_i_pct", 50}, {"duty_q_pct", 50 - 100 * 4.5 / 360}}, 1e-6);
        const std::string fw = write_waves("iq_fall_worse.dat", iq_waves(T64, 30, 91, 86),
                                           32 * T64, 25e-12);
        expect("iq falling worse (91 vs 86)", {"iq", fw, "ip-in", "qp-qn"},
               {{"iq_rise_deg", 91}, {"iq_fall_deg", 86}, {"iq_err_deg", 4},
                {"duty_q_pct", 50 - 100 * 5.0 / 360}}, 1e-6);
        const double w1 = edges::worse_from_90(93, 88.5), w2 = edges::worse_from_90(88.5, 93);
        const double w3 = edges::worse_from_90(91, 86), w4 = edges::worse_from_90(86, 91);
        report("worse_from_90 in both orders", w1 == 3 && w2 == 3 && w3 == 4 && w4 == 4,
               "3, 3, 4, 4 wanted; got " + std::to_string(w1) + ", " + std::to_string(w2) + ", " +
                   std::to_string(w3) + ", " + std::to_string(w4));
    }

    // ---- phase: 6.4 GHz against 200 MHz, N = 32, edges straddling the wrap
    {
        const double T = 5e-9, g = T / 32;  // g = 156.25 ps
        Square ref{"v(ref)", {}, {}}, sig{"v(d4)", {}, {}};
        const int ncyc = 40;
        for (int k = 0; k <= ncyc; ++k) {
            const double tr = 1e-9 + k * T;
            ref.rise.push_back(tr), ref.fall.push_back(tr + T / 2);
            if (k == ncyc) break;
            // Cycle phase 155 ps, 4.5 ps less a cycle down to 65 ps at cycle
            // 20; edges +1.5 / -1.5 ps about it (even / odd j), so each
            // cycle's edges lie on both sides of the grid's wrap (156.5 ps =
            // 0.25 ps) and all 32 stay inside their reference cycle. The
            // intervals, g +/- 3 ps, stay inside the 5% spread.
            const double ph = 155e-12 - 4.5e-12 * std::min(k, 20);
            for (int j = 0; j < 32; ++j) {
                const double te = tr + j * g + ph + (j % 2 ? -1.5e-12 : 1.5e-12);
                sig.rise.push_back(te), sig.fall.push_back(te + g / 2);
            }
        }
        sig.w = 8e-12, ref.w = 50e-12;
        const std::string f = write_waves("phase.dat", {ref, sig}, 1e-9 + (ncyc + 0.5) * T, 40e-12);
        const std::string csv = g_dir + "/phase.csv";
        // First cycle: 155 ps = -1.25 ps on the grid; last ten: 65 ps = -91.25
        // ps, past -g/2, so it must stay unwrapped (not jump to +65 ps).
        expect("phase step across the wrap", {"phase", f, "d4", "ref", "--out", csv},
               {{"div", 32}, {"ref_period_ps", 5000}, {"ref_cycles", 40}, {"step_ps", 90},
                {"wander_ps", 0}, {"phase_final_ps", -91.25}}, 1e-6);
        std::ifstream in(csv);
        std::string l1, l2, l3, last, l;
        std::getline(in, l1), std::getline(in, l2), std::getline(in, l3);
        int rows = 1;
        while (std::getline(in, l)) last = l, ++rows;
        report("phase CSV: comment, header, 40 rows",
               l1.rfind("# generated by edges", 0) == 0 && l2 == "t_ref_ns,phase_ps" &&
                   l3 == "1,-1.25" && rows == 40 && last == "196,-91.25",
               "'" + l2 + "', first '" + l3 + "', last '" + last + "', " + std::to_string(rows) +
                   " rows");
        expect("phase --div 32 given, --from after the first cycle",
               {"phase", f, "d4", "ref", "--div", "32", "--from", "5.5n"},
               {{"div", 32}, {"ref_cycles", 39}, {"step_ps", 90 - 4.5}, {"wander_ps", 0}}, 1e-6);
        expect_error("phase with too few reference cycles", {"phase", f, "d4", "ref", "--to", "50n"},
                     "need at least 12");
    }

    // ---- offset: a sine's rising crossing a known time after a 200 MHz ref edge
    {
        // Sine of period P about 0.6 V, sampled 200 points a 6.4 GHz cycle,
        // rising through 0.6 V at 1 ns + off + k P; ref rises through 0.6 V at
        // 1 ns + k 5 ns on a 40 ps ramp (both ramp ends on the grid: exact).
        auto sine_ref = [&](const std::string& file, double P, double off) {
            const std::string path = g_dir + "/" + file;
            std::FILE* f = std::fopen(path.c_str(), "w");
            std::fprintf(f, " time            v(osc)          v(ref)          \n");
            const double h = T64 / 200;
            for (int i = 0; i <= 15360; ++i) {  // 0 to 12 ns
                const double t = i * h;
                const double x = std::fmod(t - 1e-9 + 20e-12 + 5e-9, 5e-9);  // into the ref cycle
                const double ref = x < 40e-12 ? 1.2 * x / 40e-12
                                   : x < 2.5e-9 ? 1.2
                                   : x < 2.54e-9 ? 1.2 - 1.2 * (x - 2.5e-9) / 40e-12 : 0.0;
                std::fprintf(f, " %.15e  %.15e  %.15e \n", t,
                             0.6 + 0.4 * std::sin(2 * M_PI * (t - 1e-9 - off) / P), ref);
            }
            std::fclose(f);
            return path;
        };
        const std::string a = sine_ref("offset_p40.dat", T64, 40e-12);
        expect("offset +40 ps", {"offset", a, "osc", "ref"},
               {{"offset_ps", 40}, {"sig_period_ps", 156.25}, {"t_ref_ns", 1}}, 1e-3);
        expect("offset at the ref edge after --from", {"offset", a, "osc", "ref", "--from", "2n"},
               {{"offset_ps", 40}, {"sig_period_ps", 156.25}, {"t_ref_ns", 6}}, 1e-3);
        // The crossing 3 ps before the ref edge: t1 is 153.25 ps after it.
        const std::string b = sine_ref("offset_m3.dat", T64, -3e-12);
        expect("offset -3 ps (crossing just before the ref edge)", {"offset", b, "osc", "ref"},
               {{"offset_ps", -3}, {"sig_period_ps", 156.25}}, 1e-3);
        // 100 ps after is past P/2: -56.25 ps.
        const std::string c = sine_ref("offset_p100.dat", T64, 100e-12);
        expect("offset +100 ps wraps to -56.25 ps", {"offset", c, "osc", "ref"},
               {{"offset_ps", -56.25}}, 1e-3);
        // 80 ps would wrap at 6.4 GHz (P/2 = 78.125 ps) but not at 6.1 GHz
        // (81.97 ps): the period is measured, not assumed.
        const std::string d = sine_ref("offset_61.dat", 1 / 6.1e9, 80e-12);
        expect("offset +80 ps at 6.1 GHz (measured period)", {"offset", d, "osc", "ref"},
               {{"offset_ps", 80}, {"sig_period_ps", 1e12 / 6.1e9}}, 1e-3);
        expect_error("offset with no ref edge after --from",
                     {"offset", a, "osc", "ref", "--from", "11.5n"},
                     "no reference rising edge after");
        expect_error("offset takes no --to", {"offset", a, "osc", "ref", "--to", "5n"},
                     "unknown option --to for offset");
    }

    // ---- spur: 6.4 GHz edges phase-modulated at 200 MHz, over a slow drift
    {
        const double T = 5e-9, f_ref = 1 / T;
        const int K = 40;
        Square ref{"v(ref)", {}, {}};
        for (int k = 0; k <= K; ++k)
            ref.rise.push_back(1e-9 + k * T), ref.fall.push_back(3.5e-9 + k * T);
        ref.w = 50e-12;
        // Edge i at 1.04 ns + tn + a1 sin(2 pi f_ref tn + 0.7)
        // + a2 sin(4 pi f_ref tn + 0.2), tn = i T64 + 30 ps (i / 1280)^2. Returns the
        // file and P, the mean period the spur is scaled by (edges in
        // [1 ns, 201 ns)).
        auto train = [&](const std::string& file, double a1, double a2, double& P,
                         const char* num = " %.15e") {
            Square sig{"v(osc)", {}, {}};
            sig.w = 8e-12;
            std::vector<double> in;
            for (int i = -5; i < 32 * K + 5; ++i) {
                // The modulation runs on the drifted time, as an oscillator's would.
                const double tn = i * T64 + 30e-12 * (i / 1280.0) * (i / 1280.0);
                const double te = 1.04e-9 + tn + a1 * std::sin(2 * M_PI * f_ref * tn + 0.7) +
                                  a2 * std::sin(4 * M_PI * f_ref * tn + 0.2);
                sig.rise.push_back(te), sig.fall.push_back(te + T64 / 2);
                if (te >= 1e-9 && te < 1e-9 + K * T) in.push_back(te);
            }
            P = (in.back() - in.front()) / (in.size() - 1);
            return write_waves(file, {ref, sig}, 1e-9 + (K + 0.6) * T, 40e-12, num);
        };
        auto dbc = [](double pm, double P) { return 20 * std::log10(M_PI * pm / P); };
        double P1, P2, P0;
        const std::string f1 = train("spur_05ps.dat", 0.5e-12, 0, P1);
        // 20 log10(pi 6.4e9 0.5e-12) = -39.97 dBc at P = T64; P here is the
        // drift's 0.023 ps longer. The quadratic fit takes a part of order
        // 1/K^2 of the tone with it (0.003 dB at K = 40, 0.009 dB at 20), and
        // tilts the residuals by a part of order 1/K (1.6% of the pp here).
        expect("spur of 0.5 ps PM at 200 MHz over a quadratic drift", {"spur", f1, "osc", "ref"},
               {{"spur_dbc", dbc(0.5e-12, P1)}, {"ref_cycles", K}}, 0.02);
        expect("spur: 0.5 ps PM amplitude", {"spur", f1, "osc", "ref"}, {{"pm_ps", 0.5}}, 2e-3);
        expect("spur: peak-to-peak residual of the 0.5 ps PM", {"spur", f1, "osc", "ref"},
               {{"jitter_pp_ps", 1.0}}, 0.03);
        expect("spur in a --from/--to window of 20 cycles",
               {"spur", f1, "osc", "ref", "--from", "50n", "--to", "152n"},
               {{"spur_dbc", dbc(0.5e-12, P1)}, {"ref_cycles", 20}}, 0.02);
        {
            const Run r = run({"spur", f1, "osc", "ref"});
            report("spur: no second harmonic reads below -90 dBc",
                   r.status == 0 && get(r, "spur2_dbc") < -90,
                   "spur2_dbc = " + std::to_string(get(r, "spur2_dbc")) + " " + r.err);
        }
        // Doubled PM: +6.02 dB (catches a factor of 2); 0.1 ps at 400 MHz.
        const std::string f2 = train("spur_1ps.dat", 1e-12, 0.1e-12, P2);
        // The fit leaks 5.5e-4 of the f_ref tone into 2 f_ref: 0.1 dB on a
        // tone 20 dB down.
        expect("spur of 1 ps PM (+6.02 dB)", {"spur", f2, "osc", "ref"},
               {{"spur_dbc", dbc(1e-12, P2)}}, 0.02);
        expect("spur: 1 ps and 0.1 ps PM amplitudes", {"spur", f2, "osc", "ref"},
               {{"pm_ps", 1.0}, {"pm2_ps", 0.1}}, 2e-3);
        expect("spur2 of 0.1 ps PM at 2 f_ref (-53.93 dBc)", {"spur", f2, "osc", "ref"},
               {{"spur2_dbc", dbc(0.1e-12, P2)}}, 0.1);
        {
            const Run r1 = run({"spur", f1, "osc", "ref"}), r2 = run({"spur", f2, "osc", "ref"});
            const double step = get(r2, "spur_dbc") - get(r1, "spur_dbc");
            report("spur: doubled PM reads 6.02 dB higher", std::fabs(step - 6.0206) < 2e-3,
                   "step " + std::to_string(step) + " dB");
        }
        // Unmodulated: the residuals are the file's time resolution, so the
        // figure is printed and lies far below any real spur.
        const std::string f0 = train("spur_none.dat", 0, 0, P0);
        {
            const Run r = run({"spur", f0, "osc", "ref"});
            const bool ok = r.status == 0 && get(r, "spur_dbc") < -150 &&
                            get(r, "spur2_dbc") < -150 && get(r, "jitter_pp_ps") < 1e-6;
            char b[160];
            std::snprintf(b, sizeof b, "spur_dbc = %.4g, spur2_dbc = %.4g, jitter_pp_ps = %.3g",
                          get(r, "spur_dbc"), get(r, "spur2_dbc"), get(r, "jitter_pp_ps"));
            report("spur of an unmodulated train reads below -150 dBc", ok,
                   b + std::string(" ") + r.err);
        }
        // The same in ngspice's 9 digits: times rounded to 1 fs near 200 ns
        // set a floor of -130 to -150 dBc, still far below a real spur.
        const std::string f9 = train("spur_none_9digits.dat", 0, 0, P0, " %.8e");
        {
            const Run r = run({"spur", f9, "osc", "ref"});
            const bool ok =
                r.status == 0 && get(r, "spur_dbc") < -120 && get(r, "spur2_dbc") < -120;
            char b[160];
            std::snprintf(b, sizeof b, "spur_dbc = %.4g, spur2_dbc = %.4g, jitter_pp_ps = %.3g",
                          get(r, "spur_dbc"), get(r, "spur2_dbc"), get(r, "jitter_pp_ps"));
            report("spur of an unmodulated train in 9 digits reads below -120 dBc", ok,
                   b + std::string(" ") + r.err);
        }
        // Exactly linear edges (dyadic times): residuals of exactly 0, |c| = 0.
        {
            std::vector<double> sig, rr{0, 1, 2, 3, 4, 5};
            for (int i = 0; i < 80; ++i) sig.push_back((i + 0.5) / 16);
            std::string what;
            try {
                edges::spur(sig, rr);
            } catch (const edges::Error& e) {
                what = e.what();
            }
            report("spur of exactly linear edges is an error, not -inf",
                   what.find("|c| = 0") != std::string::npos, what);
        }
        expect_error("spur with 3 reference cycles", {"spur", f1, "osc", "ref", "--to", "16.5n"},
                     "need at least 5 (4 whole cycles)");
    }

    // ---- halves: period 156.0 ps while ref is high, 156.5 ps while low
    {
        const double T = 5e-9;
        Square ref{"v(ref)", {}, {}};
        for (int k = 0; k < 20; ++k)
            ref.rise.push_back(1e-9 + k * T), ref.fall.push_back(3.5e-9 + k * T);
        ref.w = 50e-12;
        // Edges one period apart at the rate of the half they are in: within
        // a half each period is exactly p_hi or p_lo, across an edge between.
        auto make = [&](const std::string& file, double p_hi, double p_lo, int& n_lo, int& n_hi) {
            std::vector<std::pair<double, bool>> x{{0, false}};  // ref low before 1 ns
            for (int k = 0; k < 20; ++k)
                x.push_back({ref.rise[k], true}), x.push_back({ref.fall[k], false});
            x.push_back({1e300, false});
            Square sig{"v(osc)", {}, {}};
            sig.w = 8e-12;
            double t = 0.2e-9;
            size_t seg = 0;  // x[seg].first <= t < x[seg + 1].first
            while (t < 1e-9 + 20 * T) {
                sig.rise.push_back(t), sig.fall.push_back(t + 78e-12);
                double left = 1;  // of a cycle
                for (;;) {
                    const double p = x[seg].second ? p_hi : p_lo;
                    if (t + left * p <= x[seg + 1].first) {
                        t += left * p;
                        break;
                    }
                    left -= (x[seg + 1].first - t) / p;
                    t = x[seg + 1].first;
                    ++seg;
                }
            }
            // Periods wholly inside a bounded half (both its ref edges present).
            n_lo = n_hi = 0;
            for (size_t i = 0; i + 1 < sig.rise.size(); ++i)
                for (size_t j = 1; j + 2 < x.size(); ++j)
                    if (x[j].first <= sig.rise[i] && sig.rise[i + 1] <= x[j + 1].first)
                        ++(x[j].second ? n_hi : n_lo);
            return write_waves(file, {ref, sig}, 1e-9 + 20 * T, 40e-12);
        };
        int lo, hi;
        const std::string a = make("halves_hi_fast.dat", 156.0e-12, 156.5e-12, lo, hi);
        // 1/156.0 ps - 1/156.5 ps = 20.48 MHz
        expect("halves: 156.0 ps high, 156.5 ps low", {"halves", a, "osc", "ref"},
               {{"f_high_ghz", 1e3 / 156.0}, {"f_low_ghz", 1e3 / 156.5},
                {"df_mhz", 1e6 / 156.0 - 1e6 / 156.5}, {"periods_low", lo}, {"periods_high", hi}},
               1e-6);
        const std::string b = make("halves_lo_fast.dat", 156.5e-12, 156.0e-12, lo, hi);
        expect("halves reversed: df negative", {"halves", b, "osc", "ref"},
               {{"f_high_ghz", 1e3 / 156.5}, {"f_low_ghz", 1e3 / 156.0},
                {"df_mhz", 1e6 / 156.5 - 1e6 / 156.0}, {"periods_low", lo}, {"periods_high", hi}},
               1e-6);
        // 1 ns to 4 ns: one high half bounded by its edges, no bounded low half.
        expect_error("halves with too few periods", {"halves", a, "osc", "ref", "--to", "4n"},
                     "need at least 10 in each");
    }

    // ---- a record whose period moves: every command refuses it
    {
        // osc at 156.25 ps up to 31 ns and half that after (the first landing's
        // case: period read 104.6 ps, duty 50%, iq 90 deg); q a quarter period
        // after osc; ref 200 MHz, steady.
        Square osc{"v(osc)", {}, {}}, q{"v(q)", {}, {}}, ref{"v(ref)", {}, {}};
        for (double t = 0.1e-9, p = T64; t < 61e-9; t += p) {
            p = t < 31e-9 ? T64 : T64 / 2;
            osc.rise.push_back(t), osc.fall.push_back(t + p / 2);
            q.rise.push_back(t + p / 4), q.fall.push_back(t + 3 * p / 4);
        }
        for (int k = 0; k < 12; ++k) ref.rise.push_back(1e-9 + 5e-9 * k), ref.fall.push_back(3.5e-9 + 5e-9 * k);
        osc.w = q.w = 8e-12, ref.w = 50e-12;
        const std::string f = write_waves("halving.dat", {osc, q, ref}, 62e-9, 40e-12);
        const std::string m = "period moves beyond the 5% spread";
        expect_error("period refuses a period that halves", {"period", f, "osc"}, m);
        expect_error("duty refuses it", {"duty", f, "osc"}, m);
        expect_error("iq refuses it", {"iq", f, "osc", "q"}, m);
        expect_error("phase refuses it", {"phase", f, "osc", "ref", "--div", "32"}, m);
        expect_error("offset refuses it about the change", {"offset", f, "osc", "ref", "--from", "30.5n"}, m);
        expect_error("spur refuses it", {"spur", f, "osc", "ref"}, m);
        expect_error("halves refuses it", {"halves", f, "osc", "ref"}, m);
        expect("the same record before the change", {"period", f, "osc", "--to", "30n"},
               {{"period_ps", 156.25}}, 1e-6);
        expect("offset away from the change", {"offset", f, "osc", "ref", "--from", "10n"},
               {{"sig_period_ps", 156.25}}, 1e-6);

        // The spread's edge: a step of 4% passes, one of 6% does not.
        auto step = [&](const std::string& file, double k) {
            Square s{"v(s)", {}, {}};
            for (double t = 0.1e-9, p = T64; t < 10e-9; t += p) {
                p = t < 5e-9 ? T64 : T64 * k;
                s.rise.push_back(t), s.fall.push_back(t + p / 2);
            }
            s.w = 8e-12;
            return write_waves(file, {s}, 10.2e-9, 40e-12);
        };
        expect("a 4% step in the period passes", {"period", step("step4.dat", 0.96), "s"},
               {{"period_min_ps", 0.96 * 156.25}, {"period_max_ps", 156.25}}, 1e-6);
        expect_error("a 6% step in the period is refused", {"period", step("step6.dat", 0.94), "s"}, m);
    }

    // ---- a real ngspice wrdata file (tests/cases/edges_ngspice_tiny.*)
    {
        const std::string f = root + "/tests/cases/edges_ngspice_tiny.dat";
        // Sine of 1 GHz about 0.6 V; pulse 0 to 1.2 V, 20 ps edges, rising
        // through 0.6 V at 0.11 ns, so 39.6 degrees after the sine's rising edge.
        expect("ngspice file: period of the sine", {"period", f, "a"},
               {{"f_ghz", 1}, {"cycles", 2}}, 1e-6);
        expect("ngspice file: spacing of the pulse after the sine", {"iq", f, "v(a)", "v(b)"},
               {{"iq_rise_deg", 39.6}, {"iq_fall_deg", 39.6}, {"duty_q_pct", 50}}, 1e-6);
        // The pulse's first rising edge after the sine's at 1 ns: 110 ps, P
        // from the three pulse edges the file holds.
        expect("ngspice file: offset of the pulse at the sine's edge", {"offset", f, "b", "a"},
               {{"offset_ps", 110}, {"sig_period_ps", 1000}, {"t_ref_ns", 1}}, 1e-6);
    }

    // ---- bad input: exit status 2 and one clear line, never a zero
    {
        const std::string good = " time            v(x)            \n"
                                 " 0.00000000e+00  0.00000000e+00 \n"
                                 " 1.00000000e-10  1.20000000e+00 \n"
                                 " 2.00000000e-10  0.00000000e+00 \n"
                                 " 3.00000000e-10  1.20000000e+00 \n"
                                 " 4.00000000e-10  0.00000000e+00 \n"
                                 " 5.00000000e-10  1.20000000e+00 \n";
        const std::string ok = g_dir + "/good.dat";
        write_text(ok, good);
        expect("hand-made good file", {"period", ok, "x"}, {{"period_ps", 200}, {"cycles", 2}},
               1e-9);
        const std::string cut = g_dir + "/truncated.dat";
        write_text(cut, good + " 6.00000000e-10  1.2000");
        expect_error("truncated last row (cut mid-number)", {"period", cut, "x"}, "truncated");
        const std::string cut2 = g_dir + "/truncated2.dat";
        write_text(cut2, good + " 6.00000000e-10\n");
        expect_error("row with too few numbers", {"period", cut2, "x"}, "row has 1 numbers");
        const std::string garb = g_dir + "/garbled.dat";
        write_text(garb, good + " 6.00000000e-10  1.2O000000e+00 \n");
        expect_error("garbled row", {"period", garb, "x"}, "is not a number");
        const std::string word = g_dir + "/word.dat";
        write_text(word, good + " 6.00000000e-10  x1.2 \n");
        expect_error("a word in a row", {"period", word, "x"}, "'x1.2' is not a number");
        const std::string nan = g_dir + "/nan.dat";
        write_text(nan, good + " 6.00000000e-10  nan \n");
        expect_error("nan in a row", {"period", nan, "x"}, "is not a number");
        const std::string back = g_dir + "/backwards.dat";
        write_text(back, good + " 4.50000000e-10  0.00000000e+00 \n");
        expect_error("time not increasing", {"period", back, "x"}, "does not increase");
        expect_error("missing file", {"period", g_dir + "/no_such.dat", "x"}, "cannot open");
        expect_error("unknown column", {"period", ok, "v(y)"}, "no column 'v(y)'");
        expect_error("fewer edges than needed", {"period", ok, "x", "--thr", "2"},
                     "0 rising edges, need at least 2");
        const std::string nohdr = g_dir + "/noheader.dat";
        write_text(nohdr, good.substr(good.find('\n') + 1));
        expect_error("no vector names", {"period", nohdr, "x"}, "wr_vecnames");
        expect_error("unknown option", {"period", ok, "x", "--div", "4"}, "unknown option --div");
        expect_error("bad --from", {"period", ok, "x", "--from", "abc"}, "not a number");
        expect_error("missing argument", {"iq", ok, "x"}, "takes 3 arguments");
        expect_error("unknown command", {"jitter", ok, "x"}, "unknown command");
    }

    std::printf("%d passed, %d failed\n", g_pass, g_fail);
    return g_fail ? 1 : 0;
}
