#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace fortiq {

struct Params {
    std::string source, corner;
    double f_ref = 0;
    int n_div = 0;
    std::vector<double> vctl_pts;
    std::array<std::vector<double>, 8> f_band;
    double kvco_lock = 0;
    double ad = 0, gm_ss = 0, hold_frac = 0;
    double q_ss0 = 0;   // optional: ss_pump's charge into vctl a hold at zero held difference
    // optional, all three or none: the samplers' edge kick on the oscillator over the reference
    // cycle after a hold at phase x, Hz: kick_f0 + kick_fc cos(2 pi x/P) + kick_fs sin(2 pi x/P)
    double kick_f0 = 0, kick_fc = 0, kick_fs = 0;
    double i_fll_up = 0, i_fll_dn = 0;
    double dead_zone = 0, div_delay = 0;
    double r_lf = 0, c1_lf = 0, c2_lf = 0;
    double v_pre = 0;
    double rail_hi = 0, rail_lo = 0, inner_hi = 0, inner_lo = 0;
    double cmp_slope = 0, cmp_offset = 0;
    double iq_raw = 0, iq_dvctl = 0;
    double trim_step = 0, dac_step = 0;
    // noise keys: all or none (no rj estimate then). The spectra are one-sided densities on the
    // grid noise_f, read log-log between its points and flat beyond them.
    bool has_noise = false;
    double pn_osc_1m = 0, pn_osc_corner = 0;
    std::vector<double> noise_f;                  // Hz, rising
    std::vector<double> in_kt, in_pump, in_ref;   // A^2/Hz at the filter input
    std::vector<double> vn_filt;                  // V^2/Hz, the filter's open-circuit noise at vctl
    std::vector<double> vn_tune;                  // V^2/Hz, the tuning path referred to vctl
    double temp = 0;
};

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// step_only: the step mode's keys alone (docs/model.md, "Step mode")
Params read_params(const std::string& path, bool step_only = false);
Params parse_params(const std::string& text, const std::string& name, bool step_only = false);

}  // namespace fortiq
