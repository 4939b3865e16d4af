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
// their ramp ends and a coarse grid, from 0 to t_end.
std::string write_waves(const std::string& file, const std::vector<Square>& w, double t_end,
                        double grid) {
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
        std::fprintf(f, " %.15e", t);
        for (const auto& s : w) std::fprintf(f, " %.15e", value(s, t));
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
            // Cycle phase 150 ps, 4.5 ps less a cycle down to 60 ps at cycle
            // 20; edges +10 / -10 ps about it (even / odd j), so each cycle's
            // edges lie on both sides of the grid's wrap (160 ps = 3.75 ps)
            // and all 32 stay inside their reference cycle.
            const double ph = 150e-12 - 4.5e-12 * std::min(k, 20);
            for (int j = 0; j < 32; ++j) {
                const double te = tr + j * g + ph + (j % 2 ? -10e-12 : 10e-12);
                sig.rise.push_back(te), sig.fall.push_back(te + g / 2);
            }
        }
        sig.w = 8e-12, ref.w = 50e-12;
        const std::string f = write_waves("phase.dat", {ref, sig}, 1e-9 + (ncyc + 0.5) * T, 40e-12);
        const std::string csv = g_dir + "/phase.csv";
        // First cycle: 150 ps = -6.25 ps on the grid; last ten: 60 ps = -96.25
        // ps, past -g/2, so it must stay unwrapped (not jump to +60 ps).
        expect("phase step across the wrap", {"phase", f, "d4", "ref", "--out", csv},
               {{"div", 32}, {"ref_period_ps", 5000}, {"ref_cycles", 40}, {"step_ps", 90},
                {"wander_ps", 0}, {"phase_final_ps", -96.25}}, 1e-6);
        std::ifstream in(csv);
        std::string l1, l2, l3, last, l;
        std::getline(in, l1), std::getline(in, l2), std::getline(in, l3);
        int rows = 1;
        while (std::getline(in, l)) last = l, ++rows;
        report("phase CSV: comment, header, 40 rows",
               l1.rfind("# generated by edges", 0) == 0 && l2 == "t_ref_ns,phase_ps" &&
                   l3 == "1,-6.25" && rows == 40 && last == "196,-96.25",
               "'" + l2 + "', first '" + l3 + "', last '" + last + "', " + std::to_string(rows) +
                   " rows");
        expect("phase --div 32 given, --from after the first cycle",
               {"phase", f, "d4", "ref", "--div", "32", "--from", "5.5n"},
               {{"div", 32}, {"ref_cycles", 39}, {"step_ps", 90 - 4.5}, {"wander_ps", 0}}, 1e-6);
        expect_error("phase with too few reference cycles", {"phase", f, "d4", "ref", "--to", "50n"},
                     "need at least 12");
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
