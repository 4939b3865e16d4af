#pragma once

#include <complex>
#include <vector>

#include "params.hpp"

namespace fortiq {

using cplx = std::complex<double>;

// the sampled loop linearised at the lock point: state (q, u, theta) at each hold instant,
// q = C1 v1 + C2 v2, u = v2 - v1, theta the oscillator's phase in cycles
struct SampledLoop {
    double a[3][3];   // free run over one reference period
    double b[3];      // one ampere held for hold_frac of the period
    double k;         // pump current per cycle of phase error, A (2 pi Kpd while held)
    double T, f_osc;

    SampledLoop(const Params& p, double gain = 1.0);
    cplx h(double f) const;   // closed-loop phase transfer at offset f
};

struct LoopFigures {
    double bw_hz, peaking_db, kpd_avg;
    double fc_hz, pm_deg;   // open-loop unity gain, L = H/(1 - H), and its phase margin
};

LoopFigures loop_figures(const Params& p, double gain = 1.0);

struct NoisePoint {
    double f, osc, inband, filter_r;   // rad^2/Hz, single sided, at the output
    double total() const { return osc + inband + filter_r; }
};

std::vector<NoisePoint> phase_noise(const Params& p, double f_lo, double f_hi, int n);
double rj_seconds(const Params& p, double f_lo, double f_hi);

}  // namespace fortiq
