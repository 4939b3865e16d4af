#!/usr/bin/env python3
"""Fortiq loop bench: the whole analog deck (circuits/fortiq_analog.sp, every block on SG13G2
transistors) at one corner, closed through the sub-sampling detector after handover: FLL pump off
(fll_en low), sampler pump on (ss_en high), codes tied to rails, started from a preset band and
vctl (.ic on vctl and C1) with a phase error, and run until the error has settled.

Figures (Fortiq limits, "Closed loop on transistors"):
  step_ps    the phase error at the first reference cycle less the settled phase, as measured
  wander_ps  peak-to-peak phase error over the last ten reference cycles
  power_mw   supply power of every analog block in lock, I and Q loaded with 100 fF a side
and, printed for the record: the preset vctl, the free-running frequency there, the band, the
settled vctl and the run's length.

How the preset is found, within this bench (benches share no results):
  1. open runs find the vctl for 6.4 GHz in the corner's band by Newton steps on the measured
     free-running frequency (a band that can't reach it is replaced by its neighbour once). They
     simulate the oscillator in the same surroundings as the closed run (bias_gen, ref_buf
     clocking the sampler and its dummy, the pump held off, the filter, div2_cml with cml2cmos,
     the I and Q buffers into 100 fF) but leave out the blocks that only listen downstream of
     them (div_tspc, pfd_dz, fll_pump, ref_div2, phase_cmp), which cannot move the oscillator
     and would double the run time. They are preset searches, not measurements of a row;
  2. the last open run also gives the oscillator's phase against the reference before the first
     hold; the closed run delays the reference so that the sampler's stable zero crossing is
     missed by the applied error (PHASE_ERROR_PS) at the first hold;
  3. the closed run: the whole analog top, RUN_NS after the first hold, from the same start.
Phase is measured by build/bin/edges on the stable crossing of d4 against ref's rising edges.
"""

import os
import re

from benchlib import BenchError, corner, edges, includes, main, measured, run

F_TARGET = 6.4e9
T_REF = 5e-9
N = 32
T_VCO = T_REF / N
PHASE_ERROR_PS = -30.0     # applied error: the stable crossing arrives this early at the first hold
RUN_NS = 200               # closed run after the first hold (linear model of this loop: a 30 ps step leaves 0.3 to 0.4 ps p-p in 50 ns from 200 ns on)
OPEN_NS = 10               # open runs: frequency over the last 10 ns before the first hold
REF_DELAY = 28e-9          # first reference rising edge: the amplitude loop is within 1 mV by 27 ns
# Corner: (band code, first vctl guess), from the oscillator bench's tuning curves at that
# corner; a band that can't reach 6.4 GHz within vctl 0.25..0.95 V is replaced by its neighbour
# toward the target, once.
PRESET = {"typ": (4, 0.6297), "slow": (1, 0.494), "fast": (4, 0.566)}
# The loop's sign: ss_pump pushes current into vctl while its held inp is above inn (pump sign
# +1) and the sampler passes d4 without inversion. With Kvco > 0 the stable lock point is then
# the falling zero crossing of d4p - d4n (rising of d4n - d4p); with Kvco < 0 the rising one.
PUMP_SIGN = +1
K_GUESS = 0.85e9           # Kvco for the first Newton step (oscillator bench, typical); measured after


# The open runs' surroundings of the oscillator: fortiq_analog's instances that load or drive it,
# with the same ports and instance names, so that node names and loads are the closed run's.
OPEN_TOP = """.subckt open_top refin bias_en osc_en pre fll_en ss_en band0 band1 band2
+ ti0 ti1 ti2 ti3 tq0 tq1 tq2 tq3 cmp_inv ip in qp qn clk ckcnt rail_hi rail_lo pe vctl vdd vss
xbias bias_en ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd vss bias_gen
xrbuf refin ref refb vdd vss ref_buf
xosc g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd vss dvco
xsmp d4p d4n refb ref hp hn vdd vss ss_sampler
xsmd d4p d4n ref refb dmp dmn vdd vss ss_sampler
xpump hp hn vss ib_ss vctl vdd vss ss_pump
xlf vctl vref pre ib_lf rail_hi rail_lo vdd vss loop_filter
xdiv2 d4p d4n ib_div c2p c2n vdd vss div2_cml
xc2c c2p c2n ib_c2c ckd vdd vss cml2cmos
xqi g1p g1n ib_qi ti0 ti1 ti2 ti3 ip in vdd vss quad_buf
xqq g3p g3n ib_qq tq0 tq1 tq2 tq3 qp qn vdd vss quad_buf
* the loads that the left-out blocks put on the nets kept here: about 5 fF a net
cwref ref vss 10f
cwckd ckd vss 5f
* outputs of the left-out blocks, held low so that no node floats
rclk clk vss 1k
rckcnt ckcnt vss 1k
rpe pe vss 1k
.ends open_top
"""


def deck(c, band, vctl, ref_delay, tstop, closed, ics=None):
    """The run's deck. With ics=None it computes the operating point and prints every node;
    with ics (from start()) it runs the transient from that state (uic)."""
    bits = [("vdd" if band >> k & 1 else "0") for k in range(3)]
    top = "fortiq_analog" if closed else "open_top"
    if ics is None:
        analysis = "op\nset width=256\nprint all > op_nodes.txt"
        ics, save = "", ""
    else:
        analysis = f"""set wr_singlescale
set wr_vecnames
tran 3p {tstop:.6e} 0 3p uic
wrdata run.wrdata v(xtop.d4p) v(xtop.d4n) v(xtop.ref) v(vctl)
meas tran vctl_start avg v(vctl) from={ref_delay - 3e-9:.6e} to={ref_delay - 1e-9:.6e}
meas tran idd_avg avg i(vdd) from={tstop - 50e-9:.6e} to={tstop:.6e}
meas tran vctl_end avg v(vctl) from={tstop - 50e-9:.6e} to={tstop:.6e}"""
        save = ".save v(xtop.d4p) v(xtop.d4n) v(xtop.ref) v(vctl) i(vdd)"
    # ss_en rises 2 ns before the first reference edge in the closed run (the pump acts only from
    # the first hold on), and stays low in the open runs
    ss_en = f"pwl(0 0 {ref_delay - 2e-9:.6e} 0 {ref_delay - 1.9e-9:.6e} {c['vdd']})" if closed else "0"
    return f"""* Fortiq loop bench: {c['name']} corner, band {band}, vctl {vctl:.4f} V, {'closed loop, the whole analog top' if closed else 'open loop, the oscillator in its surroundings'}
* the kit's standard cells: the analog top's ss_en gate (sg13g2_and2_1) is a kit cell that no leaf
* cell uses, so $SIGNOFF_NETLIST does not carry it (ngspice keeps the first copy of the others)
{includes(c, ('circuits/dvco.sp', 'circuits/fortiq_analog.sp'), stdcells=closed)}
{'' if closed else OPEN_TOP}
vdd vdd 0 {c['vdd']}
* reference: a 0.8 V peak-to-peak square with 100 ps edges through 50 ohm and a 100 fF pad
vrs refs 0 pulse(-0.4 0.4 {ref_delay:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})
rrs refs refin 50
crs refin 0 100f
* osc_en rises after the operating point, so the oscillator starts from the bias alone
vosc osc_en 0 pwl(0 0 0.2n 0 0.3n {c['vdd']})
vss_en ss_en 0 {ss_en}
* codes and enables tied to rails: bias on, no precharge, FLL pump off (after handover), band,
* I trim held at code 13 (as the quad bench holds it), Q trim at 8, comparator not chopped
xtop refin vdd osc_en 0 0 ss_en {' '.join(bits)} vdd 0 vdd vdd 0 0 0 vdd 0 ip in qp qn clk ckcnt rail_hi rail_lo pe vctl vdd 0 {top}
* the lanes' interpolators: 100 fF a side on I and Q
cli ip 0 100f
cln in 0 100f
cqi qp 0 100f
cqn qn 0 100f
* the logic's inputs: clk, ckcnt, rail flags and pe each drive about 5 fF
clk clk 0 5f
cck ckcnt 0 5f
chi rail_hi 0 5f
clo rail_lo 0 5f
cpe pe 0 5f
{ics}
.options method=trap
{save}
.control
{analysis}
.endc
.end
"""


# The loop filter's capacitors: the C1 node, and the inner node of each cap_cmim (the kit's model
# puts a 55 mohm resistor ahead of the capacitor, whose charge sits on that inner node)
FILTER_NODES = re.compile(r"vctl|xtop\.xlf\.c1|xtop\.xlf\.xc(1[a-h]|2)\.1")


def start(c, name, band, vctl, ref_delay, tstop, closed):
    """Run the deck's operating point with osc_en low, then the transient from it (uic) with
    the loop filter's nodes at the preset vctl. The kit's bootstrapped sampler has no DC path
    on its boosted node while it tracks, so ngspice's operating point ends in its pseudo-transient
    fallback, which ignores .ic: the preset is therefore applied to the operating point's node
    voltages, and checked at the start of the run."""
    run(c, f"{name}_op", deck(c, band, vctl, ref_delay, tstop, closed))
    nodes = {}
    for line in (c["dir"] / "op_nodes.txt").read_text().splitlines():
        match = re.fullmatch(r"\s*([\w.]+)\s*=\s*(\S+)\s*", line)
        if match:
            nodes[match[1]] = vctl if FILTER_NODES.fullmatch(match[1]) else float(match[2])
    held = [name for name in nodes if FILTER_NODES.fullmatch(name)]
    if len(held) != 11:
        raise BenchError(f"{name}: the operating point names {len(held)} of the 11 filter nodes {FILTER_NODES.pattern}")
    names = sorted(nodes)
    ics = "\n".join(".ic " + " ".join(f"v({n})={nodes[n]:.8g}" for n in names[k:k + 8]) for k in range(0, len(names), 8))
    log = run(c, name, deck(c, band, vctl, ref_delay, tstop, closed, ics), minutes=170)
    # the start's inconsistent inner device nodes kick vctl by a few mV; it settles onto C1 (R C2 is 5 ns)
    if abs(measured(log, "vctl_start") - vctl) > 2e-3:
        raise BenchError(f"{name}: vctl is {measured(log, 'vctl_start'):.4f} V before the first hold, not the preset {vctl:.4f} V")
    return log


def open_run(c, band, vctl, tag):
    tstop = REF_DELAY + OPEN_NS * 1e-9
    start(c, f"open_{tag}", band, vctl, REF_DELAY, tstop, closed=False)
    f = edges("period", c["dir"] / "run.wrdata", "v(xtop.d4p)-v(xtop.d4n)", "--from", tstop - 10e-9)["f_ghz"] * 1e9
    return f, c["dir"] / "run.wrdata"


def preset(c):
    """The band and vctl for 6.4 GHz at this corner, from open runs (Newton steps on f(vctl)),
    with the open run at that vctl: (band, vctl, f, Kvco, data)."""
    band, v = PRESET[c["name"]]
    f, data = open_run(c, band, v, "0")
    kvco, moved = K_GUESS, False
    for step in range(1, 5):
        if abs(f - F_TARGET) <= 1e6:
            return band, v, f, kvco, data
        target = v + (F_TARGET - f) / kvco
        if not 0.25 < target < 0.95:
            if moved:
                raise BenchError(f"band {band} reaches 6.4 GHz only at vctl {target:.3f} V (f = {f / 1e9:.4f} GHz at {v:.3f} V)")
            # more bank capacitance (a higher code) lowers the frequency; try the neighbour once
            band, moved = band + 1 if f > F_TARGET else band - 1, True
            if not 0 <= band <= 7:
                raise BenchError(f"no band reaches 6.4 GHz: f = {f / 1e9:.4f} GHz at vctl {v:.3f} V at the end of the bank")
            f, data = open_run(c, band, v, str(step))
            continue
        f_new, data = open_run(c, band, target, str(step))
        if abs(target - v) > 1e-4:
            kvco = (f_new - f) / (target - v)
        if abs(kvco) < 1e7:
            raise BenchError(f"band {band}: Kvco of {kvco / 1e9:.3g} GHz/V near vctl {v:.3f} V: no fine tuning")
        v, f = target, f_new
    raise BenchError(f"band {band}: vctl {v:.4f} V still gives {f / 1e9:.5f} GHz after four open runs")


def bench():
    c = corner()
    if c["name"] != "typ" and not os.environ.get("FORTIQ_LOOP_CORNERS"):
        raise BenchError(f"the loop at the {c['name']} corner runs outside CI, by `make loop-corners`: a corner takes "
                         "about 35 minutes of one core and CI aims at 30 minutes; its rows stay pending until it is shown")
    band, vstar, fstar, kvco, data = preset(c)
    # the stable crossing: rising edge of d4p - d4n when the pump and Kvco have opposite signs
    stable = "v(xtop.d4p)-v(xtop.d4n)" if PUMP_SIGN * kvco < 0 else "v(xtop.d4n)-v(xtop.d4p)"
    # phase of the open run's oscillator against the reference grid, before the first hold
    phase_ps = edges("offset", data, stable, "v(xtop.ref)", "--from", REF_DELAY - 1e-9)["offset_ps"]
    # delay the reference so that the stable crossing is PHASE_ERROR_PS from the first hold:
    # delaying ref by d moves the measured phase by -d
    shift = ((phase_ps - PHASE_ERROR_PS) * 1e-12) % T_VCO
    ref_delay = REF_DELAY + shift
    tstop = ref_delay + RUN_NS * 1e-9
    log = start(c, "closed", band, vstar, ref_delay, tstop, closed=True)
    lock = edges("phase", c["dir"] / "run.wrdata", stable, "v(xtop.ref)", "--div", N, "--from", ref_delay - 1e-9,
                 "--out", c["dir"] / "phase.csv")
    idd = measured(log, "idd_avg")
    return {
        "step_ps": abs(lock["step_ps"]),
        "step_signed_ps": lock["step_ps"],
        "wander_ps": lock["wander_ps"],
        "power_mw": abs(idd) * c["vdd"] * 1e3,
        "band": band,
        "vctl_preset_v": vstar,
        "f_free_ghz": fstar / 1e9,
        "kvco_ghz_per_v": kvco / 1e9,
        "vctl_end_v": measured(log, "vctl_end"),
        "run_ns": RUN_NS,
    }


if __name__ == "__main__":
    main(bench)
