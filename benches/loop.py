#!/usr/bin/env python3
import subprocess

import numpy as np

import model as fit
from benchlib import BenchError, corner, edges, includes, main, measured, preset_search, reference, run

F_TARGET = 6.4e9
T_REF = 5e-9
N = 32
T_VCO = T_REF / N
PHASE_ERROR_PS = -30.0     # applied error: the stable crossing arrives this early at the first hold
RUN_NS = 200               # closed run after the first hold: at 170 ns typ still moved 0.1 ps a cycle
HOLD = 28e-9               # first hold: the oscillator and its amplitude loop settle by about 20 ns
OPEN_NS = 10               # open runs: f over the last 10 ns before the first hold
# Corner: (band code, vctl) for 6.4 GHz from this bench's own runs, so that the search takes one
# open run; a band that can't reach 6.4 GHz within vctl 0.25..0.95 V is replaced by its neighbour
# toward the target, once.
PRESET = {"typ": (4, 0.6055), "slow": (3, 0.5540), "fast": (5, 0.6206)}
# The loop's sign: ss_pump pushes current into vctl while its held inp is above inn (pump sign
# +1) and the sampler passes d4 without inversion. With Kvco > 0 the stable lock point is then
# the falling zero crossing of d4p - d4n (rising of d4n - d4p); with Kvco < 0 the rising one.
PUMP_SIGN = +1
# local Kvco at the lock point (this bench's runs), for the first step only; the model takes the
# closed run's own
K_GUESS = {"typ": 1.07e9, "slow": 0.74e9, "fast": 1.34e9}


def deck(c, band, vctl, hold, tstop, closed):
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
{reference(hold, T_REF, HOLD)}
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
.save v(xtop.d4p) v(xtop.d4n) v(xtop.ref) v(vctl) v(refin) i(vdd) v(xtop.vref) v(xtop.xlf.c1) v(xtop.hp) v(xtop.hn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 3p {tstop:.6e} 0 3p
let vzero = 0 * v(refin)
wrdata run.wrdata v(xtop.d4p) v(xtop.d4n) v(xtop.ref) v(vctl) v(refin) vzero v(xtop.xlf.c1) v(xtop.hp) v(xtop.hn)
meas tran vctl_start avg v(vctl) from={hold - 3e-9:.6e} to={hold - 1e-9:.6e}
meas tran c1_start avg v(xtop.xlf.c1) from={hold - 3e-9:.6e} to={hold - 1e-9:.6e}
meas tran idd_avg avg i(vdd) from={tstop - 50e-9:.6e} to={tstop:.6e}
meas tran vctl_end avg v(vctl) from={tstop - 50e-9:.6e} to={tstop:.6e}
meas tran vref_v avg v(xtop.vref) from={tstop - 50e-9:.6e} to={tstop:.6e}
.endc
.end
"""


def start(c, name, band, vctl, hold, tstop, closed):
    """Run a deck and check that vctl before the first hold is the preset (design-review C1)."""
    log = run(c, name, deck(c, band, vctl, hold, tstop, closed), minutes=55)
    if abs(measured(log, "vctl_start") - vctl) > 2e-3:
        raise BenchError(f"{name}: vctl is {measured(log, 'vctl_start'):.4f} V before the first hold, not the preset {vctl:.4f} V")
    return log


def open_run(c, band, vctl, tag):
    start(c, f"open_{tag}", band, vctl, HOLD, HOLD + 0.5e-9, closed=False)
    data = c["dir"] / "run.wrdata"
    return edges("period", data, "v(xtop.d4p)-v(xtop.d4n)", "--from", HOLD - OPEN_NS * 1e-9)["f_ghz"] * 1e9, data


def preset(c):
    """The band and vctl for 6.4 GHz at this corner, with the open run there."""
    band, v = PRESET[c["name"]]
    return preset_search(lambda band, v, tag: open_run(c, band, v, tag), band, v, F_TARGET, K_GUESS[c["name"]])


def kvco_run(data, stable, hold, tstop):
    """The oscillator's frequency against vctl as the closed run moves it: one point a reference
    cycle, from the stable crossing nearest one hold to the one nearest the next (vctl's mean over
    the same span), and the line through them. Its slope is the local Kvco the loop saw; its value
    at v is the frequency there. Whole cycles, since f swings with the pump's pulse within one."""
    d = np.loadtxt(data, skiprows=1)
    t, v = d[:, 0], d[:, 4]
    x = d[:, 2] - d[:, 1] if stable.startswith("v(xtop.d4n)") else d[:, 1] - d[:, 2]
    up = np.where((x[:-1] < 0) & (x[1:] >= 0))[0]
    tc = t[up] - x[up] * (t[up + 1] - t[up]) / (x[up + 1] - x[up])
    near = [int(np.argmin(np.abs(tc - a))) for a in np.arange(hold, tstop, T_REF)]
    f, vm = [], []
    for i, j in zip(near[:-1], near[1:]):
        s = (t >= tc[i]) & (t <= tc[j])
        f.append((j - i) / (tc[j] - tc[i]))
        vm.append(np.trapezoid(v[s], t[s]) / (t[s][-1] - t[s][0]))
    f, vm = np.array(f), np.array(vm)
    if vm.max() - vm.min() < 1e-3:
        raise BenchError(f"vctl moved only {1e3 * (vm.max() - vm.min()):.2f} mV in the closed run: too little to read Kvco")
    k, f0 = np.polyfit(vm, f, 1)
    return k, f0, float(np.max(np.abs(f0 + k * vm - f))), float(vm.max() - vm.min())


def model_error(c, band, v0, f_v0, kvco, tstop, log, data, record):
    """The loop model from this run's preset, frequency there and step, against the transistor
    record: both taken from their final phase (mean of the last ten edges); the largest
    difference at the reference edges as a percentage of the step (docs/model.md, "Step mode").
    The detector, pump and filter are fitted here at the corner by the model bench's decks; Kvco
    is this run's own."""
    d = np.loadtxt(data, skiprows=1)
    last = d[:, 0] > tstop - 10 * T_REF
    out = {"d4_amp": float((d[last, 1].max() - d[last, 1].min()) / 2), "d4_dc": float(d[last, 1].mean())}
    fit.det(c, out)
    fit.filt(c, out)
    tr = np.loadtxt(record, delimiter=",", skiprows=2)[:, 1]
    tr = tr - tr[-10:].mean()
    step = tr[0]
    params = c["dir"] / "step_params.txt"
    keys = {"f_ref": 1 / T_REF, "n_div": N, "kvco_lock": kvco, "ad": out["ad"], "gm_ss": out["gm_ss"],
            "hold_frac": out["hold_frac"], "q_ss0": out["pump_q0_fc"] * 1e-15, "r_lf": out["r_lf"],
            "c1_lf": out["c1_lf"], "c2_lf": out["c2_lf"], "v_pre": measured(log, "vref_v")}
    params.write_text(f"source = loop bench, {c['name']} corner, fits of this run (schematic transistors)\n"
                      f"corner = {c['name']}\n" + "".join(f"{k} = {v:.6g}\n" for k, v in keys.items()))
    done = subprocess.run([str(fit.MODEL), "--step", str(params), "--band", str(band), "--vctl", f"{v0:.6f}",
                           "--step-ps", f"{step:.4f}", "--cycles", str(len(tr)), "--f-preset", f"{f_v0:.6f}"],
                          capture_output=True, text=True, timeout=300)
    (c["dir"] / "model_step.csv").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"fortiq_model --step failed ({done.returncode}): {done.stderr.strip()}")
    mo = np.loadtxt(c["dir"] / "model_step.csv", delimiter=",", skiprows=2)[:, 1]
    if len(mo) != len(tr):
        raise BenchError(f"the model gave {len(mo)} edges for the transistor record's {len(tr)}")
    mo = mo - mo[-10:].mean()
    return {"model_err_pct": float(100 * np.max(np.abs(mo - tr)) / abs(step)), "model_kpd_ua_rad":
            out["gm_ss"] * out["ad"] / 2 * out["hold_frac"] * 1e6, "model_q_ss0_fc": out["pump_q0_fc"],
            "model_r_lf_kohm": out["r_lf"] / 1e3,
            "model_c1_lf_pf": out["c1_lf"] * 1e12}


def bench():
    c = corner()
    band, vstar, fstar, kvco, data = preset(c)
    # the stable crossing: rising edge of d4p - d4n when the pump and Kvco have opposite signs
    stable = "v(xtop.d4p)-v(xtop.d4n)" if PUMP_SIGN * kvco < 0 else "v(xtop.d4n)-v(xtop.d4p)"
    # the last open run's oscillator against the reference at the first hold; a phase step of d
    # on the reference there moves the measured phase by -d
    phase_ps = edges("offset", data, stable, "v(xtop.ref)", "--from", HOLD - 1e-9)["offset_ps"]
    hold = HOLD + (((phase_ps - PHASE_ERROR_PS) * 1e-12 + T_VCO / 2) % T_VCO - T_VCO / 2)
    tstop = hold + RUN_NS * 1e-9
    log = start(c, "closed", band, vstar, hold, tstop, closed=True)
    data = c["dir"] / "run.wrdata"
    lock = edges("phase", data, stable, "v(xtop.ref)", "--div", N, "--from", hold - 1e-9,
                 "--out", c["dir"] / "phase.csv")
    # ref_buf's delay over the last ten cycles: the loop follows the buffered edge (C21)
    drift = edges("phase", data, "v(xtop.ref)", "v(refin)-vzero", "--div", 1, "--vdd", c["vdd"], "--from", hold - 1e-9)
    # the model starts where the transistor run stands at the first hold: vctl and the frequency
    # there, on the closed run's own Kvco
    k_run, f_at, k_resid, v_span = kvco_run(data, stable, hold, tstop)
    v0 = measured(log, "vctl_start")
    vs_model = model_error(c, band, v0, f_at + k_run * v0, k_run, tstop, log, data, c["dir"] / "phase.csv")
    return {**vs_model,
        "kvco_run_ghz_per_v": k_run / 1e9,
        "kvco_run_resid_mhz": k_resid / 1e6,
        "kvco_run_vspan_mv": v_span * 1e3,
        "f_hold_ghz": (f_at + k_run * v0) / 1e9,
        "c1_less_vctl_mv": (measured(log, "c1_start") - v0) * 1e3,
        "step_ps": abs(lock["step_ps"]),
        "step_signed_ps": lock["step_ps"],
        "wander_ps": lock["wander_ps"],
        "power_mw": abs(measured(log, "idd_avg")) * c["vdd"] * 1e3,
        "band": band,
        "vctl_preset_v": vstar,
        "f_free_ghz": fstar / 1e9,
        "kvco_ghz_per_v": kvco / 1e9,
        "vctl_end_v": measured(log, "vctl_end"),
        "run_ns": RUN_NS,
        "ref_delay_ps": drift["phase_final_ps"],
        "ref_drift_ps": drift["wander_ps"],
    }


if __name__ == "__main__":
    main(bench)
