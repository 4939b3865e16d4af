#!/usr/bin/env python3
"""quad: the oscillator's taps, both quad_buf and phase_cmp under mismatch, with the trim search in one transient."""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402
from benchlib import BenchError  # noqa: E402

ROOT = benchlib.ROOT
F_TARGET = 6.4e9
I_CODE = 8           # the product's I code (analog top and logic)
T_EN = 0.3e-9
# band and vctl (V) near 6.4 GHz (typ from this bench, slow and fast the loop bench's presets, the
# crossings the osc bench's at each) and local Kvco (Hz/V, the model bench's fits, the crossings'
# from the osc bench); one correction at F_CHECK takes up the rest
PRESET = {"typ": (4, 0.585, 1.05e9), "slow": (3, 0.554, 0.80e9), "fast": (5, 0.620, 1.31e9),
          "slow_cold": (2, 0.609, 1.56e9), "fast_hot_low": (5, 0.537, 0.69e9),
          "ss_bcs": (6, 0.562, 0.86e9), "ff_wcs": (1, 0.580, 1.52e9)}
BAND_STEP = 0.028    # fractional frequency step a band, for the first guess after a band change
F_CHECK = 14e-9      # one frequency correction, on the 2 ns before it
F_DRIFT = 0.005      # the start still drifts down about 0.5 % after F_CHECK (typ: 6.436 GHz at 12..14 ns, 6.403 at 20..22)
T_FIRST = 19e-9      # first decision (clk falling edge); Q at code 8 until then
T_STEP = 10e-9       # one decision a clk period, the product's 100 MHz: at 200 MHz the comparator lost its slope at slow
T_LATCH = 1.0e-9     # pe is read and the code changes this long after a decision (the latch resolves in 0.4..0.6 ns)
T_FINAL = 6e-9       # final code: settle 2 ns, measure 4 ns
W_MEAS = 4e-9
W_SLOPE = 4e-9       # spacing for the slope, in the 4 ns before a decision
CORNERS = {
    "typ": ("tt", "typ", 27, 1.2),
    "slow": ("ss", "wcs", 125, 1.14),
    "fast": ("ff", "bcs", -40, 1.26),
}
BIAS_DEVICES = [("xbias.xmo5", "p"), ("xbias.xmo6", "p"), ("xbias.xmo7", "p")]
BUF_DEVICES = [(f"{b}.{d}", "n") for b in ("xqi", "xqq") for d in ("xmt2", "xm3", "xm4", "xma0", "xma1", "xma2")]
CMP_PAIRS = [f"xpc.{d}" for d in ("xmla1", "xmla2", "xmlb1", "xmlb2", "xmua1", "xmua2", "xmua3", "xmua4",
                                  "xmub1", "xmub2", "xmub3", "xmub4", "xmp1", "xmp2", "xmo1", "xmo2", "xmq1", "xmq2")]
CMP_TAILS = [f"xpc.{d}" for d in ("xmta", "xmtb", "xmp0", "xmo0", "xmq0")]


def hand_corner(name, seed, folder):
    """A header like signoff's for hand runs: the corner's models with mismatch and a seed."""
    mos, rc, temp, vdd = CORNERS[name]
    folder.mkdir(parents=True, exist_ok=True)
    lib = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    header = folder / "header.spi"
    header.write_text(os.path.expandvars(
        f".lib {lib}/cornerMOSlv.lib mos_{mos}_mismatch\n"
        f".lib {lib}/cornerRES.lib res_{rc}_mismatch\n"
        f".lib {lib}/cornerCAP.lib cap_{rc}_mismatch\n"
        f".option seed={seed}\n.temp {temp}\n.param vdd={vdd}\n"))
    netlist = folder / "cells.spi"
    cells = ("dvco_core", "dvco_lines", "dvco_amp", "ss_sampler", "div2_cml", "quad_buf", "phase_cmp", "bias_gen")
    netlist.write_text("".join((ROOT / "circuits" / f"{c}.sp").read_text() + "\n" for c in cells))
    init = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as f:
        f.write("set num_threads=1\n")
    os.environ.setdefault("PDK", "ihp-sg13g2")
    return {"name": name, "vdd": vdd, "header": str(header), "netlist": str(netlist), "dir": folder,
            "seed": str(seed)}


def dvco_block(vdd, band, vctl):
    return f"""* oscillator on bias_gen's ib_osc and vref, vctl through 100 ohm (the filter's impedance), started
* at the corner's preset; the control block corrects vctl once
vvctl svctl 0 {vctl}
rvctl svctl vctl 100
vband0 band0 0 {(band & 1) * vdd}
vband1 band1 0 {(band >> 1 & 1) * vdd}
vband2 band2 0 {(band >> 2 & 1) * vdd}
vosc en0 0 pulse(0 {vdd} {T_EN:g} 50p 50p 1 2)
rosc en0 osc_en 1k
xosc g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd 0 dvco
* d4's loads as in the loop: the sampler and its dummy on a 200 MHz reference, and div2_cml
vrs rs0 0 pulse(0 {vdd} 1.1n 100p 100p 2.4n 5n)
rrs rs0 rs 100
xir1 refb rs vdd 0 sg13g2_inv_2
xir2 ref refb vdd 0 sg13g2_inv_2
xss d4p d4n refb ref sop son vdd 0 ss_sampler
xsd d4p d4n ref refb sdp sdn vdd 0 ss_sampler
xlp1 0 sop slp1 slp1 sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
xlp2 0 son slp2 slp2 sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
ilp1 vdd slp1 20u
ilp2 vdd slp2 20u
xdv d4p d4n ib_div dvp dvn vdd 0 div2_cml
xlc1 vdd dvp slc 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
xlc2 vdd dvn slc 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
ilc slc 0 200u
"""


def set_code(src, var, vdd, bits=4):
    """Control lines that drive a code held in var onto sources src0, src1, ..."""
    lines = []
    for k in range(bits):
        lines.append(f"let v{k} = (floor({var} / {1 << k}) % 2) * {vdd}")
        lines.append(f"alter {src}{k} dc=$&v{k}")
    return "\n".join(lines)


def run_to(t):
    return f"""delete all
stop when time > {t:g}
resume"""


def op_headroom():
    """Control lines printing each listed device's Vds - Vdsat (and a pair's Vds) at the operating point."""
    lines = []
    for name, kind in BIAS_DEVICES + BUF_DEVICES:
        v = f"@n.{name}.nsg13_lv_{'pmos' if kind == 'p' else 'nmos'}"
        lines.append(f"let hr = {v}[vsat]")
        lines.append(f"echo hr {name} $&hr")
    for name in CMP_PAIRS + CMP_TAILS:
        v = f"@n.{name}.nsg13_lv_nmos"
        lines.append(f"let hr = {v}[vsat]")
        lines.append(f"let vds = {v}[vds]")
        lines.append(f"echo hr {name} $&hr vds $&vds")
    return "\n".join(lines)


def indent(text, n):
    return "\n".join(" " * n + line for line in text.splitlines())


def deck(c):
    vdd = c["vdd"]
    if c["name"] not in PRESET:
        raise BenchError(f"no band and vctl preset for corner {c['name']}")
    band0, vctl0, k0 = PRESET[c["name"]]
    t_end = T_FIRST + 7 * T_STEP + T_LATCH + T_FINAL
    with open(c["netlist"]) as f:
        cells = f.read().lower()
    parents = ["circuits/dvco.sp"]
    if ".subckt bias_gen" not in cells:
        raise benchlib.BenchError("bias_gen is not in the bench's cells (signoff/fortiq.toml)")
    inc = benchlib.includes(c, parents=parents, stdcells=".subckt sg13g2_inv_2" not in cells)
    fchecks = "\n".join(f"""{run_to(t)}
let vd = v(g1p) - v(g1n)
meas tran ta when vd=0 rise=1 from={t - 2e-9:g}
meas tran tb when vd=0 rise=9 from={t - 2e-9:g}
let f = 8 / (tb - ta)
let vnew = vc + ({F_TARGET * (1 + F_DRIFT):g} - f) / kv
if vnew gt 0.9
  let band = band - 1
  let vnew = vc + ({F_TARGET * (1 + F_DRIFT):g} - f * (1 + {BAND_STEP})) / kv
  let fp = 0
else
  if vnew lt 0.3
    let band = band + 1
    let vnew = vc + ({F_TARGET * (1 + F_DRIFT):g} - f * (1 - {BAND_STEP})) / kv
    let fp = 0
  else
    if fp gt 0
      if abs(vc - vp) gt 2e-3
        let ks = (f - fp) / (vc - vp)
        if ks gt 0.4e9
          if ks lt 3e9
            let kv = ks
          end
        end
      end
    end
    let fp = f
    let vp = vc
    let vnew = vc + ({F_TARGET * (1 + F_DRIFT):g} - f) / kv
  end
end
if vnew gt vc + 0.15
  let vnew = vc + 0.15
end
if vnew lt vc - 0.15
  let vnew = vc - 0.15
end
if band lt 0
  let band = 0
end
if band gt 7
  let band = 7
end
if vnew lt 0.25
  let vnew = 0.25
end
if vnew gt 0.95
  let vnew = 0.95
end
let vc = vnew
{set_code('vband', 'band', vdd, 3)}
alter vvctl dc=$&vc
echo fsearch t {t * 1e9:g} ns f $&f band $&band vctl $&vc kvco $&kv""" for t in (F_CHECK,))
    search = f"""let tdec = {T_FIRST:g}
let stage = 0
let k = 0
while stage lt 2
  let code = 0
  let bit = 8
  while bit ge 1
    let trial = code + bit
{indent(set_code('vtq', 'trial', vdd), 4)}
    let tstop = tdec + {T_LATCH:g}
    delete all
    stop when time > $&tstop
    resume
    let pe_now = pe[length(pe) - 1]
    let dcds = v(xpc.la) - v(xpc.lb)
    let ta = tdec - 0.3e-9
    let tb = tdec - 0.05e-9
    meas tran dk avg dcds from=$&ta to=$&tb
    let late = pe_now gt {vdd / 2}
    if stage eq 1
      let late = 1 - late
    end
    echo dec $&k stage $&stage trial $&trial pe $&pe_now t $&tdec d $&dk
    if late eq 0
      let code = trial
    end
    let bit = floor(bit / 2)
    let tdec = tdec + {T_STEP:g}
    let k = k + 1
  end
  if stage eq 0
    let code_plain = code
    alter vinv dc={vdd}
  else
    let code_chop = code
  end
  let stage = stage + 1
end
"""
    return f"""* quad bench: I/Q buffers, phase comparator, trim search ({c['name']}, seed {c['seed']})
{inc}
vdd vdd 0 {{vdd}}
{dvco_block(vdd, band0, vctl0)}
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
vti0 ti0 0 {(I_CODE & 1) * vdd}
vti1 ti1 0 {(I_CODE >> 1 & 1) * vdd}
vti2 ti2 0 {(I_CODE >> 2 & 1) * vdd}
vti3 ti3 0 {(I_CODE >> 3 & 1) * vdd}
vtq0 tq0 0 0
vtq1 tq1 0 0
vtq2 tq2 0 0
vtq3 tq3 0 {vdd}
vinv inv 0 0
* offset DAC at mid-scale (code 16) while the trim is searched
vdac0 dac0 0 0
vdac1 dac1 0 0
vdac2 dac2 0 0
vdac3 dac3 0 0
vdac4 dac4 0 {vdd}
* 100 MHz comparator clock through 100 ohm, low (plates reset) until its first rise; falling edges
* (decisions) at {T_FIRST * 1e9:g} ns + k x {T_STEP * 1e9:g} ns
vclk sclk 0 pulse(0 {vdd} {T_FIRST - T_STEP / 2:g} 50p 50p {T_STEP / 2 - 50e-12:g} {T_STEP:g})
rclk sclk clk 100
vddi vdd vddi 0
vddq vdd vddq 0
xqi g1p g1n ib_qi vdd ti0 ti1 ti2 ti3 ip in vddi 0 quad_buf
xqq g3p g3n ib_qq 0 tq0 tq1 tq2 tq3 qp qn vddq 0 quad_buf
cli1 ip 0 100f
cli2 in 0 100f
clq1 qp 0 100f
clq2 qn 0 100f
xpc ip in qp qn inv clk ib_cmp dac0 dac1 dac2 dac3 dac4 pe vdd 0 phase_cmp
xpl pel pe vdd 0 sg13g2_inv_1
.control
set num_threads=1
option method=trap
op
{op_headroom()}
save ip in qp qn pe g1p g1n g3p g3n xpc.la xpc.lb i(vddi) i(vddq)
stop when time > {F_CHECK - 3e-9:g}
tran 1p {t_end:g} 0 3p
let band = {band0}
let vc = {vctl0}
let kv = {k0:g}
let fp = 0
let vp = 0
{fchecks}
{search}let code_final = floor((code_plain + code_chop + 1) / 2)
let railed = (code_plain eq 0) + (code_plain eq 15) + (code_chop eq 0) + (code_chop eq 15)
if railed gt 0
  let code_final = 8
end
{set_code('vtq', 'code_final', vdd)}
alter vinv dc=0
delete all
resume
echo t_final = {t_end:g}
echo code_plain = $&code_plain
echo code_chop = $&code_chop
echo code_final = $&code_final
echo band = $&band
echo vctl = $&vc
let dcds = v(xpc.la) - v(xpc.lb)
let vdi = v(ip) - v(in)
let vdq = v(qp) - v(qn)
meas tran swing_i pp vdi from={T_FIRST - W_MEAS:g} to={T_FIRST:g}
meas tran swing_q pp vdq from={T_FIRST - W_MEAS:g} to={T_FIRST:g}
meas tran ibuf_i avg i(vddi) from={T_FIRST - W_MEAS:g} to={T_FIRST:g}
meas tran ibuf_q avg i(vddq) from={T_FIRST - W_MEAS:g} to={T_FIRST:g}
rusage all
set wr_singlescale
set wr_vecnames
wrdata quad.wrdata ip in qp qn g1p g1n g3p g3n
.endc
.end
""", t_end


def headroom(log):
    bias, buf, cmp_hr, cmp_vds = [], [], [], []
    for line in log.splitlines():
        p = line.split()
        if len(p) >= 3 and p[0] == "hr":
            name, hr = p[1], float(p[2])
            if name.startswith("xbias"):
                bias.append(hr)
            elif name.startswith("xq"):
                buf.append(hr)
            else:
                cmp_hr.append(hr)
                if name in CMP_PAIRS:
                    cmp_vds.append(float(p[4]))
    if not (bias and buf and cmp_hr and cmp_vds):
        raise BenchError("ngspice printed no operating-point headroom")
    return min(bias), min(buf), min(cmp_hr), min(cmp_vds)


def bench(args):
    if args.hand:
        c = hand_corner(args.hand[0], int(args.hand[1]), Path(args.dir or f"/tmp/run/quad/{args.hand[0]}_{args.hand[1]}"))
    else:
        c = benchlib.corner()
    text, t_end = deck(c)
    log = benchlib.run(c, "quad", text, minutes=15)
    code_plain = int(benchlib.measured(log, "code_plain"))
    code_chop = int(benchlib.measured(log, "code_chop"))
    code_final = int(benchlib.measured(log, "code_final"))
    t_final = benchlib.measured(log, "t_final")
    ibuf = [abs(benchlib.measured(log, n)) * 1e3 for n in ("ibuf_i", "ibuf_q")]
    data = c["dir"] / "quad.wrdata"
    raw = benchlib.edges("iq", data, "ip-in", "qp-qn", "--from", T_FIRST - W_MEAS, "--to", T_FIRST)
    fin = benchlib.edges("iq", data, "ip-in", "qp-qn", "--from", t_final - W_MEAS, "--to", t_final)
    per = benchlib.edges("period", data, "ip-in", "--from", T_FIRST - W_MEAS, "--to", T_FIRST)
    decisions = [(int(k), int(s), float(tt), float(d)) for k, s, tt, d in
                 re.findall(r"(?m)^dec (\d+) stage (\d+) trial \S+ pe \S+ t (\S+) d (\S+)", log)]
    if len(decisions) != 8:
        raise BenchError(f"ngspice printed {len(decisions)} decisions, not 8")
    # the comparator's slope: plate voltage against the spacing over the last plain search
    xs, ys = [], []
    for k, stage, t, d in [x for x in decisions if x[1] == 0][-4:]:
        w = benchlib.edges("iq", data, "ip-in", "qp-qn", "--from", t - W_SLOPE, "--to", t)
        xs.append((w["iq_rise_deg"] + w["iq_fall_deg"]) / 2)
        ys.append(d * 1e3)
    mx, my = sum(xs) / 4, sum(ys) / 4
    sxx = sum((x - mx) ** 2 for x in xs)
    slope = abs(sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx) if sxx > 0 else 0.0
    taps = benchlib.edges("iq", data, "g1p-g1n", "g3p-g3n", "--from", T_FIRST - W_MEAS, "--to", T_FIRST)
    hr_bias, hr_buf, hr_cmp, vds_cmp = headroom(log)
    duties = [raw["duty_i_pct"], raw["duty_q_pct"]]
    figures = {
        "iq_raw_deg": raw["iq_err_deg"],
        "iq_err_deg": fin["iq_err_deg"],
        "trim_end_codes": sum(code in (0, 15) for code in (code_plain, code_chop)),
        "iq_raw_rise_deg": raw["iq_rise_deg"],
        "iq_raw_fall_deg": raw["iq_fall_deg"],
        "tap_g1g3_deg": (taps["iq_rise_deg"] + taps["iq_fall_deg"]) / 2,
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "duty_split_pct": abs(duties[0] - duties[1]),
        "duty_split_trim_pct": abs(fin["duty_i_pct"] - fin["duty_q_pct"]),
        "code_plain": code_plain,
        "code_chop": code_chop,
        "code_final": code_final,
        "iq_rise_deg": fin["iq_rise_deg"],
        "iq_fall_deg": fin["iq_fall_deg"],
        "slope_mv_deg": slope,
        "hr_bias_mv": hr_bias * 1e3,
        "hr_buf_mv": hr_buf * 1e3,
        "hr_cmp_mv": hr_cmp * 1e3,
        "vds_cmp_pair_mv": vds_cmp * 1e3,
        "f_ghz": per["f_ghz"],
        "band": benchlib.measured(log, "band"),
        "vctl_v": benchlib.measured(log, "vctl"),
        "swing_i_mv": benchlib.measured(log, "swing_i") * 1e3,
        "swing_q_mv": benchlib.measured(log, "swing_q") * 1e3,
        "ibuf_i_ma": ibuf[0],
        "ibuf_q_ma": ibuf[1],
        "tran_points": benchlib.measured(log, "Transient timepoints"),
        "tran_iterations": benchlib.measured(log, "Transient iterations"),
        "tran_cpu_s": benchlib.measured(log, "Transient analysis time"),
    }
    return figures


if __name__ == "__main__":
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--hand", nargs=2, metavar=("CORNER", "SEED"), help="hand run: build the corner's header here")
    p.add_argument("--dir", help="hand run folder (default /tmp/run/quad/CORNER_SEED)")
    a = p.parse_args()
    benchlib.main(lambda: bench(a))
