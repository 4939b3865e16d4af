#!/usr/bin/env python3
import os
import resource
import subprocess

import numpy as np

import model as fit
from benchlib import BenchError, corner, edges, includes, main, measured, preset_search, reference, run

F_TARGET = 6.4e9
T_REF = 5e-9
N = 32
T_VCO = T_REF / N
PHASE_ERROR_PS = -30.0     # at the first hold, from the stable crossing (whole run) or LOCK_PS (settling run)
HOLD = 28e-9               # first hold of the open and whole runs
OPEN_NS = 10               # open runs: f over the last 10 ns before the first hold
RUN_NS = 200               # whole run after the first hold: at 170 ns typ still moved 0.1 ps a cycle
# transistor run: its first hold on the same grid as HOLD; by 18 ns the oscillator at fast runs
# within 2 MHz and its amplitude within 2% of their settled values, 5 MHz off at 16 ns
HOLD_T = 18e-9
T_CYCLES = 10              # transistor run: reference cycles closed after the first hold
START_ERR_PS = -4.0        # transistor run: its start from the lock phase, enough to read the correction
# settling run: a quarter start (1.275 mod 5 ns) leaves ref_buf's coupling at its mean; bias_gen
# starts at its operating point, and one reference cycle passes before ss_en rises
HOLD_S = 6.275e-9
RUN_S_NS = 200
# d4 in the settling run: the drain line's open end looks back into its 50 ohm termination
R_D4 = 50
C_D4 = 55e-15              # 40 fF padding, 10 fF wire, 5 fF of the line's last section
C_DIV = 15e-15             # div2_cml's input: 54 fF in series with its clock gates and 21 kohm
# Corner: (band code, vctl) for 6.4 GHz from this bench's own runs, so that the search takes one
# open run; a band that can't reach 6.4 GHz within vctl 0.25..0.95 V is replaced by its neighbour
# toward the target, once.
PRESET = {"typ": (4, 0.6055), "slow": (3, 0.5540), "fast": (5, 0.6206)}
# From this bench's own runs at the preset: the stable crossing less ref's rise at HOLD_T with the
# loop open (OPEN_PS), and where the loop settles (LOCK_PS: the whole run at typ, the
# settling run at slow and fast). The transistor run starts at LOCK_PS + START_ERR_PS by a
# reference phase step at the hold, the settling run at LOCK_PS + PHASE_ERROR_PS.
OPEN_PS = {"typ": -40.98, "slow": -36.82, "fast": 4.42}
LOCK_PS = {"typ": 5.64, "slow": 11.17, "fast": 3.75}
# The loop's sign: ss_pump pushes current into vctl while its held inp is above inn (pump sign
# +1) and the sampler passes d4 without inversion. With Kvco > 0 the stable lock point is then
# the falling zero crossing of d4p - d4n (rising of d4n - d4p); with Kvco < 0 the rising one.
PUMP_SIGN = +1
# local Kvco at the lock point (this bench's runs), for the preset search's first step only
K_GUESS = {"typ": 1.07e9, "slow": 0.74e9, "fast": 1.34e9}
SAVE = "v(xtop.d4p) v(xtop.d4n) v(xtop.ref) v(vctl) v(refin) vzero v(xtop.xlf.c1) v(xtop.hp) v(xtop.hn) v(xtop.div32)"


def cpu_minutes():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (r.ru_utime + r.ru_stime) / 60


def deck(c, band, vctl, hold, tstop, closed, idd_ns=50, grid=HOLD):
    """One run of the whole analog top from its operating point: osc_en low there, then rising at
    0.3 ns; the loop filter held at vctl by .ic. An open run is the closed run with ss_en low, so
    up to the first hold the two are one run. Every node carries a 100 Gohm leak (ngspice's
    rshunt), so the operating point converges without its transient fallback, which would ignore
    .ic; the run then starts from a consistent state (no uic, whose internal device nodes start at
    0 V and knock bias_gen off its point for over 100 ns: docs/failures.md)."""
    bits = [("vdd" if band >> k & 1 else "0") for k in range(3)]
    # ss_en rises 2 ns before the closed run's first hold: the pump acts from there on
    ss_en = f"pwl(0 0 {hold - 2e-9:.6e} 0 {hold - 1.9e-9:.6e} {c['vdd']})" if closed else "0"
    return f"""* Fortiq loop bench: {c['name']} corner, band {band}, vctl {vctl:.4f} V, the whole analog top, {'closed' if closed else 'open'}
* the kit's standard cells: the analog top's ss_en gate (sg13g2_and2_1) is a kit cell that no leaf
* cell uses, so $SIGNOFF_NETLIST does not carry it (ngspice keeps the first copy of the others)
{includes(c, ('circuits/dvco.sp', 'circuits/fortiq_analog.sp'), stdcells=True)}
vdd vdd 0 {c['vdd']}
* reference through 50 ohm and a 100 fF pad
{reference(hold, T_REF, grid)}
rrs refs refin 50
crs refin 0 100f
vosc osc_en 0 pwl(0 0 0.2n 0 0.3n {c['vdd']})
vss_en ss_en 0 {ss_en}
* codes and enables tied to rails: bias on, no precharge, FLL pump off (after handover), band,
* I and Q trim at code 8 (the product holds I there), comparator not chopped, its offset DAC at
* code 16 (zero)
xtop refin vdd osc_en 0 0 ss_en {' '.join(bits)} 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0 vdd ip in qp qn clk ckcnt rail_hi rail_lo inner_hi inner_lo slip pe vctl vdd 0 fortiq_analog
* the lanes' interpolators: 100 fF a side on I and Q
cli ip 0 100f
cln in 0 100f
cqi qp 0 100f
cqn qn 0 100f
* the logic's inputs: clk, ckcnt, the flags, slip and pe each drive about 5 fF
clk clk 0 5f
cck ckcnt 0 5f
chi rail_hi 0 5f
clo rail_lo 0 5f
cih inner_hi 0 5f
cil inner_lo 0 5f
csl slip 0 5f
cpe pe 0 5f
.ic v(vctl)={vctl:.6f} v(xtop.xlf.c1)={vctl:.6f}
* 100 Gohm: at 100 Mohm the leaks of the filter's inner nodes drew 0.2 uA from vctl and C1
.options method=trap rshunt=1e11
.save v(xtop.d4p) v(xtop.d4n) v(xtop.ref) v(vctl) v(refin) i(vdd) v(xtop.vref) v(xtop.xlf.c1) v(xtop.hp) v(xtop.hn) v(xtop.div32)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 3p {tstop:.6e} 0 3p
let vzero = 0 * v(refin)
wrdata run.wrdata {SAVE}
meas tran vctl_start avg v(vctl) from={hold - 3e-9:.6e} to={hold - 1e-9:.6e}
meas tran c1_start avg v(xtop.xlf.c1) from={hold - 3e-9:.6e} to={hold - 1e-9:.6e}
meas tran idd_avg avg i(vdd) from={tstop - idd_ns * 1e-9:.6e} to={tstop:.6e}
meas tran vctl_end avg v(vctl) from={tstop - idd_ns * 1e-9:.6e} to={tstop:.6e}
meas tran vref_v avg v(xtop.vref) from={tstop - idd_ns * 1e-9:.6e} to={tstop:.6e}
.endc
.end
"""


def settle_deck(c, v_pre, kvco, kick, x0, amp, cm, t_cross, tstop):
    """The settling run: the samplers, pumps, filter, ref_buf and bias on transistors, the
    oscillator and dividers behavioural. d4 is a sine of the transistor run's slope and level
    behind the drain line's impedance, at 6.4 GHz + Kvco (vctl - v_pre) + the kick's part that
    moves with the hold phase x = x0 - ph P: v_pre is where the block runs' oscillator runs
    6.4 GHz with its samplers clocked, over hold phases."""
    # the source's amplitude and delay that put amp at d4 behind R_D4 and its load
    wrc = 2 * np.pi * F_TARGET * R_D4 * (C_D4 + C_DIV)
    src = amp * np.hypot(1, wrc)
    lag = np.arctan(wrc) / (2 * np.pi * F_TARGET)
    return f"""* Fortiq loop bench, settling run: {c['name']} corner, vctl {v_pre:.4f} V, Kvco {kvco / 1e9:.4f} GHz/V, behavioural oscillator
{includes(c, stdcells=True)}
vdd vdd 0 {c['vdd']}
* reference through 50 ohm and a 100 fF pad
{reference(HOLD_S, T_REF)}
rrs refs refin 50
crs refin 0 100f
vss_en ss_en 0 pwl(0 0 {HOLD_S - 2e-9:.6e} 0 {HOLD_S - 1.9e-9:.6e} {c['vdd']})
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
xrbuf refin ref refb vdd 0 ref_buf
* ref's other loads in the top: ref_div2's and pfd_dz's clock pins (kit flip-flops)
cwrefl ref 0 6f
* the oscillator: ph, in periods, integrates the frequency error from the first time step, so the
* operating point holds no integrator; the samplers' kick as the block run fitted it
cph ph 0 1
bph 0 ph i = ({kvco:.6e} * (v(vctl) - {v_pre:.6f}) + {kick['fc']:.6e} * cos(2 * pi * ({x0 * F_TARGET:.6f} - v(ph)))
+ + {kick['fs']:.6e} * sin(2 * pi * ({x0 * F_TARGET:.6f} - v(ph)))) * u(time - 1e-13)
bsp sp 0 v = {cm:.6f} + {src:.6f} * sin(2 * pi * ({F_TARGET:.6e} * (time - {t_cross - lag:.6e}) + v(ph)))
bsn sn 0 v = {cm:.6f} - {src:.6f} * sin(2 * pi * ({F_TARGET:.6e} * (time - {t_cross - lag:.6e}) + v(ph)))
rd4p sp d4p {R_D4}
rd4n sn d4n {R_D4}
cd4p d4p 0 {C_D4 + C_DIV:.4g}
cd4n d4n 0 {C_D4 + C_DIV:.4g}
* the sampler (holds on ref's rising edge) and its dummy (clocks exchanged)
xsmp d4p d4n refb ref hp hn vdd 0 ss_sampler
xsmd d4p d4n ref refb dmp dmn vdd 0 ss_sampler
* the pump, enabled by ref and ss_en as in the analog top, into the loop filter (no precharge)
xssen ssq ref ss_en vdd 0 sg13g2_and2_1
xpump hp hn ssq ib_ss vctl vdd 0 ss_pump
xlf vctl vref 0 ib_lf rail_hi rail_lo inner_hi inner_lo vdd 0 loop_filter
* vctl's other loads in the top: the FLL pump, off after handover, and the oscillator's steering
* gate (80u/0.26u on a degenerated source, about 50 fF)
xfll 0 0 0 ib_fll vctl vdd 0 fll_pump
cvg vctl 0 50f
chi rail_hi 0 5f
clo rail_lo 0 5f
cih inner_hi 0 5f
cil inner_lo 0 5f
* bias outputs whose blocks are behavioural or absent sink into copies of their receivers' diodes
xdosc ib_osc ib_osc 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xddiv ib_div ib_div 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xdqi ib_qi ib_qi 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xdqq ib_qq ib_qq 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xdc2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
xdcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=0.9p as=0.9p pd=4.8u ps=4.8u
.ic v(vctl)={v_pre:.6f} v(xlf.c1)={v_pre:.6f} v(ph)=0
.options method=trap rshunt=1e11
.save v(d4p) v(d4n) v(ref) v(vctl) v(refin) v(xlf.c1) v(vref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 3p {tstop:.6e} 0 3p
let vzero = 0 * v(refin)
wrdata run.wrdata v(d4p) v(d4n) v(ref) v(vctl) v(refin) vzero v(xlf.c1)
meas tran vctl_start avg v(vctl) from={HOLD_S - 3e-9:.6e} to={HOLD_S - 1e-9:.6e}
meas tran c1_start avg v(xlf.c1) from={HOLD_S - 3e-9:.6e} to={HOLD_S - 1e-9:.6e}
meas tran vctl_end avg v(vctl) from={tstop - 50e-9:.6e} to={tstop:.6e}
meas tran vref_v avg v(vref) from={tstop - 50e-9:.6e} to={tstop:.6e}
meas tran d4_max max v(d4p) from={tstop - 10e-9:.6e} to={tstop:.6e}
meas tran d4_min min v(d4p) from={tstop - 10e-9:.6e} to={tstop:.6e}
.endc
.end
"""


def start(c, name, text, vctl, hold, nodes=("vctl_start",)):
    """Run a deck and check that vctl before the first hold is the preset (design-review C1)."""
    log = run(c, name, text, minutes=55)
    for node in nodes:
        if abs(measured(log, node) - vctl) > 2e-3:
            raise BenchError(f"{name}: {node} is {measured(log, node):.4f} V before the first hold, not the preset {vctl:.4f} V")
    return log


def open_run(c, band, vctl, tag):
    start(c, f"open_{tag}", deck(c, band, vctl, HOLD, HOLD + 0.5e-9, closed=False), vctl, HOLD)
    data = c["dir"] / "run.wrdata"
    return edges("period", data, "v(xtop.d4p)-v(xtop.d4n)", "--from", HOLD - OPEN_NS * 1e-9)["f_ghz"] * 1e9, data


def columns(data):
    try:
        with open(data) as f:
            names = f.readline().split()
        d = np.loadtxt(data, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"{data}: {e}") from None
    if d.shape[1] != len(names) or len(d) < 2:
        raise BenchError(f"{data}: {d.shape[1]} columns for {len(names)} names, {len(d)} rows")
    return {n: d[:, i] for i, n in enumerate(names)}


def rising(t, x, thr=0.0):
    i = np.where((x[:-1] < thr) & (x[1:] >= thr))[0]
    return t[i] + (thr - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def cycles(t, x, ref, vctl, c1, div=None, thr=0.6):
    """Each whole reference cycle from ref's rising crossings of thr: from x's rising zero
    crossing (the stable crossing) nearest its start to the one nearest its end, the oscillator's
    count of cycles and mean frequency, and vctl's mean; div's rising crossings of thr within it;
    C1 at its start. Counted between nearest crossings, a phase that moves through the hold
    instant does not move a crossing from one cycle to the next."""
    tr, tx = rising(t, ref, thr), rising(t, x)
    if len(tr) < 2 or len(tx) < 2:
        raise BenchError(f"{len(tr)} reference edges and {len(tx)} oscillator crossings: no whole cycle")
    td = rising(t, div, thr) if div is not None else None
    rows = []
    for a, b in zip(tr[:-1], tr[1:]):
        i, j = int(np.argmin(np.abs(tx - a))), int(np.argmin(np.abs(tx - b)))
        if j <= i:
            raise BenchError(f"no oscillator crossing between the reference edges at {a * 1e9:.3f} and {b * 1e9:.3f} ns")
        s = (t >= tx[i]) & (t <= tx[j])
        rows.append({"t": a, "count": j - i,
                     "div": int(np.sum((td >= a) & (td < b))) if td is not None else 0,
                     "f": (j - i) / (tx[j] - tx[i]),
                     "v": float(np.trapezoid(vctl[s], t[s]) / (t[s][-1] - t[s][0])),
                     "c1": float(np.interp(a, t, c1))})
    return rows


def correction(phase_ps, dc1):
    """C1's change over each cycle against the phase error at its start (stable crossing less
    hold, ps): the slope of the line through them, V/ps. A loop that corrects charges C1 up when
    the oscillator is late if Kvco > 0, and down if Kvco < 0."""
    phase_ps, dc1 = np.asarray(phase_ps, float), np.asarray(dc1, float)
    if len(phase_ps) != len(dc1) or len(phase_ps) < 3:
        raise BenchError(f"correction: {len(phase_ps)} phases for {len(dc1)} changes of C1, fewer than 3")
    if np.ptp(phase_ps) < 0.2:
        raise BenchError(f"correction: the phase spans {np.ptp(phase_ps):.3f} ps, too little to read a slope")
    return float(np.polyfit(phase_ps, dc1, 1)[0])


def phase_rows(csv):
    d = np.loadtxt(csv, delimiter=",", skiprows=2, ndmin=2)
    return d[:, 0] * 1e-9, d[:, 1]


def model_error(c, band, v0, f_v0, kvco, amp, cm, v_pre, record, kick=None):
    """The loop model from the preset v0, the frequency f_v0 there, kvco and the kick, all from
    other runs than the record's, against the record (docs/model.md, "Step mode"): both taken from their
    final phase (mean of the last ten edges); the largest difference at the reference edges as a
    percentage of the step. The detector, pump and filter are fitted at the corner by the model
    bench's decks, d4 a sine of amp and cm."""
    out = {"d4_amp": amp, "d4_dc": cm}
    fit.det(c, out)
    fit.filt(c, out)
    tr = np.loadtxt(record, delimiter=",", skiprows=2)[:, 1]
    tr = tr - tr[-10:].mean()
    step = tr[0]
    params = c["dir"] / "step_params.txt"
    keys = {"f_ref": 1 / T_REF, "n_div": N, "kvco_lock": kvco, "ad": out["ad"], "gm_ss": out["gm_ss"],
            "hold_frac": out["hold_frac"], "q_ss0": out["pump_q0_fc"] * 1e-15, "r_lf": out["r_lf"],
            "c1_lf": out["c1_lf"], "c2_lf": out["c2_lf"], "v_pre": v_pre}
    if kick:
        keys.update({"kick_f0": 0.0, "kick_fc": kick["fc"], "kick_fs": kick["fs"]})
    params.write_text(f"source = loop bench, {c['name']} corner, block fits (schematic transistors)\n"
                      f"corner = {c['name']}\n" + "".join(f"{k} = {v:.6g}\n" for k, v in keys.items()))
    done = subprocess.run([str(fit.MODEL), "--step", str(params), "--band", str(band), "--vctl", f"{v0:.6f}",
                           "--step-ps", f"{step:.4f}", "--cycles", str(len(tr)), "--f-preset", f"{f_v0:.6f}"],
                          capture_output=True, text=True, timeout=300)
    (c["dir"] / "model_step.csv").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"fortiq_model --step failed ({done.returncode}): {done.stderr.strip()}")
    mo = np.loadtxt(c["dir"] / "model_step.csv", delimiter=",", skiprows=2)[:, 1]
    if len(mo) != len(tr):
        raise BenchError(f"the model gave {len(mo)} edges for the record's {len(tr)}")
    mo = mo - mo[-10:].mean()
    return {"model_err_pct": float(100 * np.max(np.abs(mo - tr)) / abs(step)), "model_kpd_ua_rad":
            out["gm_ss"] * out["ad"] / 2 * out["hold_frac"] * 1e6, "model_q_ss0_fc": out["pump_q0_fc"],
            "model_r_lf_kohm": out["r_lf"] / 1e3, "model_c1_lf_pf": out["c1_lf"] * 1e12}


def kvco_block(c, band, v):
    """Kvco at v from the model bench's oscillator deck: the oscillator with its loads and bias,
    started at v, then v +/- 50 mV with the samplers clocked."""
    return fit.kvco_at(c, band, v)


def d4_shape(data, stable, t_from, t_to):
    """Amplitude from the slope at the stable crossings, and d4's level there."""
    w = columns(data)
    t, p, n = w["time"], w["v(xtop.d4p)"], w["v(xtop.d4n)"]
    x = n - p if stable.startswith("v(xtop.d4n)") else p - n
    k = np.nonzero((x[:-1] < 0) & (x[1:] >= 0) & (t[:-1] >= t_from) & (t[1:] <= t_to))[0]
    if len(k) < 20:
        raise BenchError(f"d4 crosses {len(k)} times in {t_from * 1e9:.1f}..{t_to * 1e9:.1f} ns, fewer than 20")
    slope = np.mean((x[k + 1] - x[k]) / (t[k + 1] - t[k]))
    w_ = -x[k] / (x[k + 1] - x[k])
    cm = np.mean(((p + n) / 2)[k] * (1 - w_) + ((p + n) / 2)[k + 1] * w_)
    return float(slope / (2 * 2 * np.pi * F_TARGET)), float(cm)


def whole(c):
    """make lock: the open runs find the preset, then the whole analog top runs closed for RUN_NS
    from a PHASE_ERROR_PS step. Every figure is this closed run's; the model takes Kvco from the
    block run and the frequency at the preset from the last open run (design-review E2)."""
    m0 = cpu_minutes()
    band, vstar, fstar, k_search, data = preset_search(lambda band, v, tag: open_run(c, band, v, tag),
                                                       *PRESET[c["name"]], F_TARGET, K_GUESS[c["name"]])
    m_open = cpu_minutes()
    kvco = kvco_block(c, band, vstar)
    m_k = cpu_minutes()
    stable = "v(xtop.d4p)-v(xtop.d4n)" if PUMP_SIGN * kvco < 0 else "v(xtop.d4n)-v(xtop.d4p)"
    # the last open run's oscillator against the reference at the first hold; a phase step of d
    # on the reference there moves the measured phase by -d
    phase_ps = edges("offset", data, stable, "v(xtop.ref)", "--from", HOLD - 1e-9)["offset_ps"]
    amp, cm = d4_shape(data, stable, HOLD - OPEN_NS * 1e-9, HOLD)
    hold = HOLD + (((phase_ps - PHASE_ERROR_PS) * 1e-12 + T_VCO / 2) % T_VCO - T_VCO / 2)
    tstop = hold + RUN_NS * 1e-9
    log = start(c, "closed", deck(c, band, vstar, hold, tstop, closed=True), vstar, hold)
    m_closed = cpu_minutes()
    data = c["dir"] / "run.wrdata"
    lock = edges("phase", data, stable, "v(xtop.ref)", "--div", N, "--from", hold - 1e-9,
                 "--out", c["dir"] / "phase.csv")
    # ref_buf's delay over the last ten cycles: the loop follows the buffered edge (C21)
    drift = edges("phase", data, "v(xtop.ref)", "v(refin)-vzero", "--div", 1, "--vdd", c["vdd"], "--from", hold - 1e-9)
    v0 = measured(log, "vctl_start")
    vs_model = model_error(c, band, v0, fstar + kvco * (v0 - vstar), kvco, amp, cm, measured(log, "vref_v"),
                           c["dir"] / "phase.csv")
    m_end = cpu_minutes()
    print("wander_ps, step_ps, power_mw: the whole analog top closed on transistors (schematic), band "
          f"{band} at {vstar:.4f} V, {RUN_NS} ns; model_err_pct: the model against that run, Kvco from the block "
          "run, f at the preset from the open run")
    return {**vs_model,
            "step_ps": abs(lock["step_ps"]),
            "step_signed_ps": lock["step_ps"],
            "wander_ps": lock["wander_ps"],
            "phase_final_ps": lock["phase_final_ps"],
            "power_mw": abs(measured(log, "idd_avg")) * c["vdd"] * 1e3,
            "f_open_ghz": fstar / 1e9,
            "open_phase_ps": phase_ps,
            "kvco_block_ghz_per_v": kvco / 1e9,
            "c1_less_vctl_mv": (measured(log, "c1_start") - v0) * 1e3,
            "vctl_end_v": measured(log, "vctl_end"),
            "ref_delay_ps": drift["phase_final_ps"],
            "ref_drift_ps": drift["wander_ps"],
            "minutes_open": m_open - m0,
            "minutes_kvco": m_k - m_open,
            "minutes_closed": m_closed - m_k,
            "minutes_fits": m_end - m_closed,
            "minutes": m_end - m0,
            }


def split(c):
    """The specification's two runs. t: the whole analog top on transistors, the grid's reference
    to the first hold, where a phase step puts the oscillator START_ERR_PS from its lock phase,
    then T_CYCLES cycles closed: the count, the correction's sign, its own wander, power, and the
    oscillator's frequency at the lock phase with its samplers' kick. Block runs (the model
    bench's): its oscillator run for Kvco and the clocked 6.4 GHz point, then the kick run there
    for the frequency over hold phases and the kick's part that moves with the phase. s: the
    settling run around a behavioural oscillator of that line and kick, from a PHASE_ERROR_PS
    step: wander_ps, step_ps, and the model, with the same line and kick, against it
    (model_err_pct). Nothing in the settling run or the model comes from the transistor run but
    d4's amplitude and level and ref_buf's delay."""
    m0 = cpu_minutes()
    name = c["name"]
    band, v0 = PRESET[name]
    target = LOCK_PS[name] + START_ERR_PS
    hold = HOLD_T + (((OPEN_PS[name] - target) * 1e-12 + T_VCO / 2) % T_VCO - T_VCO / 2)
    tstop = hold + T_CYCLES * T_REF + 0.5e-9
    # power over the last 20 ns: two periods of the comparator's 100 MHz clock, four of the reference
    log = start(c, "transistor", deck(c, band, v0, hold, tstop, closed=True, idd_ns=20, grid=HOLD_T),
                v0, hold, ("vctl_start", "c1_start"))
    m_t = cpu_minutes()
    data = c["dir"] / "transistor.wrdata"
    (c["dir"] / "run.wrdata").replace(data)
    # the model bench's oscillator run, as that bench runs it at the corner: the bandwidth row's Kvco
    blk = {}
    fit.osc(c, blk, c["name"] == "typ")
    kvco, v_k = blk["kvco_lock"], blk["vctl_6g4"]
    if blk["band_lock"] != band:
        raise BenchError(f"the model bench's oscillator run locks in band {blk['band_lock']}, the transistor run's "
                         f"preset is band {band} (PRESET)")
    m_k = cpu_minutes()
    kick = fit.kick_at(c, band, v_k, PUMP_SIGN * kvco > 0)
    m_kick = cpu_minutes()
    stable = "v(xtop.d4p)-v(xtop.d4n)" if PUMP_SIGN * kvco < 0 else "v(xtop.d4n)-v(xtop.d4p)"
    first = edges("offset", data, stable, "v(xtop.ref)", "--from", hold - 1e-9)["offset_ps"]
    if abs(first - target) > 10:
        raise BenchError(f"transistor run: the stable crossing stood {first:.1f} ps from the first hold, not "
                         f"{target:.1f}: the open phase there is {first + (hold - HOLD_T) * 1e12:.2f} ps (OPEN_PS)")
    # edges phase needs 11 whole cycles: an open one fills the record, and only the closed ones
    # are read from it
    edges("phase", data, stable, "v(xtop.ref)", "--div", N, "--from", hold - (11 - T_CYCLES) * T_REF - 1e-9,
          "--out", c["dir"] / "transistor_phase.csv")
    w = columns(data)
    w = {k: v[w["time"] > hold - 1e-9] for k, v in w.items()}
    x = w["v(xtop.d4n)"] - w["v(xtop.d4p)"] if stable.startswith("v(xtop.d4n)") else w["v(xtop.d4p)"] - w["v(xtop.d4n)"]
    rows = [r for r in cycles(w["time"], x, w["v(xtop.ref)"], w["v(vctl)"], w["v(xtop.xlf.c1)"], w["v(xtop.div32)"],
                              c["vdd"] / 2) if r["t"] > hold]
    if len(rows) != T_CYCLES:
        raise BenchError(f"transistor run: {len(rows)} whole cycles after the first hold, not {T_CYCLES}")
    _, ph = phase_rows(c["dir"] / "transistor_phase.csv")
    ph = ph[-T_CYCLES:]
    slope = correction(ph[:-1], np.diff([r["c1"] for r in rows]))
    # the first closed cycle's oscillator still settles from its start, 1.6 to 2.5 MHz low
    f_lock = float(np.mean([r["f"] for r in rows[1:]]))
    v_lock = float(np.mean([r["v"] for r in rows[1:]]))
    # where the block runs' oscillator runs 6.4 GHz over hold phases
    v_pre = v_k + (F_TARGET - kick["f_c"]) / kvco
    amp, cm = d4_shape(data, stable, hold, tstop)

    tr = rising(w["time"], w["v(xtop.ref)"], c["vdd"] / 2)
    delay = tr[tr > hold][0] - hold
    counts = [r["count"] for r in rows]
    divs = [r["div"] for r in rows]
    if min(counts) != N or max(counts) != N or min(divs) != 1 or max(divs) != 1:
        raise BenchError(f"transistor run: {counts} oscillator cycles and {divs} div32 edges in its reference cycles")
    if slope * kvco <= 0:
        raise BenchError(f"transistor run: C1 moves {slope * 1e6:.3g} uV a cycle for each ps of phase with Kvco "
                         f"{kvco / 1e9:.3g} GHz/V: the correction has the wrong sign")

    # the settling run: the stable crossing PHASE_ERROR_PS from the lock phase at the first hold
    t_stable = HOLD_S + delay + (LOCK_PS[name] + PHASE_ERROR_PS) * 1e-12
    t_cross = t_stable - (T_VCO / 2 if stable.startswith("v(xtop.d4n)") else 0)
    tstop_s = HOLD_S + RUN_S_NS * 1e-9
    x0 = t_stable - HOLD_S - delay
    log_s = start(c, "settling", settle_deck(c, v_pre, kvco, kick, x0, amp, cm, t_cross, tstop_s), v_pre, HOLD_S,
                  ("vctl_start", "c1_start"))
    m_s = cpu_minutes()
    data_s = c["dir"] / "run.wrdata"
    stable_s = stable.replace("xtop.", "")
    s_first = edges("offset", data_s, stable_s, "v(ref)", "--from", HOLD_S - 1e-9)["offset_ps"]
    lock = edges("phase", data_s, stable_s, "v(ref)", "--div", N, "--from", HOLD_S - 1e-9,
                 "--out", c["dir"] / "phase.csv")
    drift = edges("phase", data_s, "v(ref)", "v(refin)-vzero", "--div", 1, "--vdd", c["vdd"], "--from", HOLD_S - 1e-9)
    vs = measured(log_s, "vctl_start")
    vs_model = model_error(c, band, vs, F_TARGET + kvco * (vs - v_pre), kvco, amp, cm, measured(log_s, "vref_v"),
                           c["dir"] / "phase.csv", kick)
    m_end = cpu_minutes()
    # the block runs' oscillator at the transistor run's closed vctl and lock phase, against it
    x_t = ph[-1] * 1e-12
    f_t = kick["f_c"] + kvco * (v_lock - v_k) + fit.kick_hz(kick, x_t)
    print("wander_ps, step_ps, model_err_pct (and s_*): the settling run, behavioural oscillator and dividers, "
          "samplers, pump, filter, ref_buf and bias on transistors (schematic); power_mw (and t_*): the transistor "
          f"run, the whole analog top on transistors (schematic), {T_CYCLES} reference cycles closed, preset band "
          f"{band} at {v0:.4f} V; the settling run {RUN_S_NS} ns; kvco_*, kick_*: the block runs (the model bench's "
          "oscillator run, the kick run), the oscillator with its loads and bias (schematic)")
    return {**vs_model,
            "step_ps": abs(lock["step_ps"]),
            "wander_ps": lock["wander_ps"],
            "s_step_signed_ps": lock["step_ps"],
            "s_start_ps": s_first,
            "s_phase_final_ps": lock["phase_final_ps"],
            "s_vctl_preset_v": v_pre,
            "s_vctl_end_v": measured(log_s, "vctl_end"),
            "s_d4_amp_v": (measured(log_s, "d4_max") - measured(log_s, "d4_min")) / 2,
            "s_ref_drift_ps": drift["wander_ps"],
            "power_mw": abs(measured(log, "idd_avg")) * c["vdd"] * 1e3,
            "t_count_min": min(counts),
            "t_count_max": max(counts),
            "t_div32_min": min(divs),
            "t_div32_max": max(divs),
            "t_correction_sign": float(np.sign(slope * kvco)),
            "t_c1_uv_per_ps": slope * 1e6,
            "t_start_ps": first,
            "t_phase_first_ps": ph[0],
            "t_phase_last_ps": ph[-1],
            "t_wander_ps": float(np.ptp(ph)),
            "t_open_phase_ps": first + (hold - HOLD_T) * 1e12,
            "t_f_lock_ghz": f_lock / 1e9,
            "t_vctl_lock_v": v_lock,
            "t_d4_amp_v": amp,
            "t_d4_cm_v": cm,
            "t_ref_delay_ps": delay * 1e12,
            "t_f_less_block_mhz": (f_lock - f_t) / 1e6,
            "kvco_block_ghz_per_v": kvco / 1e9,
            "kvco_vctl_v": v_k,
            "kick_f_ghz": kick["f_c"] / 1e9,
            "kick_drift_mhz_per_ns": kick["drift"] / 1e15,
            "kick_amp_mhz": float(np.hypot(kick["fc"], kick["fs"])) / 1e6,
            "kick_fc_mhz": kick["fc"] / 1e6,
            "kick_fs_mhz": kick["fs"] / 1e6,
            "kick_fit_rms_mhz": kick["rms"] / 1e6,
            "kick_span_ps": float(np.ptp(kick["x"])) * 1e12,
            "kick_slope_t_mhz_per_ps": fit.kick_slope(kick, x_t) / 1e18,
            "kick_slope_s_mhz_per_ps": fit.kick_slope(kick, lock["phase_final_ps"] * 1e-12) / 1e18,
            "minutes_transistor": m_t - m0,
            "minutes_kvco": m_k - m_t,
            "minutes_kick": m_kick - m_k,
            "minutes_settling": m_s - m_kick,
            "minutes_fits": m_end - m_s,
            "minutes": m_end - m0,
            }


def bench():
    mode = os.environ.get("FORTIQ_LOOP", "split")
    if mode not in ("split", "whole"):
        raise BenchError(f"FORTIQ_LOOP={mode}: split (the default) or whole (make lock)")
    c = corner()
    return whole(c) if mode == "whole" else split(c)


if __name__ == "__main__":
    main(bench)
