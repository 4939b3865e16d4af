// Every fault in the input throws edges::Error; nothing returns a silent zero.
#pragma once

#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace edges {

struct Error : std::runtime_error {
    explicit Error(const std::string& what) : std::runtime_error(what) {}
};

// Traces read from one wrdata file: the time column and one zero-crossing
// trace a requested signal.
struct Traces {
    std::vector<double> t;
    std::vector<std::vector<double>> sig;
};

// Read FILE, written by ngspice with `set wr_singlescale` and `set wr_vecnames`.
// Each spec is a vector name (`v(x)` or `x`) or a difference `P-N`; a single
// vector gets `thr` subtracted, a difference crosses at 0.
Traces read_wrdata(const std::string& path, const std::vector<std::string>& specs,
                   double thr);

struct Edges {
    std::vector<double> rise, fall;
};

// Zero crossings of v(t), linearly interpolated, with t in [from, to].
// Rising: v goes from < 0 to >= 0; falling: from >= 0 to < 0.
Edges crossings(const std::vector<double>& t, const std::vector<double>& v,
                double from, double to);

struct Period {
    double mean, min, max;  // s
    double freq;            // Hz, 1 / mean
    int cycles;             // rising-edge intervals measured
};
// From rising edges; needs at least 2.
Period period(const std::vector<double>& rise);

// Every rising-edge interval must lie within kSpread of the median interval;
// a record whose period moves further (a mode change, a divider that halves,
// a glitch) throws, naming `what` and the first interval outside.
constexpr double kSpread = 0.05;
void steady(const std::vector<double>& rise, const std::string& what);

struct PhasePoint {
    double t_ref;  // s, the reference rising edge
    double phase;  // s, unwrapped
};
struct Phase {
    int div;            // N: signal edges on the grid of T/N
    double t_ref_period;  // T, s
    std::vector<PhasePoint> points;
    double step;    // first point minus the mean of the last ten
    double wander;  // max - min over the last ten
    double final;   // mean of the last ten
};
// Phase of sig's rising edges against ref's rising edges. div = 0 picks N as
// the rounded ratio of T to sig's mean period. Needs 11 reference cycles.
Phase phase(const std::vector<double>& sig_rise, const std::vector<double>& ref_rise,
            int div);

// Spacing of b's edges after the nearest preceding edge of a, in degrees of
// a's local period (a[k+1] - a[k]), averaged and wrapped to (-180, 180].
double spacing_deg(const std::vector<double>& a, const std::vector<double>& b);

// Percent of the time high over whole cycles from the first to the last rising edge.
double duty_pct(const Edges& e);

// The worse (larger) of |r - 90| and |f - 90|.
double worse_from_90(double r_deg, double f_deg);

struct IQ {
    double rise_deg, fall_deg, err_deg, duty_i_pct, duty_q_pct;
};
IQ iq(const Edges& i, const Edges& q);

struct Offset {
    double offset;      // s, t1 - t0 wrapped into [-P/2, P/2)
    double sig_period;  // P, s
    double t_ref;       // t0, s
    int sig_edges;      // edges P was measured over
};
// The oscillator's phase at the reference edge t0: t1 is sig's first rising
// edge at or after t0, P sig's mean period over its rising edges within
// [t0 - 10 P, t0 + 10 P] (those the file has; at least 3).
Offset offset(const std::vector<double>& sig_rise, double t0);

struct Spur {
    double spur_dbc, spur2_dbc;  // dBc at f_osc +/- f_ref and +/- 2 f_ref
    double pm, pm2;              // s, |c| at f_ref and 2 f_ref
    double jitter_pp;            // s, max - min of the residuals
    double ref_period, sig_period;  // T and P, s
    int ref_cycles, sig_edges;      // K and M
};
// Reference spur from edge times: sig's rising edges over the K whole
// reference cycles between ref's first and last rising edge (K >= 4, more than
// 4 sig edges a cycle), less a least-squares quadratic in the edge index; the
// residuals' DFT at f_ref and 2 f_ref, c = (2/M) sum d_i exp(-j 2 pi h t_i / T),
// is narrow-band PM of beta = 2 pi |c| / P, a spur of 20 log10(beta / 2) dBc.
Spur spur(const std::vector<double>& sig_rise, const std::vector<double>& ref_rise);

struct Halves {
    double f_low, f_high;  // Hz, 1 / mean period while ref is low, high
    double df;             // Hz, f_high - f_low
    int periods_low, periods_high;
};
// Sig's frequency while ref is low and while it is high, from the sig periods
// (rising edge to rising edge) that lie wholly inside one ref half, between
// two of ref's crossings; periods across a ref edge are left out. Needs 10
// periods in each half.
Halves halves(const std::vector<double>& sig_rise, const Edges& ref);

// A time or voltage with an optional SPICE scale suffix (f p n u m k meg g).
double parse_value(const std::string& s);

// The `edges` command; edges_main.cpp calls it. Returns the exit status:
// 0 on success, 2 on any bad input or usage.
int run_cli(int argc, const char* const* argv, std::ostream& out, std::ostream& err);

}  // namespace edges
