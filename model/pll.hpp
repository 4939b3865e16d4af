#pragma once

#include <cstdint>
#include <functional>
#include <memory>
#include <vector>

#include "analog.hpp"
#include "params.hpp"

class Vfortiq_ctrl;

namespace fortiq {

// the logic's outputs as the analog side sees them
struct Controls {
    bool bias_en = false, osc_en = false, pre = false, fll_en = false, ss_en = false;
    int band = 0, gain = 1, trim = 8, dac = 16;
    bool cmp_en = false, cmp_inv = false;
    bool lock = false, lol = false, cal_fail = false;
};

// the register bus, as driven before a rising edge of clk and read after it
struct Bus {
    int addr = 0, wdata = 0;
    bool we = false;
    int rdata = 0;
};

class Pll {
public:
    explicit Pll(const Params& p);
    ~Pll();

    void run_until(double t);

    double t() const { return t_; }
    double vctl() const;
    double vc1() const;
    int band() const { return ctl_.band; }
    bool lock() const { return ctl_.lock; }
    bool lol() const { return ctl_.lol; }
    bool cal_fail() const { return ctl_.cal_fail; }
    int trim() const { return ctl_.trim; }
    int dac() const { return ctl_.dac; }
    const Controls& controls() const { return ctl_; }
    double t_lock_rise() const { return t_lock_rise_; }   // last rise of lock, s
    double f_osc() const;
    double f_band(int band, double v) const { return bands_[band & 7].f(v); }   // the table's curve, no offset

    // phase error at the last hold instant: the stable crossing's time less the hold's, s
    // (negative: the oscillator early), as benches/loop.py and `edges phase` count it
    double phase_err() const { return phase_err_; }
    double t_last_ref() const { return t_ref_last_; }
    double iq_err_deg() const;  // I/Q error the buffers make now, degrees
    bool pe() const { return pe_; }

    void set_f_offset(double hz) { f_offset_ = hz; }
    // reference stopped: no edges reach the samplers (no kick), the PFD or clk (clk rests where it is)
    void set_ref_on(bool on) { ref_on_ = on; if (!on) kick_ = 0; }
    void set_div_delay(double s) { div_delay_ = s; }
    void force_vctl(double v);
    void release_vctl();
    void set_rst_n(bool on);
    void set_divider_phase(long k) { div_phase_ = k; if (!osc_on()) n_rise_ = k; }   // cleared chain's count  // low asserts at once, high is taken at the next clk edge

    // register bus: writes queue, one a clk cycle; a read holds addr over one clk edge
    void reg_write(int addr, int data);
    int reg_read(int addr);
    // called before every rising edge of clk with the bus it drives; rdata filled after the edge
    void on_clk(std::function<void(Bus&)> hook) { clk_hook_ = std::move(hook); }

    // analog side held at these controls, whatever the logic drives (tests, step mode)
    void hold_controls(const Controls& c) { held_ = c; hold_ = true; set_controls(c); }
    void release_controls() { hold_ = false; }

    // tuning of the band in use replaced by its line through (v0, f0) with slope kvco_lock
    void set_linear_tuning(double v0, double f0);
    // preset state: filter at v, oscillator phase error s seconds at the next hold
    void preset(double v, double phase_err_s);

    // after each reference cycle: its hold instant, the phase error there, and the mean over the
    // cycle's stable crossings taken as `edges phase` does (modulo 1/(n_div f_ref))
    std::function<void(double t_hold, double at_hold, double mean)> on_ref;

    Vfortiq_ctrl& logic() { return *ctrl_; }

private:
    bool osc_on() const;
    bool filter_held() const;
    Filter::Path path(double i) const;
    void advance_analog(double dt);
    double next_crossing(double t_limit) const;
    double i_filter() const;
    void on_osc_rise();
    void on_ref_rise();
    void on_ref_fall();
    void on_clk_rise();
    void on_div32_rise();
    void pfd_reset();
    void read_outputs();
    void set_controls(const Controls& n);

    Params p_;
    std::unique_ptr<Vfortiq_ctrl> ctrl_;
    Filter lf_;
    Tuning bands_[8], tune_, lin_;
    EventQueue q_;

    double t_ = 0;
    double theta_ = 0;          // oscillator phase since the last stable crossing, cycles
    long n_rise_ = 0;           // stable crossings since osc_en
    long div_gen_ = 0, div_phase_ = 0;
    double f_offset_ = 0, div_delay_ = 0;
    double kick_ = 0;           // the samplers' kick since the last hold, Hz
    bool ref_on_ = true;
    bool forced_ = false;
    double v_forced_ = 0;
    bool linear_ = false;

    Controls ctl_, held_;
    bool hold_ = false;
    bool rst_n_ = false;
    bool clk_ = false, ckcnt_ = false, pe_ = false;

    bool held_on_ = false;      // sampler holding, pump on
    double i_ss_ = 0;

    bool up_ = false, dn_ = false, up_out_ = false, dn_out_ = false;
    long pfd_gen_ = 0;

    double t_ref_last_ = -1, phase_err_ = 0, t_lock_rise_ = -1;
    double cycle_t_ = -1, cycle_sum_ = 0, cycle_w0_ = 0, cycle_err_ = 0;
    int cycle_n_ = 0;

    std::vector<std::pair<int, int>> writes_;
    int read_addr_ = -1;
    std::function<void(Bus&)> clk_hook_;
    Bus bus_;
};

struct LockRun {
    bool locked = false;
    double t_lock = 0;          // from reset release, s
    int band = 0;
    double vctl = 0;
    bool cal_fail = false;
};

// cold start: reset released at t_release; lock counts from its last rise once held for `hold`
LockRun cold_start(const Params& p, double hold = 5e-6, double limit = 60e-6, double t_release = 50e-9,
                   const std::function<void(const Pll&)>& every_10ns = nullptr);

// the locked loop from a preset (logic held by register override, FLL off, ss on, tuning the
// line through (vctl, f_preset) with slope kvco_lock, f_preset n_div f_ref unless given); phase
// error at each hold, s, as `edges phase`
struct StepPoint {
    double t, phase_hold, phase_err;   // phase_err is the cycle's mean, as the transistor record
};
std::vector<StepPoint> step_response(const Params& p, int band, double vctl, double step_s, int cycles,
                                     double f_preset = 0);

}  // namespace fortiq
