// Edge extraction from ngspice wrdata files (see edges.hpp).
#include "edges.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <limits>
#include <ostream>
#include <sstream>

namespace edges {

namespace {

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::string fmt(double x) {
    char b[64];
    std::snprintf(b, sizeof b, "%.9g", x);
    return b;
}

std::vector<std::string> split_ws(const std::string& line) {
    std::vector<std::string> out;
    std::istringstream is(line);
    std::string w;
    while (is >> w) out.push_back(w);
    return out;
}

bool is_number(const std::string& s) {
    const char* p = s.c_str();
    char* end = nullptr;
    std::strtod(p, &end);
    return end != p && *end == '\0';
}

// Column of a vector name, or -1; column 0 (time) is not a signal.
// `x` also finds `v(x)`, and `v(x)` also finds `x`.
int find_col(const std::vector<std::string>& names, const std::string& want) {
    std::vector<std::string> tries{lower(want)};
    const std::string& w = tries[0];
    if (w.size() > 3 && w.compare(0, 2, "v(") == 0 && w.back() == ')')
        tries.push_back(w.substr(2, w.size() - 3));
    else
        tries.push_back("v(" + w + ")");
    for (const auto& n : tries)
        for (size_t c = 1; c < names.size(); ++c)
            if (lower(names[c]) == n) return static_cast<int>(c);
    return -1;
}

struct Resolved {
    int p = -1, n = -1;  // n = -1: single vector
};

Resolved resolve(const std::vector<std::string>& names, const std::string& spec,
                 const std::string& path) {
    Resolved r;
    r.p = find_col(names, spec);
    if (r.p >= 0) return r;
    // A difference P-N: try each '-' outside parentheses.
    std::vector<Resolved> found;
    int depth = 0;
    for (size_t i = 0; i < spec.size(); ++i) {
        char c = spec[i];
        if (c == '(') ++depth;
        if (c == ')') --depth;
        if (c != '-' || depth != 0 || i == 0 || i + 1 == spec.size()) continue;
        int p = find_col(names, spec.substr(0, i));
        int n = find_col(names, spec.substr(i + 1));
        if (p >= 0 && n >= 0) found.push_back({p, n});
    }
    if (found.size() == 1) return found[0];
    if (found.size() > 1)
        throw Error(path + ": signal '" + spec + "' splits into P-N in more than one way");
    std::string have;
    for (size_t c = 1; c < names.size(); ++c) have += (c > 1 ? " " : "") + names[c];
    throw Error(path + ": no column '" + spec + "' (columns: " + have + ")");
}

}  // namespace

Traces read_wrdata(const std::string& path, const std::vector<std::string>& specs,
                   double thr) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot open: " + std::strerror(errno));
    std::string line;
    if (!std::getline(in, line)) throw Error(path + ": empty file");
    if (in.eof()) throw Error(path + ": truncated: header line has no end and no rows follow");
    const std::vector<std::string> names = split_ws(line);
    if (names.empty()) throw Error(path + ": line 1 is blank, expected vector names");
    if (is_number(names[0]))
        throw Error(path + ": no header line of vector names (write it with set wr_vecnames)");
    if (lower(names[0]) != "time")
        throw Error(path + ": first column is '" + names[0] + "', not time (a transient's wrdata)");
    for (size_t c = 1; c < names.size(); ++c)
        if (lower(names[c]) == lower(names[0]))
            throw Error(path + ": time repeats in the header (write it with set wr_singlescale)");
    if (names.size() < 2) throw Error(path + ": header has time and no vector");

    std::vector<Resolved> res;
    for (const auto& s : specs) res.push_back(resolve(names, s, path));

    Traces tr;
    tr.sig.assign(specs.size(), {});
    const size_t ncol = names.size();
    std::vector<double> row(ncol);
    long lineno = 1;
    long blank_at = 0;
    while (std::getline(in, line)) {
        ++lineno;
        const bool no_newline = in.eof();
        const char* p = line.c_str();
        size_t k = 0;
        for (;;) {
            while (*p && std::isspace(static_cast<unsigned char>(*p))) ++p;
            if (!*p) break;
            char* end = nullptr;
            double x = std::strtod(p, &end);
            if (end == p || (*end && !std::isspace(static_cast<unsigned char>(*end))) ||
                !std::isfinite(x)) {
                const char* e = p;
                while (*e && !std::isspace(static_cast<unsigned char>(*e))) ++e;
                throw Error(path + ":" + std::to_string(lineno) + ": '" + std::string(p, e) +
                            "' is not a number");
            }
            if (k < ncol) row[k] = x;
            ++k;
            p = end;
        }
        if (k == 0) {  // blank: allowed only at the end of the file
            if (!blank_at) blank_at = lineno;
            continue;
        }
        if (blank_at)
            throw Error(path + ":" + std::to_string(blank_at) +
                        ": blank line inside the data (more than one data block?)");
        if (no_newline)
            throw Error(path + ":" + std::to_string(lineno) +
                        ": truncated last row (no end of line)");
        if (k != ncol)
            throw Error(path + ":" + std::to_string(lineno) + ": row has " + std::to_string(k) +
                        " numbers, header has " + std::to_string(ncol) + " columns");
        if (!tr.t.empty() && !(row[0] > tr.t.back()))
            throw Error(path + ":" + std::to_string(lineno) + ": time " + fmt(row[0]) +
                        " does not increase (previous " + fmt(tr.t.back()) + ")");
        tr.t.push_back(row[0]);
        for (size_t s = 0; s < res.size(); ++s)
            tr.sig[s].push_back(res[s].n < 0 ? row[res[s].p] - thr
                                             : row[res[s].p] - row[res[s].n]);
    }
    if (in.bad()) throw Error(path + ": read error");
    if (tr.t.size() < 2)
        throw Error(path + ": " + std::to_string(tr.t.size()) + " data rows, need at least 2");
    return tr;
}

Edges crossings(const std::vector<double>& t, const std::vector<double>& v, double from,
                double to) {
    if (t.size() != v.size()) throw Error("crossings: time and trace differ in length");
    Edges e;
    for (size_t i = 1; i < t.size(); ++i) {
        const double v0 = v[i - 1], v1 = v[i];
        const bool up = v0 < 0 && v1 >= 0, down = v0 >= 0 && v1 < 0;
        if (!up && !down) continue;
        const double tc = t[i - 1] + (0 - v0) * (t[i] - t[i - 1]) / (v1 - v0);
        if (tc < from || tc > to) continue;
        (up ? e.rise : e.fall).push_back(tc);
    }
    return e;
}

Period period(const std::vector<double>& rise) {
    if (rise.size() < 2)
        throw Error("period: " + std::to_string(rise.size()) + " rising edges, need at least 2");
    Period p;
    p.cycles = static_cast<int>(rise.size() - 1);
    p.mean = (rise.back() - rise.front()) / p.cycles;
    p.min = std::numeric_limits<double>::infinity();
    p.max = -p.min;
    for (size_t i = 1; i < rise.size(); ++i) {
        p.min = std::min(p.min, rise[i] - rise[i - 1]);
        p.max = std::max(p.max, rise[i] - rise[i - 1]);
    }
    p.freq = 1.0 / p.mean;
    return p;
}

void steady(const std::vector<double>& rise, const std::string& what) {
    if (rise.size() < 3) return;
    std::vector<double> d;
    for (size_t i = 1; i < rise.size(); ++i) d.push_back(rise[i] - rise[i - 1]);
    std::vector<double> s = d;
    std::nth_element(s.begin(), s.begin() + s.size() / 2, s.end());
    const double med = s[s.size() / 2];
    for (size_t i = 0; i < d.size(); ++i)
        if (std::fabs(d[i] - med) > kSpread * med)
            throw Error(what + ": period moves beyond the " + fmt(100 * kSpread) +
                        "% spread: the interval from " + fmt(rise[i] * 1e9) + " ns is " +
                        fmt(d[i] * 1e12) + " ps against a median of " + fmt(med * 1e12) +
                        " ps (" + std::to_string(d.size()) + " intervals)");
}

namespace {
// x wrapped into [-g/2, g/2).
double wrap(double x, double g) { return x - g * std::floor(x / g + 0.5); }
}  // namespace

Phase phase(const std::vector<double>& sig_rise, const std::vector<double>& ref_rise, int div) {
    if (ref_rise.size() < 12)
        throw Error("phase: " + std::to_string(ref_rise.size()) +
                    " reference rising edges, need at least 12 (11 whole cycles)");
    Phase ph;
    ph.t_ref_period = period(ref_rise).mean;
    const double T = ph.t_ref_period;
    if (div > 0) {
        ph.div = div;
    } else {
        if (sig_rise.size() < 2)
            throw Error("phase: " + std::to_string(sig_rise.size()) +
                        " signal rising edges, need at least 2 to pick the divide ratio");
        const double n = std::round(T / period(sig_rise).mean);
        if (n < 1) throw Error("phase: the signal is slower than the reference; give --div");
        ph.div = static_cast<int>(n);
    }
    const double g = T / ph.div;
    for (size_t k = 0; k + 1 < ref_rise.size(); ++k) {
        const double tr = ref_rise[k];
        auto a = std::lower_bound(sig_rise.begin(), sig_rise.end(), tr);
        auto b = std::lower_bound(a, sig_rise.end(), tr + T);
        if (a == b)
            throw Error("phase: no signal rising edge in the reference cycle at " +
                        fmt(tr * 1e9) + " ns");
        // Offsets on the grid, unwrapped within the cycle against the first edge.
        const double d0 = std::fmod(*a - tr, g);
        double sum = 0;
        for (auto it = a; it != b; ++it) sum += d0 + wrap(std::fmod(*it - tr, g) - d0, g);
        const double m = sum / static_cast<double>(b - a);
        double p;
        if (ph.points.empty())
            p = wrap(m, g);
        else {
            const double prev = ph.points.back().phase;
            p = m + g * std::round((prev - m) / g);
        }
        ph.points.push_back({tr, p});
    }
    const size_t n = ph.points.size();
    double sum = 0, lo = std::numeric_limits<double>::infinity(), hi = -lo;
    for (size_t i = n - 10; i < n; ++i) {
        sum += ph.points[i].phase;
        lo = std::min(lo, ph.points[i].phase);
        hi = std::max(hi, ph.points[i].phase);
    }
    ph.final = sum / 10;
    ph.step = ph.points.front().phase - ph.final;
    ph.wander = hi - lo;
    return ph;
}

double spacing_deg(const std::vector<double>& a, const std::vector<double>& b) {
    double first = 0, sum = 0;
    size_t n = 0;
    for (double q : b) {
        auto it = std::upper_bound(a.begin(), a.end(), q);  // first a edge after q
        if (it == a.begin() || it == a.end()) continue;     // need a[k] <= q < a[k+1]
        const double a0 = *(it - 1), a1 = *it;
        const double x = (q - a0) / (a1 - a0) * 360.0;
        if (n == 0) first = x;
        sum += first + wrap(x - first, 360.0);
        ++n;
    }
    if (n == 0) throw Error("spacing: no edge lies between two edges of the reference signal");
    double m = wrap(sum / static_cast<double>(n), 360.0);  // [-180, 180)
    if (m == -180.0) m = 180.0;                            // (-180, 180]
    return m;
}

double duty_pct(const Edges& e) {
    if (e.rise.size() < 2)
        throw Error("duty: " + std::to_string(e.rise.size()) + " rising edges, need at least 2");
    double high = 0;
    for (size_t k = 0; k + 1 < e.rise.size(); ++k) {
        auto f = std::upper_bound(e.fall.begin(), e.fall.end(), e.rise[k]);
        if (f == e.fall.end() || *f >= e.rise[k + 1])
            throw Error("duty: no falling edge in the cycle at " + fmt(e.rise[k] * 1e9) + " ns");
        high += *f - e.rise[k];
    }
    return 100.0 * high / (e.rise.back() - e.rise.front());
}

double worse_from_90(double r_deg, double f_deg) {
    return std::max(std::fabs(r_deg - 90.0), std::fabs(f_deg - 90.0));
}

IQ iq(const Edges& i, const Edges& q) {
    IQ r;
    r.rise_deg = spacing_deg(i.rise, q.rise);
    r.fall_deg = spacing_deg(i.fall, q.fall);
    r.err_deg = worse_from_90(r.rise_deg, r.fall_deg);
    r.duty_i_pct = duty_pct(i);
    r.duty_q_pct = duty_pct(q);
    return r;
}

Offset offset(const std::vector<double>& sig_rise, double t0) {
    const auto k = std::lower_bound(sig_rise.begin(), sig_rise.end(), t0);
    if (k == sig_rise.end())
        throw Error("offset: no signal rising edge at or after the reference edge at " +
                    fmt(t0 * 1e9) + " ns");
    // A first P from up to 10 edges each side of t1, then the edges within
    // t0 +/- 10 P.
    const auto lo0 = k - std::min<std::ptrdiff_t>(10, k - sig_rise.begin());
    const auto hi0 = k + std::min<std::ptrdiff_t>(10, sig_rise.end() - 1 - k);
    if (hi0 - lo0 < 2)
        throw Error("offset: " + std::to_string(hi0 - lo0 + 1) +
                    " signal rising edges in the file, need at least 3");
    const double p0 = (*hi0 - *lo0) / static_cast<double>(hi0 - lo0);
    const auto a = std::lower_bound(sig_rise.begin(), sig_rise.end(), t0 - 10 * p0);
    const auto b = std::upper_bound(a, sig_rise.end(), t0 + 10 * p0);
    if (b - a < 3)
        throw Error("offset: " + std::to_string(b - a) +
                    " signal rising edges within 10 periods of the reference edge,"
                    " need at least 3");
    steady(std::vector<double>(a, b), "offset: signal");
    Offset o;
    o.t_ref = t0;
    o.sig_edges = static_cast<int>(b - a);
    o.sig_period = (*(b - 1) - *a) / static_cast<double>(b - a - 1);
    o.offset = wrap(*k - t0, o.sig_period);
    return o;
}

Spur spur(const std::vector<double>& sig_rise, const std::vector<double>& ref_rise) {
    if (ref_rise.size() < 5)
        throw Error("spur: " + std::to_string(ref_rise.size()) +
                    " reference rising edges, need at least 5 (4 whole cycles)");
    Spur r;
    r.ref_cycles = static_cast<int>(ref_rise.size() - 1);
    const double r0 = ref_rise.front(), T = period(ref_rise).mean;
    const auto a = std::lower_bound(sig_rise.begin(), sig_rise.end(), r0);
    const auto b = std::lower_bound(a, sig_rise.end(), ref_rise.back());
    const size_t M = static_cast<size_t>(b - a);
    r.sig_edges = static_cast<int>(M);
    r.ref_period = T;
    // 2 f_ref is seen without aliasing only above 4 edges a reference cycle.
    if (M <= 4 * static_cast<size_t>(r.ref_cycles))
        throw Error("spur: " + std::to_string(M) + " signal rising edges in " +
                    std::to_string(r.ref_cycles) +
                    " reference cycles, need more than 4 a cycle");
    const std::vector<double> t(a, b);
    r.sig_period = period(t).mean;

    // Least squares on the basis 1, u, u^2 - <u^2> of the odd integers
    // u_i = 2i - (M - 1), orthogonal over the edges: no system to solve, and
    // a train exactly linear in times that sum exactly leaves d_i = 0.
    std::vector<double> y(M), u(M), q(M), d(M);
    double su2 = 0;
    for (size_t i = 0; i < M; ++i) {
        y[i] = t[i] - t[0];
        u[i] = 2.0 * static_cast<double>(i) - static_cast<double>(M - 1);
        su2 += u[i] * u[i];
    }
    const double mu2 = su2 / static_cast<double>(M);
    double s0 = 0, s1 = 0, s2 = 0, sq2 = 0;
    for (size_t i = 0; i < M; ++i) {
        q[i] = u[i] * u[i] - mu2;
        s0 += y[i];
        s1 += y[i] * u[i];
        s2 += y[i] * q[i];
        sq2 += q[i] * q[i];
    }
    const double c0 = s0 / static_cast<double>(M), c1 = s1 / su2, c2 = s2 / sq2;
    double lo = std::numeric_limits<double>::infinity(), hi = -lo;
    for (size_t i = 0; i < M; ++i) {
        d[i] = y[i] - (c0 + c1 * u[i] + c2 * q[i]);
        lo = std::min(lo, d[i]);
        hi = std::max(hi, d[i]);
    }
    r.jitter_pp = hi - lo;

    // |c| at harmonic h of f_ref, and the spur it makes.
    auto tone = [&](int h, double& pm, double& dbc) {
        double re = 0, im = 0;
        for (size_t i = 0; i < M; ++i) {
            const double w = 2 * M_PI * h * std::fmod((t[i] - r0) / T, 1.0);
            re += d[i] * std::cos(w);
            im -= d[i] * std::sin(w);
        }
        pm = 2.0 / static_cast<double>(M) * std::hypot(re, im);
        if (pm == 0)
            throw Error("spur: the edge residuals have nothing at " +
                        std::string(h == 1 ? "f_ref" : "2 f_ref") +
                        " (|c| = 0 exactly), no spur level in dBc");
        const double beta = 2 * M_PI * pm / r.sig_period;
        dbc = 20 * std::log10(beta / 2);
    };
    tone(1, r.pm, r.spur_dbc);
    tone(2, r.pm2, r.spur2_dbc);
    return r;
}

Halves halves(const std::vector<double>& sig_rise, const Edges& ref) {
    // REF's crossings in time order; true for a rising one.
    std::vector<std::pair<double, bool>> x;
    for (double e : ref.rise) x.push_back({e, true});
    for (double e : ref.fall) x.push_back({e, false});
    std::sort(x.begin(), x.end());
    Halves h{};
    double sum_lo = 0, sum_hi = 0;
    for (size_t i = 0; i + 1 < sig_rise.size(); ++i) {
        const double ta = sig_rise[i], tb = sig_rise[i + 1];
        // The last REF crossing at or before ta and the first after it.
        const auto nx = std::upper_bound(x.begin(), x.end(), std::make_pair(ta, true));
        if (nx == x.begin() || nx == x.end()) continue;  // half not bounded on both sides
        const auto pv = nx - 1;
        if (tb > nx->first || pv->second == nx->second) continue;  // across an edge
        if (pv->second)
            sum_hi += tb - ta, ++h.periods_high;
        else
            sum_lo += tb - ta, ++h.periods_low;
    }
    if (h.periods_low < 10 || h.periods_high < 10)
        throw Error("halves: " + std::to_string(h.periods_low) +
                    " signal periods while REF is low and " + std::to_string(h.periods_high) +
                    " while high lie wholly inside a half, need at least 10 in each");
    h.f_low = h.periods_low / sum_lo;
    h.f_high = h.periods_high / sum_hi;
    h.df = h.f_high - h.f_low;
    return h;
}

double parse_value(const std::string& s) {
    const char* p = s.c_str();
    char* end = nullptr;
    const double x = std::strtod(p, &end);
    if (end == p || !std::isfinite(x)) throw Error("'" + s + "' is not a number");
    std::string u = lower(end);
    double scale = 1;
    static const struct { const char* sfx; double k; } table[] = {
        {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3},  {"k", 1e3},   {"g", 1e9}};
    for (const auto& t : table)
        if (u.compare(0, std::strlen(t.sfx), t.sfx) == 0) {
            scale = t.k;
            u = u.substr(std::strlen(t.sfx));
            break;
        }
    if (!(u.empty() || u == "s" || u == "v")) throw Error("'" + s + "' is not a number");
    return x * scale;
}

// ---------------------------------------------------------------- command

namespace {

std::string usage() {
    return
    "usage: edges period FILE SIG [--from T] [--to T]\n"
    "       edges duty   FILE SIG [--from T] [--to T]\n"
    "       edges phase  FILE SIG REF [--div N] [--from T] [--to T] [--out CSV]\n"
    "       edges iq     FILE IP-IN QP-QN [--from T] [--to T]\n"
    "       edges offset FILE SIG REF [--from T]\n"
    "       edges spur   FILE SIG REF [--from T] [--to T]\n"
    "       edges halves FILE SIG REF [--from T] [--to T]\n"
    "  SIG is a vector (v(x) or x) crossing --thr V (default --vdd V / 2, else 0.6),\n"
    "  or a difference P-N crossing 0. Times in s, SPICE suffixes allowed (10n).\n"
    "  Every command refuses (exit 2) a signal whose rising-edge interval leaves its\n"
    "  median by more than " + fmt(100 * kSpread) +
    "% in the window (offset: in the edges P is taken from).\n";
}

void line(std::string& o, const char* name, double x) { o += std::string(name) + " = " + fmt(x) + "\n"; }

}  // namespace

int run_cli(int argc, const char* const* argv, std::ostream& out, std::ostream& err) {
    try {
        if (argc < 2) throw Error("no command given");
        const std::string cmd = argv[1];
        if (cmd == "-h" || cmd == "--help" || cmd == "help") {
            out << usage();
            return 0;
        }
        size_t npos;
        if (cmd == "period" || cmd == "duty")
            npos = 2;
        else if (cmd == "phase" || cmd == "iq" || cmd == "offset" || cmd == "spur" ||
                 cmd == "halves")
            npos = 3;
        else
            throw Error("unknown command '" + cmd +
                        "' (period, duty, phase, iq, offset, spur, halves)");

        std::vector<std::string> pos;
        double from = -std::numeric_limits<double>::infinity();
        double to = std::numeric_limits<double>::infinity();
        double thr = 0.6;
        bool have_thr = false, have_vdd = false;
        int div = 0;
        std::string csv;
        for (int a = 2; a < argc; ++a) {
            const std::string o = argv[a];
            if (o.size() < 3 || o.compare(0, 2, "--") != 0) {
                pos.push_back(o);
                continue;
            }
            if (a + 1 >= argc) throw Error("option " + o + " needs a value");
            const std::string v = argv[++a];
            if (o == "--from")
                from = parse_value(v);
            else if (o == "--to" && cmd != "offset")
                to = parse_value(v);
            else if (o == "--thr") {
                thr = parse_value(v);
                have_thr = true;
            } else if (o == "--vdd") {
                if (!have_thr) thr = parse_value(v) / 2;
                have_vdd = true;
            } else if (o == "--div" && cmd == "phase") {
                char* end = nullptr;
                const long n = std::strtol(v.c_str(), &end, 10);
                if (end == v.c_str() || *end || n < 1 || n > 1000000)
                    throw Error("--div needs a whole number >= 1, got '" + v + "'");
                div = static_cast<int>(n);
            } else if (o == "--out" && cmd == "phase")
                csv = v;
            else
                throw Error("unknown option " + o + " for " + cmd);
        }
        if (have_thr && have_vdd) throw Error("give --thr or --vdd, not both");
        if (pos.size() != npos)
            throw Error(cmd + " takes " + std::to_string(npos) + " arguments (FILE and signals), got " +
                        std::to_string(pos.size()));
        if (!(from < to)) throw Error("--from must be before --to");

        const std::vector<std::string> specs(pos.begin() + 1, pos.end());
        const Traces tr = read_wrdata(pos[0], specs, thr);
        std::vector<Edges> e;
        for (size_t s = 0; s < specs.size(); ++s) e.push_back(crossings(tr.t, tr.sig[s], from, to));
        // offset measures SIG's period about the reference edge from all the file holds.
        if (cmd == "offset")
            e[0] = crossings(tr.t, tr.sig[0], -std::numeric_limits<double>::infinity(), to);
        else
            for (size_t s = 0; s < specs.size(); ++s) steady(e[s].rise, specs[s]);

        std::string o;
        if (cmd == "period") {
            const Period p = period(e[0].rise);
            line(o, "f_ghz", p.freq * 1e-9);
            line(o, "period_ps", p.mean * 1e12);
            line(o, "period_min_ps", p.min * 1e12);
            line(o, "period_max_ps", p.max * 1e12);
            line(o, "cycles", p.cycles);
        } else if (cmd == "duty") {
            line(o, "duty_pct", duty_pct(e[0]));
        } else if (cmd == "iq") {
            const IQ r = iq(e[0], e[1]);
            line(o, "iq_rise_deg", r.rise_deg);
            line(o, "iq_fall_deg", r.fall_deg);
            line(o, "iq_err_deg", r.err_deg);
            line(o, "duty_i_pct", r.duty_i_pct);
            line(o, "duty_q_pct", r.duty_q_pct);
        } else if (cmd == "offset") {
            if (e[1].rise.empty())
                throw Error("offset: no reference rising edge" +
                            (std::isfinite(from) ? " after --from " + fmt(from * 1e9) + " ns"
                                                 : std::string(" in the file")));
            const Offset r = offset(e[0].rise, e[1].rise.front());
            line(o, "offset_ps", r.offset * 1e12);
            line(o, "sig_period_ps", r.sig_period * 1e12);
            line(o, "t_ref_ns", r.t_ref * 1e9);
        } else if (cmd == "spur") {
            const Spur r = spur(e[0].rise, e[1].rise);
            line(o, "spur_dbc", r.spur_dbc);
            line(o, "pm_ps", r.pm * 1e12);
            line(o, "spur2_dbc", r.spur2_dbc);
            line(o, "pm2_ps", r.pm2 * 1e12);
            line(o, "ref_cycles", r.ref_cycles);
            line(o, "jitter_pp_ps", r.jitter_pp * 1e12);
        } else if (cmd == "halves") {
            const Halves r = halves(e[0].rise, e[1]);
            line(o, "f_low_ghz", r.f_low * 1e-9);
            line(o, "f_high_ghz", r.f_high * 1e-9);
            line(o, "df_mhz", r.df * 1e-6);
            line(o, "periods_low", r.periods_low);
            line(o, "periods_high", r.periods_high);
        } else {
            const Phase ph = phase(e[0].rise, e[1].rise, div);
            line(o, "div", ph.div);
            line(o, "ref_period_ps", ph.t_ref_period * 1e12);
            line(o, "ref_cycles", static_cast<double>(ph.points.size()));
            line(o, "step_ps", ph.step * 1e12);
            line(o, "wander_ps", ph.wander * 1e12);
            line(o, "phase_final_ps", ph.final * 1e12);
            if (!csv.empty()) {
                std::ofstream f(csv);
                if (!f) throw Error(csv + ": cannot write: " + std::strerror(errno));
                f << "# generated by edges phase (measure/edges.cpp) from " << pos[0] << ": "
                  << specs[0] << " against " << specs[1] << ", div " << ph.div << "\n";
                f << "t_ref_ns,phase_ps\n";
                char b[96];
                for (const auto& pt : ph.points) {
                    std::snprintf(b, sizeof b, "%.9g,%.9g\n", pt.t_ref * 1e9, pt.phase * 1e12);
                    f << b;
                }
                f.close();
                if (!f) throw Error(csv + ": write failed");
            }
        }
        out << o;
        out.flush();
        return 0;
    } catch (const std::exception& ex) {
        err << "edges: " << ex.what() << "\n";
        return 2;
    }
}

}  // namespace edges
