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

// each source's phase noise at the output, rad^2/Hz, single sided; integrated, rad^2
struct NoisePoint {
    double f, osc, tune, kt, pump, ref, filter_r;
    double inband() const { return kt + pump + ref; }
    double total() const { return osc + tune + inband() + filter_r; }
};

// a spectrum given on the grid fs: log-log between points, flat beyond the ends
double spectrum_at(const std::vector<double>& fs, const std::vector<double>& s, double f);
std::vector<NoisePoint> phase_noise(const Params& p, double f_lo, double f_hi, int n);
NoisePoint integrated_noise(const Params& p, double f_lo, double f_hi);
double rj_seconds(const Params& p, double f_lo, double f_hi);

}  // namespace fortiq
