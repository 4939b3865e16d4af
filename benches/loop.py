#!/usr/bin/env python3
"""Loop bench: the whole analog top on transistors, closed through the sampler after handover
(FLL pump off, codes tied to rails), started from a preset band and vctl with a phase error.
Open runs of the oscillator in its surroundings find the preset; the closed run follows."""

import subprocess

import numpy as np

import model as fit
from benchlib import BenchError, corner, edges, includes, main, measured, preset_search, reference, run

F_TARGET = 6.4e9
T_REF = 5e-9
N = 32
T_VCO = T_REF / N
PHASE_ERROR_PS = -30.0     # applied error: the stable crossing arrives this early at the first hold
RUN_NS = 200               # closed run after the first hold
HOLD = 28e-9               # first hold: the oscillator and its amplitude loop settle by about 20 ns
OPEN_NS = 10               # open runs: f over the last 10 ns before the first hold
# Corner: (band code, first vctl guess), from the oscillator bench's tuning curves at that
# corner; a band that can't reach 6.4 GHz within vctl 0.25..0.95 V is replaced by its neighbour
# toward the target, once.
PRESET = {"typ": (4, 0.626), "slow": (3, 0.571), "fast": (5, 0.65)}
# The loop's sign: ss_pump pushes current into vctl while its held inp is above inn (pump sign
# +1) and the sampler passes d4 without inversion. With Kvco > 0 the stable lock point is then
# the falling zero crossing of d4p - d4n (rising of d4n - d4p); with Kvco < 0 the rising one.
PUMP_SIGN = +1
# local Kvco at the lock point (osc bench), for the first step only
K_GUESS = {"typ": 1.21e9, "slow": 0.80e9, "fast": 1.58e9}


# The open runs' surroundings of the oscillator: fortiq_analog's instances that load or drive it,
# with the same ports and instance names, so that node names and loads are the closed run's.
OPEN_TOP = """.subckt open_top refin bias_en osc_en pre fll_en ss_en band0 band1 band2
+ ti0 ti1 ti2 ti3 tq0 tq1 tq2 tq3 cmp_inv dac0 dac1 dac2 dac3 dac4 ip in qp qn clk ckcnt rail_hi rail_lo inner_hi inner_lo slip pe vctl vdd vss
xbias bias_en ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd vss bias_gen
xrbuf refin ref refb vdd vss ref_buf
xosc g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd vss dvco
xsmp d4p d4n refb ref hp hn vdd vss ss_sampler
xsmd d4p d4n ref refb dmp dmn vdd vss ss_sampler
xpump hp hn vss ib_ss vctl vdd vss ss_pump
xlf vctl vref pre ib_lf rail_hi rail_lo inner_hi inner_lo vdd vss loop_filter
xdiv2 d4p d4n ib_div c2p c2n vdd vss div2_cml
xc2c c2p c2n ib_c2c ckd vdd vss cml2cmos
xqi g1p g1n ib_qi vdd ti0 ti1 ti2 ti3 ip in vdd vss quad_buf
xqq g3p g3n ib_qq vss tq0 tq1 tq2 tq3 qp qn vdd vss quad_buf
* the loads that the left-out blocks put on the nets kept here: about 5 fF a net
cwref ref vss 10f
cwckd ckd vss 5f
* outputs of the left-out blocks, held low so that no node floats
rclk clk vss 1k
rckcnt ckcnt vss 1k
rpe pe vss 1k
rslip slip vss 1k
.ends open_top
"""


def deck(c, band, vctl, hold, tstop, closed):
    """One run from its operating point: osc_en low there, then rising at 0.3 ns; the loop
    filter held at vctl by .ic. Every node carries a 100 Mohm leak (ngspice's rshunt), so the
    operating point converges without its transient fallback, which would ignore .ic; the run
    then starts from a consistent state (no uic, whose internal device nodes start at 0 V and
    knock bias_gen off its point for over 100 ns: docs/failures.md)."""
    bits = [("vdd" if band >> k & 1 else "0") for k in range(3)]
    top = "fortiq_analog" if closed else "open_top"
    # ss_en rises 2 ns before the closed run's first hold: the pump acts from there on
    ss_en = f"pwl(0 0 {hold - 2e-9:.6e} 0 {hold - 1.9e-9:.6e} {c['vdd']})" if closed else "0"
    return f"""* Fortiq loop bench: {c['name']} corner, band {band}, vctl {vctl:.4f} V, {'the whole analog top' if closed else 'the oscillator in its surroundings'}
* the kit's standard cells: the analog top's ss_en gate (sg13g2_and2_1) is a kit cell that no leaf
* cell uses, so $SIGNOFF_NETLIST does not carry it (ngspice keeps the first copy of the others)
{includes(c, ('circuits/dvco.sp', 'circuits/fortiq_analog.sp'), stdcells=closed)}
{'' if closed else OPEN_TOP}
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
xtop refin vdd osc_en 0 0 ss_en {' '.join(bits)} 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0 vdd ip in qp qn clk ckcnt rail_hi rail_lo inner_hi inner_lo slip pe vctl vdd 0 {top}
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
.options method=trap rshunt=1e8
.save v(xtop.d4p) v(xtop.d4n) v(xtop.ref) v(vctl) v(refin) i(vdd) v(xtop.vref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 3p {tstop:.6e} 0 3p
let vzero = 0 * v(refin)
wrdata run.wrdata v(xtop.d4p) v(xtop.d4n) v(xtop.ref) v(vctl) v(refin) vzero
meas tran vctl_start avg v(vctl) from={hold - 3e-9:.6e} to={hold - 1e-9:.6e}
meas tran idd_avg avg i(vdd) from={tstop - 50e-9:.6e} to={tstop:.6e}
meas tran vctl_end avg v(vctl) from={tstop - 50e-9:.6e} to={tstop:.6e}
meas tran vref_v avg v(xtop.vref) from={tstop - 50e-9:.6e} to={tstop:.6e}
.endc
.end
"""


def start(c, name, band, vctl, hold, tstop, closed):
    """Run a deck and check that vctl before the first hold is the preset (design-review C1)."""
    log = run(c, name, deck(c, band, vctl, hold, tstop, closed), minutes=40)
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


def model_error(c, band, vstar, kvco, tstop, log, data, record):
    """The loop model from this run's preset and step, against the transistor record: both taken
    from their final phase (mean of the last ten edges); the largest difference at the reference
    edges as a percentage of the step (docs/model.md, "Step mode"). The detector, pump and filter
    are fitted here at the corner by the model bench's decks; Kvco is this run's own."""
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
            "hold_frac": out["hold_frac"], "r_lf": out["r_lf"], "c1_lf": out["c1_lf"], "c2_lf": out["c2_lf"],
            "v_pre": measured(log, "vref_v")}
    params.write_text(f"source = loop bench, {c['name']} corner, fits of this run (schematic transistors)\n"
                      f"corner = {c['name']}\n" + "".join(f"{k} = {v:.6g}\n" for k, v in keys.items()))
    done = subprocess.run([str(fit.MODEL), "--step", str(params), "--band", str(band), "--vctl", f"{vstar:.6f}",
                           "--step-ps", f"{step:.4f}", "--cycles", str(len(tr))], capture_output=True, text=True,
                          timeout=300)
    (c["dir"] / "model_step.csv").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"fortiq_model --step failed ({done.returncode}): {done.stderr.strip()}")
    mo = np.loadtxt(c["dir"] / "model_step.csv", delimiter=",", skiprows=2)[:, 1]
    if len(mo) != len(tr):
        raise BenchError(f"the model gave {len(mo)} edges for the transistor record's {len(tr)}")
    mo = mo - mo[-10:].mean()
    return {"model_err_pct": float(100 * np.max(np.abs(mo - tr)) / abs(step)), "model_kpd_ua_rad":
            out["gm_ss"] * out["ad"] / 2 * out["hold_frac"] * 1e6, "model_r_lf_kohm": out["r_lf"] / 1e3,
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
    vs_model = model_error(c, band, vstar, kvco, tstop, log, data, c["dir"] / "phase.csv")
    return {**vs_model,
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
