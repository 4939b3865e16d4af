#include "analog.hpp"

#include <stdexcept>

namespace fortiq {

Tuning Tuning::fit(const std::vector<double>& v, const std::vector<double>& f) {
    size_t n = v.size();
    if (n != f.size() || n < 2) throw std::invalid_argument("tuning fit: needs 2 points or more");
    Tuning t;
    if (n == 2) {
        t.k1 = (f[1] - f[0]) / (v[1] - v[0]);
        t.k0 = f[0] - t.k1 * v[0];
        return t;
    }
    // normal equations in x = v - mean, for conditioning
    double m = 0;
    for (double x : v) m += x;
    m /= n;
    double s[5] = {0, 0, 0, 0, 0}, r[3] = {0, 0, 0};
    for (size_t i = 0; i < n; ++i) {
        double x = v[i] - m, p = 1;
        for (int k = 0; k < 5; ++k) {
            s[k] += p;
            if (k < 3) r[k] += p * f[i];
            p *= x;
        }
    }
    double a[3][4] = {{s[0], s[1], s[2], r[0]}, {s[1], s[2], s[3], r[1]}, {s[2], s[3], s[4], r[2]}};
    for (int c = 0; c < 3; ++c) {
        int piv = c;
        for (int i = c + 1; i < 3; ++i)
            if (std::fabs(a[i][c]) > std::fabs(a[piv][c])) piv = i;
        if (a[piv][c] == 0) throw std::invalid_argument("tuning fit: vctl points not distinct");
        for (int k = 0; k < 4; ++k) std::swap(a[c][k], a[piv][k]);
        for (int i = 0; i < 3; ++i) {
            if (i == c) continue;
            double g = a[i][c] / a[c][c];
            for (int k = 0; k < 4; ++k) a[i][k] -= g * a[c][k];
        }
    }
    double c0 = a[0][3] / a[0][0], c1 = a[1][3] / a[1][1], c2 = a[2][3] / a[2][2];
    // f = c0 + c1 (v - m) + c2 (v - m)^2
    t.k2 = c2;
    t.k1 = c1 - 2 * c2 * m;
    t.k0 = c0 - c1 * m + c2 * m * m;
    return t;
}

}  // namespace fortiq
