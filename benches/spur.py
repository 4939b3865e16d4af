#!/usr/bin/env python3

import math

import numpy as np

from benchlib import BenchError, corner, edges, includes, main, measured, reference, run

F_TARGET = 6.4e9
T_REF = 5e-9
N = 32
T_VCO = T_REF / N
THR = 0.6                  # ref's threshold, as edges reads it
# The reference starts at its mean level a quarter period into a half, so ref_buf's coupling starts
# at its average charge: started at a half's edge, its delay drifted 4 ps over a closed run (C21).
# Open runs: the oscillator settles by about 23 ns, then four reference cycles at the preset give
# d4's own phase modulation by the samplers' load steps and kicks (edges spur), R5's halves (four
# hold and three track halves, so a linear drift of the start cancels) and the drift; after a step
# in the next hold half, one cycle at +DV gives Kvco.
OPEN_RISE = 23.775e-9      # ref's source rises here and every 5 ns (quarter start: 3.775 mod 5)
STEP = OPEN_RISE + 21e-9
DV = 10e-3
# R5 without the dummy (typ): after the Kvco cycle the dummy's clocks hold it off (its load no
# longer switches) and three more halves follow, from the rise 2 ns after the freeze
FREEZE = OPEN_RISE + 28e-9
ND_RISE = OPEN_RISE + 30e-9
# closed run: first hold after three reference cycles of the samplers (quarter start: 1.275 mod 5)
HOLD = 16.275e-9
RUN_NS = 62
SPUR_CYCLES = 10
# Presets from this bench's own runs: band and vctl near the lock point. A preset more than DV
# from where the measured Kvco puts 6.4 GHz costs one more open run.
PRESET = {"typ": (4, 0.605), "slow": (3, 0.5536), "fast": (4, 0.5523)}
# lock phase: where the stable crossing settles against ref's rise in the closed run (150 ns runs
# of it from these presets: 0.3 ps over their last ten cycles)
LOCK_OFFSET_PS = {"typ": 5.5, "slow": 7.8, "fast": -0.8}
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


def load_step_spur(df):
    """A step df between the track and hold halves is a square FM at f_ref: a triangle of phase
    whose first harmonic is a sideband df / (pi f_ref) of the carrier (R5: 41 MHz, -24 dBc)."""
    return 20 * math.log10(max(abs(df) * T_REF / math.pi, 1e-30))


def d4_at_crossings(data, rising, t_from, t_to):
    """Slope of d4p - d4n and d4's common mode at its crossings of one sense in a window."""
    d = np.loadtxt(data, skiprows=1)
    t, p, n = d[:, 0], d[:, 1], d[:, 2]
    x = (p - n) if rising else (n - p)
    k = np.nonzero((x[:-1] < 0) & (x[1:] >= 0) & (t[:-1] >= t_from) & (t[1:] <= t_to))[0]
    if len(k) < 20:
        raise BenchError(f"d4 crosses {len(k)} times in {t_from * 1e9:.0f}..{t_to * 1e9:.0f} ns, fewer than 20")
    slope = np.mean(np.abs((x[k + 1] - x[k]) / (t[k + 1] - t[k])))
    w = -x[k] / (x[k + 1] - x[k])
    cm = np.mean(((p + n) / 2)[k] * (1 - w) + ((p + n) / 2)[k + 1] * w)
    return slope, cm


def ref_delay(data, t_grid):
    """ref_buf's delay: ref's rising crossing of THR after the source's 50% point at t_grid."""
    d = np.loadtxt(data, skiprows=1)
    t, r = d[:, 0], d[:, 3]
    k = np.nonzero((r[:-1] < THR) & (r[1:] >= THR) & (t[:-1] >= t_grid))[0]
    if not len(k):
        raise BenchError(f"no rising edge of ref after {t_grid * 1e9:.1f} ns")
    k = k[0]
    return t[k] + (THR - r[k]) / (r[k + 1] - r[k]) * (t[k + 1] - t[k]) - t_grid


SAMPLERS = """* the sampler (holds on ref's rising edge) and its dummy (clocks exchanged)
xsmp d4p d4n refb ref hp hn vdd 0 ss_sampler
{dummy}"""

COMMON = """vdd vdd 0 {vdd}
* reference: a 0.8 V peak-to-peak square with 100 ps edges through 50 ohm and a 100 fF pad
{ref}
rrs refs refin 50
crs refin 0 100f
* bias (bias_en high) and the reference path
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
xrbuf refin ref refb vdd 0 ref_buf
* ref's other loads in the loop: ref_div2's and pfd_dz's clock pins (kit flip-flops, about 3 fF each)
cwrefl ref 0 6f"""

TAIL = """* every node carries a 100 Gohm leak (ngspice's rshunt), so the operating point converges without
* its transient fallback, which would ignore .ic (design-review C1); at 100 Mohm the leaks of the
* filter's inner nodes drew 0.2 uA from vctl and C1, a ripple of the bench's own
.options method=trap rshunt=1e11
.save v(d4p) v(d4n) v(ref) v(vctl) {save}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 3p {tstop:.6e} 0 3p
wrdata run.wrdata v(d4p) v(d4n) v(ref) v(vctl)
{meas}
.endc
.end
"""


def open_deck(c, band, vctl, freeze):
    bits = [("vdd" if band >> k & 1 else "0") for k in range(3)]
    steps = [(0, vctl), (STEP, vctl), (STEP + 0.05e-9, vctl + DV)]
    tstop = (ND_RISE + 7.7e-9) if freeze else OPEN_RISE + 28.2e-9
    if freeze:
        vdd = c['vdd']
        dummy = f"""* the dummy's clocks through 1 ohm switches; from FREEZE its clk at 0 and clkb at vdd (held)
.model swc sw vt={vdd / 2:.3f} vh=0 ron=1 roff=1e12
vfz fz 0 pwl(0 0 {FREEZE:.6e} 0 {FREEZE + 10e-12:.6e} {vdd})
vfzb fzb 0 pwl(0 {vdd} {FREEZE:.6e} {vdd} {FREEZE + 10e-12:.6e} 0)
sd1 ref dck fzb 0 swc
sd2 dck 0 fz 0 swc
sd3 refb dckb fzb 0 swc
sd4 dckb vdd fz 0 swc
xsmd d4p d4n dck dckb dp dn vdd 0 ss_sampler"""
    else:
        dummy = "xsmd d4p d4n ref refb dp dn vdd 0 ss_sampler"
    return f"""* Fortiq spur bench: {c['name']} corner, band {band}, vctl {vctl:.4f} V held, open{', then the dummy held' if freeze else ''}
{includes(c, ('circuits/dvco.sp',), stdcells=True)}
{COMMON.format(vdd=c['vdd'], ref=reference(OPEN_RISE, T_REF))}
* osc_en rises after the operating point, so the oscillator starts from the bias alone
vosc osc_en 0 pwl(0 0 0.2n 0 0.3n {c['vdd']})
* vctl held by a source: the preset, then +DV for Kvco
vfix vctl 0 pwl({' '.join(f'{t:.6e} {v:.6f}' for t, v in steps)})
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
{SAMPLERS.format(dummy=dummy)}
* the pump, off (ss_en low), loads the held nodes and ref as in the closed run
xssen ssq ref 0 vdd 0 sg13g2_and2_1
xpump hp hn ssq ib_ss vctl vdd 0 ss_pump
* bias outputs whose blocks are not in this deck sink into copies of their receivers' diodes
xdfll ib_fll ib_fll 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xdcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xdlf ib_lf ib_lf 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
{TAIL.format(save='', tstop=tstop, meas=f'meas tran vctl_r5 avg v(vctl) from={OPEN_RISE:.6e} to={OPEN_RISE + 5e-9:.6e}')}"""


def closed_deck(c, vlock, kvco, slope, cm, t_cross):
    amp = slope / (2 * 2 * math.pi * F_TARGET)
    tstop = HOLD + RUN_NS * 1e-9
    return f"""* Fortiq spur bench: {c['name']} corner, closed at vctl {vlock:.4f} V, Kvco {kvco / 1e9:.4f} GHz/V
{includes(c, stdcells=True)}
{COMMON.format(vdd=c['vdd'], ref=reference(HOLD, T_REF))}
* ss_en rises 2 ns before the first hold: the pump acts from there on
vss_en ss_en 0 pwl(0 0 {HOLD - 2e-9:.6e} 0 {HOLD - 1.9e-9:.6e} {c['vdd']})
* the oscillator by its gain: d4 a sine of the open run's slope and common mode at its crossings,
* at 6.4 GHz + Kvco (vctl - {vlock:.4f} V); ph, in periods, integrates the frequency error from the
* first time step, so the operating point holds no integrator
cph ph 0 1
bph 0 ph i = {kvco:.6e} * (v(vctl) - {vlock:.6f}) * u(time - 1e-13)
bd4p d4p 0 v = {cm:.6f} + {amp:.6f} * sin(2 * pi * ({F_TARGET:.6e} * (time - {t_cross:.6e}) + v(ph)))
bd4n d4n 0 v = {cm:.6f} - {amp:.6f} * sin(2 * pi * ({F_TARGET:.6e} * (time - {t_cross:.6e}) + v(ph)))
{SAMPLERS.format(dummy="xsmd d4p d4n ref refb dp dn vdd 0 ss_sampler")}
* the pump, enabled by ref AND ss_en as in the analog top, into the loop filter (no precharge)
xssen ssq ref ss_en vdd 0 sg13g2_and2_1
xpump hp hn ssq ib_ss vctl vdd 0 ss_pump
xlf vctl vref 0 ib_lf rail_hi rail_lo inner_hi inner_lo vdd 0 loop_filter
chi rail_hi 0 5f
clo rail_lo 0 5f
cih inner_hi 0 5f
cil inner_lo 0 5f
* bias outputs whose blocks are not in this deck sink into copies of their receivers' diodes
xdosc ib_osc ib_osc 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xddiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xdqi ib_qi ib_qi 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xdqq ib_qq ib_qq 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xdc2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xdfll ib_fll ib_fll 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xdcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
.ic v(vctl)={vlock:.6f} v(xlf.c1)={vlock:.6f} v(ph)=0
{TAIL.format(save='v(xlf.c1)', tstop=tstop, meas=f'''meas tran vctl_start avg v(vctl) from={HOLD - 3e-9:.6e} to={HOLD - 1e-9:.6e}
meas tran c1_start avg v(xlf.c1) from={HOLD - 3e-9:.6e} to={HOLD - 1e-9:.6e}
meas tran vctl_end avg v(vctl) from={tstop - 20e-9:.6e} to={tstop:.6e}''')}"""


def open_run(c, band, v, tag, freeze=False):
    log = run(c, f"open_{tag}", open_deck(c, band, v, freeze), minutes=20)
    if abs(measured(log, "vctl_r5") - v) > 2e-3:
        raise BenchError(f"open_{tag}: vctl is {measured(log, 'vctl_r5'):.4f} V, not the preset {v:.4f} V")
    data = c["dir"] / f"open_{tag}.wrdata"
    (c["dir"] / "run.wrdata").replace(data)
    return data


def bench():
    c = corner()
    band, v = PRESET[c["name"]]
    d4 = "v(d4p)-v(d4n)"
    # R5's comparison without the dummy shows what the dummy buys; at typ alone, for CI's cost
    freeze = c["name"] == "typ"
    for tag in ("0", "1"):
        data = open_run(c, band, v, tag, freeze)
        delay = ref_delay(data, OPEN_RISE)
        rise = OPEN_RISE + delay
        # the start's drift: a line through the four cycles' frequencies at the preset
        t_mid = np.array([rise + (k + 0.5) * T_REF for k in range(4)])
        f_k = [edges("period", data, d4, "--from", t - T_REF / 2, "--to", t + T_REF / 2)["f_ghz"] * 1e9 for t in t_mid]
        drift, _ = np.polyfit(t_mid - rise, f_k, 1)
        f0 = np.mean(f_k) + drift * (4 * T_REF - np.mean(t_mid - rise))
        f_dv = edges("period", data, d4, "--from", rise + 22.5e-9, "--to", rise + 27.5e-9)["f_ghz"] * 1e9
        kvco = (f_dv - f0 - drift * 5e-9) / DV
        if abs(kvco) < 1e7:
            raise BenchError(f"band {band}: Kvco of {kvco / 1e9:.3g} GHz/V near vctl {v:.4f} V: no fine tuning")
        vlock = v + (F_TARGET - f0) / kvco
        if not 0.25 < vlock < 0.95:
            raise BenchError(f"band {band} reaches {F_TARGET / 1e9:g} GHz only at vctl {vlock:.3f} V "
                             f"({f0 / 1e9:.4f} GHz at {v:.4f} V)")
        if abs(vlock - v) <= DV:
            break
        v = vlock
    else:
        raise BenchError(f"6.4 GHz at vctl {vlock:.4f} V, more than {DV * 1e3:.0f} mV from the second preset {v:.4f} V")
    half = edges("halves", data, d4, "v(ref)", "--from", rise - 0.1e-9, "--to", rise + 17.6e-9)
    own = edges("spur", data, d4, "v(ref)", "--from", rise - 0.1e-9, "--to", rise + 20.1e-9)
    nodummy = {}
    if freeze:
        rise_nd = ND_RISE + delay
        nodummy["df_nodummy_mhz"] = edges("halves", data, d4, "v(ref)", "--from", rise_nd - 0.1e-9,
                                          "--to", rise_nd + 7.6e-9)["df_mhz"]
    # the stable crossing: falling d4p - d4n when the pump's push raises the frequency
    rising = PUMP_SIGN * kvco < 0
    slope, cm = d4_at_crossings(data, rising, rise, rise + 20e-9)
    t_ref = HOLD + delay
    lock = LOCK_OFFSET_PS[c["name"]] * 1e-12
    t_cross = t_ref + lock - (0 if rising else T_VCO / 2)
    log = run(c, "closed", closed_deck(c, vlock, kvco, slope, cm, t_cross), minutes=20)
    for name in ("vctl_start", "c1_start"):
        if abs(measured(log, name) - vlock) > 2e-3:
            raise BenchError(f"closed: {name} is {measured(log, name):.4f} V before the first hold, not vlock {vlock:.4f} V")
    data_c = c["dir"] / "run.wrdata"
    tstop = HOLD + RUN_NS * 1e-9
    stable = "v(d4p)-v(d4n)" if rising else "v(d4n)-v(d4p)"
    start = edges("offset", data_c, stable, "v(ref)", "--from", HOLD - 0.5e-9)["offset_ps"]
    phase = edges("phase", data_c, stable, "v(ref)", "--div", N, "--from", HOLD - 1e-9, "--out", c["dir"] / "phase.csv")
    spur = edges("spur", data_c, d4, "v(ref)", "--from", tstop - (SPUR_CYCLES + 0.5) * T_REF, "--to", tstop)
    if spur["ref_cycles"] < SPUR_CYCLES:
        raise BenchError(f"spur window holds {spur['ref_cycles']:.0f} reference cycles, fewer than {SPUR_CYCLES}")
    # a spur is the loop's in lock: a loop that still slips or pulls in has no spur to measure
    if phase["wander_ps"] > LOCK_WANDER_PS:
        raise BenchError(f"not in lock: the phase moved {phase['wander_ps']:.1f} ps over the last ten reference cycles "
                         f"(more than {LOCK_WANDER_PS} ps; started {start:.1f} ps after ref's rise, at vctl {vlock:.4f} V)")
    rip1, rip2 = ripple_spurs(data_c, tstop, kvco)
    load = load_step_spur(half["df_mhz"] * 1e6)
    # at f_ref and 2 f_ref, far above the loop's bandwidth, the loop leaves the oscillator's own
    # modulation (open run) as it is and adds the held ripple's through Kvco: their amplitudes add
    # in the worst phase; the closed run's edges and R5's load step alone are checks that must
    # not read higher
    both1 = 20 * math.log10(10 ** (rip1 / 20) + 10 ** (own["spur_dbc"] / 20))
    both2 = 20 * math.log10(10 ** (rip2 / 20) + 10 ** (own["spur2_dbc"] / 20))
    return {
        "spur_dbc": max(both1, both2, load, spur["spur_dbc"], spur["spur2_dbc"]),
        "spur_ripple_dbc": rip1,
        "spur2_ripple_dbc": rip2,
        "spur_own_dbc": own["spur_dbc"],
        "spur2_own_dbc": own["spur2_dbc"],
        "spur_load_dbc": load,
        "spur_edges_dbc": spur["spur_dbc"],
        "spur2_edges_dbc": spur["spur2_dbc"],
        "pm_own_ps": own["pm_ps"],
        "pm2_own_ps": own["pm2_ps"],
        "spur_cycles": spur["ref_cycles"],
        "df_mhz": half["df_mhz"],
        **nodummy,
        "f_track_ghz": half["f_low_ghz"],
        "f_hold_ghz": half["f_high_ghz"],
        "lock_start_ps": start,
        "lock_step_ps": phase["step_ps"],
        "lock_wander_ps": phase["wander_ps"],
        "lock_phase_end_ps": phase["phase_final_ps"],
        "band": band,
        "vctl_preset_v": v,
        "f_free_ghz": f0 / 1e9,
        "kvco_ghz_per_v": kvco / 1e9,
        "drift_mhz_per_ns": drift / 1e6 * 1e-9,
        "vctl_lock_v": vlock,
        "vctl_end_v": measured(log, "vctl_end"),
        "d4_amp_v": slope / (2 * 2 * math.pi * F_TARGET),
        "d4_cm_v": cm,
        "ref_delay_ps": delay * 1e12,
        "ref_delay_closed_ps": ref_delay(data_c, HOLD) * 1e12,
        "open_runs": int(tag) + 1,
        "run_ns": RUN_NS,
    }


if __name__ == "__main__":
    main(bench)
