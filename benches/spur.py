#!/usr/bin/env python3
"""Spur bench: the samplers, pump and filter in lock with the oscillator, on transistors: the
reference spur (spur_dbc), and the track-versus-hold frequency step of design-review R5 with and
without the dummy sampler (df_mhz, df_nodummy_mhz). The closed run starts at the lock point and
lasts about ten reference cycles; the settling closed loop is the loop bench's."""


import math

import numpy as np

from benchlib import BenchError, corner, edges, includes, main, measured, preset_search, reference, run

F_TARGET = 6.4e9
T_REF = 5e-9
N = 32
T_VCO = T_REF / N
REF_DELAY = 28e-9          # first hold: the oscillator and its amplitude loop settle by about 20 ns
OPEN_NS = 10               # open runs: frequency over the last 10 ns before the first hold
R5_NS = 20                 # and the R5 halves over the 20 ns after it (4 reference cycles, 16 periods a half)
RUN_NS = 62                # closed run after the first hold: 12 reference cycles
SPUR_CYCLES = 10           # spur window: the last 10 reference cycles
# Lock phase: where the stable crossing of d4 settles against ref's rising 50% point in this deck,
# read from this bench's own twelve-cycle runs while designing (typ from 14.7 to -0.5 ps and
# slowing, fast from 10.1 to -11.7 ps; slow a first guess). The closed run starts there; the
# bench refuses a run whose phase still moves more than LOCK_WANDER_PS over the last ten cycles.
LOCK_OFFSET_PS = {"typ": -1.7, "slow": 5.0, "fast": -16.0}
# Corner: (band code, first vctl guess), as in benches/loop.py.
PRESET = {"typ": (4, 0.626), "slow": (3, 0.571), "fast": (4, 0.588)}
# local Kvco at the lock point (osc bench), for the first step only
K_GUESS = {"typ": 1.21e9, "slow": 0.80e9, "fast": 1.58e9}
# ss_pump pushes current into vctl while its held inp is above inn; the sampler does not invert.
PUMP_SIGN = +1


# Largest phase movement over the last ten reference cycles for the loop to count as in lock here.
LOCK_WANDER_PS = 5.0


def ripple_spurs(data, t_to, kvco, cycles=SPUR_CYCLES):
    """The held ripple's FM sidebands at f_ref and 2 f_ref: vctl in each of the last reference
    cycles less the line through its ends (the loop's slow correction), averaged over the cycles;
    a harmonic of amplitude A gives a sideband of Kvco A / (2 k f_ref) of the carrier. A loop
    still settling leaves its correction in the ripple, so the figure errs high."""
    d = np.loadtxt(data, skiprows=1)
    t, v = d[:, 0], d[:, 4]
    if t[0] > t_to - cycles * T_REF:
        raise BenchError(f"ripple window of {cycles} reference cycles starts before the record")
    grid = np.linspace(0, T_REF, 401)
    ripple = np.zeros_like(grid)
    for k in range(cycles):
        y = np.interp(t_to - (k + 1) * T_REF + grid, t, v)
        ripple += (y - y[0] - (y[-1] - y[0]) * grid / T_REF) / cycles
    spurs = []
    for k in (1, 2):
        a = 2 * abs(np.trapezoid(ripple * np.exp(-2j * math.pi * k * grid / T_REF), grid)) / T_REF
        spurs.append(20 * math.log10(max(abs(kvco) * a * T_REF / (2 * k), 1e-30)))
    return spurs


def deck(c, band, vctl, ref_delay, tstop, closed, dummy=True):
    bits = [("vdd" if band >> k & 1 else "0") for k in range(3)]
    dummy_line = ("xsmd d4p d4n ref refb dp dn vdd 0 ss_sampler" if dummy else
                  "* no dummy sampler in this variant (design-review R5 comparison)")
    return f"""* Fortiq spur bench: {c['name']} corner, band {band}, vctl {vctl:.4f} V, {'closed' if closed else 'open'} loop{'' if dummy else ', no dummy'}
{includes(c, ('circuits/dvco.sp',), stdcells=True)}
vdd vdd 0 {c['vdd']}
* reference: a 0.8 V peak-to-peak square with 100 ps edges through 50 ohm and a 100 fF pad
{reference(ref_delay, T_REF, REF_DELAY)}
rrs refs refin 50
crs refin 0 100f
* osc_en rises after the operating point, so the oscillator starts from the bias alone
vosc osc_en 0 pwl(0 0 0.2n 0 0.3n {c['vdd']})
* ss_en rises 2 ns before the closed run's first hold: the pump acts from there on
vss_en ss_en 0 {f"pwl(0 0 {ref_delay - 2e-9:.6e} 0 {ref_delay - 1.9e-9:.6e} {c['vdd']})" if closed else 0}
* bias (bias_en high) and the reference path
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
xrbuf refin ref refb vdd 0 ref_buf
* ref's other loads in the loop: ref_div2's and pfd_dz's clock pins (kit flip-flops, about 3 fF each)
cwrefl ref 0 6f
* the oscillator, I and Q buffers at trim code 8 into 100 fF a side
xosc g1p g1n g3p g3n d4p d4n vctl vref {' '.join(bits)} osc_en ib_osc vdd 0 dvco
xqi g1p g1n ib_qi vdd 0 0 0 vdd ip in vdd 0 quad_buf
xqq g3p g3n ib_qq 0 0 0 0 vdd qp qn vdd 0 quad_buf
cli ip 0 100f
cln in 0 100f
cqi qp 0 100f
cqn qn 0 100f
* div2_cml on d4, loaded by a copy of cml2cmos's input stage (diode, tail, pair, loads)
xdiv2 d4p d4n ib_div c2p c2n vdd 0 div2_cml
xc2b ib_c2c ib_c2c 0 0 sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
xc2t c2tl ib_c2c 0 0 sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.6p as=1.2p pd=2.6u ps=5.2u
xc2p c2an c2p c2tl 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
xc2n c2ap c2n c2tl 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
xc2rp vdd c2ap 0 rppd w=1u l=5u
xc2rn vdd c2an 0 rppd w=1u l=5u
* the sampler (holds on ref's rising edge) and its dummy (clocks exchanged)
xsmp d4p d4n refb ref hp hn vdd 0 ss_sampler
{dummy_line}
* the pump, enabled by ref AND ss_en as in the analog top, into the loop filter (no precharge)
xssen ssq ref ss_en vdd 0 sg13g2_and2_1
xpump hp hn ssq ib_ss vctl vdd 0 ss_pump
xlf vctl vref 0 ib_lf rail_hi rail_lo inner_hi inner_lo vdd 0 loop_filter
chi rail_hi 0 5f
clo rail_lo 0 5f
cih inner_hi 0 5f
cil inner_lo 0 5f
* bias outputs whose blocks are not in this deck sink into copies of their receivers' diodes
xdfll ib_fll ib_fll 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xdcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
.ic v(vctl)={vctl:.6f} v(xlf.c1)={vctl:.6f}
* every node carries a 100 Mohm leak (ngspice's rshunt), so the operating point converges without
* its transient fallback, which would ignore .ic (design-review C1)
.options method=trap rshunt=1e8
.save v(d4p) v(d4n) v(ref) v(vctl)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 3p {tstop:.6e} 0 3p
wrdata run.wrdata v(d4p) v(d4n) v(ref) v(vctl)
meas tran vctl_start avg v(vctl) from={ref_delay - 3e-9:.6e} to={ref_delay - 1e-9:.6e}
meas tran vctl_end avg v(vctl) from={tstop - 20e-9:.6e} to={tstop:.6e}
.endc
.end
"""


def open_run(c, band, vctl, tag, dummy=True):
    tstop = REF_DELAY + R5_NS * 1e-9
    log = run(c, f"open_{tag}", deck(c, band, vctl, REF_DELAY, tstop, closed=False, dummy=dummy))
    if abs(measured(log, "vctl_start") - vctl) > 2e-3:
        raise BenchError(f"open_{tag}: vctl is {measured(log, 'vctl_start'):.4f} V before the first hold, not the preset {vctl:.4f} V")
    data = c["dir"] / "run.wrdata"
    return edges("period", data, "v(d4p)-v(d4n)", "--from", REF_DELAY - OPEN_NS * 1e-9, "--to", REF_DELAY)["f_ghz"] * 1e9, data


def bench():
    c = corner()
    band, v0 = PRESET[c["name"]]
    band, vstar, fstar, kvco, data = preset_search(lambda b, v, tag: open_run(c, b, v, tag), band, v0, F_TARGET, K_GUESS[c["name"]])
    t_r5 = REF_DELAY + R5_NS * 1e-9
    stable = "v(d4p)-v(d4n)" if PUMP_SIGN * kvco < 0 else "v(d4n)-v(d4p)"
    phase_ps = edges("offset", data, stable, "v(ref)", "--from", REF_DELAY - 1e-9)["offset_ps"]
    half = edges("halves", data, "v(d4p)-v(d4n)", "v(ref)", "--from", REF_DELAY + 1e-9, "--to", t_r5)
    _, data_nd = open_run(c, band, vstar, "nodummy", dummy=False)
    half_nd = edges("halves", data_nd, "v(d4p)-v(d4n)", "v(ref)", "--from", REF_DELAY + 1e-9, "--to", t_r5)
    # the closed run: a phase step of d on ref at the first hold moves the measured phase by -d
    shift = ((phase_ps - LOCK_OFFSET_PS[c["name"]]) * 1e-12 + T_VCO / 2) % T_VCO - T_VCO / 2
    ref_delay = REF_DELAY + shift
    tstop = ref_delay + RUN_NS * 1e-9
    log = run(c, "closed", deck(c, band, vstar, ref_delay, tstop, closed=True), minutes=60)
    if abs(measured(log, "vctl_start") - vstar) > 2e-3:
        raise BenchError(f"closed: vctl is {measured(log, 'vctl_start'):.4f} V before the first hold, not the preset {vstar:.4f} V")
    data = c["dir"] / "run.wrdata"
    lock = edges("phase", data, stable, "v(ref)", "--div", N, "--from", ref_delay - 1e-9,
                 "--out", c["dir"] / "phase.csv")
    t_from = tstop - (SPUR_CYCLES + 0.5) * T_REF
    spur = edges("spur", data, "v(d4p)-v(d4n)", "v(ref)", "--from", t_from, "--to", tstop)
    if spur["ref_cycles"] < 10:
        raise BenchError(f"spur window holds {spur['ref_cycles']:.0f} reference cycles, fewer than 10")
    # a spur is the loop's in lock: a loop that still slips or pulls in has no spur to measure
    # (the fit's quadratic takes up the drift and leaves a figure that means nothing)
    if lock["wander_ps"] > LOCK_WANDER_PS:
        raise BenchError(f"not in lock: the phase moved {lock['wander_ps']:.1f} ps over the last ten reference cycles "
                         f"(more than {LOCK_WANDER_PS} ps; preset vctl {vstar:.4f} V gave {fstar / 1e9:.4f} GHz free-running)")
    # the row takes the worse of the ripple's sidebands and the ones read off d4's edges, which
    # also hold the load steps that reach the oscillator without passing vctl (R5)
    rip1, rip2 = ripple_spurs(data, tstop, kvco)
    return {
        "spur_dbc": max(rip1, rip2, spur["spur_dbc"], spur["spur2_dbc"]),
        "spur_ripple_dbc": rip1,
        "spur2_ripple_dbc": rip2,
        "spur_edges_dbc": spur["spur_dbc"],
        "spur2_edges_dbc": spur["spur2_dbc"],
        "pm_ps": spur["pm_ps"],
        "jitter_pp_ps": spur["jitter_pp_ps"],
        "spur_cycles": spur["ref_cycles"],
        "df_mhz": half["df_mhz"],
        "df_nodummy_mhz": half_nd["df_mhz"],
        "f_track_ghz": half["f_low_ghz"],
        "f_hold_ghz": half["f_high_ghz"],
        "lock_step_ps": lock["step_ps"],
        "lock_wander_ps": lock["wander_ps"],
        "lock_phase_end_ps": lock["phase_final_ps"],
        "vctl_preset_v": vstar,
        "f_free_ghz": fstar / 1e9,
        "kvco_ghz_per_v": kvco / 1e9,
        "vctl_end_v": measured(log, "vctl_end"),
        "run_ns": RUN_NS,
    }


if __name__ == "__main__":
    main(bench)
