#pragma once

#include <cmath>
#include <functional>
#include <queue>
#include <vector>

namespace fortiq {

// R in series with C1, both across C2; current i into the top node (vctl).
// With i constant, Q = C1 v1 + C2 v2 grows as i t and u = v2 - v1 relaxes to i R C1/(C1 + C2)
// with tau = R C1 C2/(C1 + C2).
struct Filter {
    double r = 1, c1 = 1, c2 = 1;
    double q = 0, u = 0;

    double ct() const { return c1 + c2; }
    double tau() const { return r * c1 * c2 / ct(); }
    double v1() const { return (q - c2 * u) / ct(); }
    double v2() const { return (q + c1 * u) / ct(); }
    void set(double v1_, double v2_) { q = c1 * v1_ + c2 * v2_; u = v2_ - v1_; }

    // v2(s) = a + b s + c exp(-s/tau) over the next interval at current i
    struct Path { double a, b, c, tau; };
    Path path(double i) const {
        double u_inf = i * r * c1 / ct();
        return {(q + c1 * u_inf) / ct(), i / ct(), c1 * (u - u_inf) / ct(), tau()};
    }
    void advance(double i, double dt) {
        double u_inf = i * r * c1 / ct();
        u = u_inf + (u - u_inf) * std::exp(-dt / tau());
        q += i * dt;
    }
};

inline double path_v(const Filter::Path& p, double s) { return p.a + p.b * s + p.c * std::exp(-s / p.tau); }

// integrals of v and v^2 over [0, s]
inline void path_integrals(const Filter::Path& p, double s, double& iv, double& iv2) {
    double x = s / p.tau;
    double e1 = -std::expm1(-x);                        // 1 - e^-x
    double e2 = x < 1e-3 ? x * x / 2 - x * x * x / 3    // 1 - e^-x (1 + x)
                         : 1 - std::exp(-x) * (1 + x);
    double e1d = -std::expm1(-2 * x);
    iv = p.a * s + p.b * s * s / 2 + p.c * p.tau * e1;
    iv2 = p.a * p.a * s + p.a * p.b * s * s + p.b * p.b * s * s * s / 3 + 2 * p.a * p.c * p.tau * e1
        + 2 * p.b * p.c * p.tau * p.tau * e2 + p.c * p.c * p.tau / 2 * e1d;
}

// f(v) = k0 + k1 v + k2 v^2, least squares through a band's table (exact for three points)
struct Tuning {
    double k0 = 0, k1 = 0, k2 = 0;
    double f(double v) const { return k0 + (k1 + k2 * v) * v; }
    double slope(double v) const { return k1 + 2 * k2 * v; }
    double integral(const Filter::Path& p, double s) const {
        double iv, iv2;
        path_integrals(p, s, iv, iv2);
        return k0 * s + k1 * iv + k2 * iv2;
    }
    static Tuning fit(const std::vector<double>& v, const std::vector<double>& f);
};

struct Event {
    double t;
    int kind;
    long tag;
    bool operator>(const Event& o) const { return t > o.t; }
};

using EventQueue = std::priority_queue<Event, std::vector<Event>, std::greater<Event>>;

}  // namespace fortiq
