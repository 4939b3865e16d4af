#!/usr/bin/env python3
"""quad: both quad_buf and phase_cmp under mismatch with the plain and chopped trim search, driven
by the sample's own oscillator start through the lines' impedance (--full: one transient of all)."""

import argparse
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy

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
F_DRIFT = 0.005      # the start still drifts down after F_CHECK
T_CLK = 10e-9        # the product's 100 MHz: at 200 MHz the comparator lost its slope at slow
T_FIRST = 55e-9      # first decision, a falling clk edge (clk rises at 0, 10, 20 ns ...): the buffers settle from the handover by 50 ns
T_READ = 1e-9        # pe read after a decision; the latch has it within 0.6 ns
PE_SURE = 0.1        # pe within this fraction of vdd from a rail is held to the logic's read
W_MEAS = 5e-9        # one reference period, so a window holds one rising and one falling sampler kick
T_SETTLE = 2e-9      # final code to its window
T_OSC = 26e-9        # the cut's oscillator start and the replay's handover, 1 ns after a decision: at fast the taps settle by 20 ns
TRIALS = [(0, 8), (0, 4), (0, 2), (0, 1), (1, 8), (1, 4), (1, 2), (1, 1)]   # (chopped, bit)
P_WIN = 32           # cycles of the start's end that the replay repeats: one reference period
R_TAP = 16           # the lines' impedance at a tap (ohm): |Z| at 6.4 GHz, .ac of the oscillator at its operating point
STEP = {"start": 3e-12, "replay": 7.5e-12, "full": 3e-12}   # the oscillator at 5 ps moved its taps 0.3 degree
DAC_MID, DAC_READ = 16, 24   # FORTIQ_QUAD_DAC=1: the plates at the final trim code with the offset DAC at 16, then 24
CORNERS = {
    "typ": ("tt", "typ", 27, 1.2),
    "slow": ("ss", "wcs", 125, 1.14),
    "fast": ("ff", "bcs", -40, 1.26),
}
TAPS = ("1p", "1n", "3p", "3n")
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
    os.environ["PDK"] = "ihp-sg13g2"
    return {"name": name, "vdd": vdd, "header": str(header), "netlist": str(netlist), "dir": folder,
            "seed": str(seed)}


def clock(vdd, t0=0.0, t_end=0.0):
    """100 MHz, rising through its mean level at 0, 10, 20 ns ...; falling edges (decisions) at
    5 ns + k x 10 ns. The sample's clock starts at t = 0 at its mean level; a deck that takes over at
    t0 gets the same edges, t0 earlier, and starts at the mean level too, so that the comparator's
    operating point is the whole deck's."""
    e, h = 25e-12, T_CLK / 2
    if t0 == 0:
        pts = [(0, vdd / 2), (e, vdd), (h - e, vdd), (h + e, 0), (T_CLK - e, 0), (T_CLK + e, vdd)]
        return "vclk sclk 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in pts) + f") r={e:g}\nrclk sclk clk 100"
    phase = t0 % T_CLK
    if min(phase, abs(phase - h), T_CLK - phase) < 2 * e:
        raise BenchError(f"the replay's start {t0 * 1e9:g} ns falls on a clock edge")
    pts = [(0, vdd / 2), (e, vdd if phase < h else 0)]
    k = int(t0 // T_CLK)
    while k * T_CLK < t0 + t_end + T_CLK:
        for t, v in ((h - e, vdd), (h + e, 0), (T_CLK - e, 0), (T_CLK + e, vdd)):
            if k * T_CLK + t > t0:
                pts.append((k * T_CLK + t - t0, v))
        k += 1
    return "vclk sclk 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in pts) + ")\nrclk sclk clk 100"


COMPARATOR = """xpc ip in qp qn inv clk ib_cmp dac0 dac1 dac2 dac3 dac4 pe vdd 0 phase_cmp
xpl pel pe vdd 0 sg13g2_inv_1"""
C_CMP_IN = "40f"     # phase_cmp's input at 6.4 GHz, a port (.ac at typ: 39.7 fF and 113 uS)
DRAWS = {"sg13_lv_nmos": 24, "sg13_lv_pmos": 24, "rppd": 3, "rhigh": 3, "cap_cmim": 2}
DRAW_CHECK = ("xosc.xcore.xma1p", "xlc2")   # the oscillator's first device and the deck's last


def cmp_draws(c):
    """The mismatch draws the comparator takes in deck order (the kit's: 24 an sg13_lv device, 3 a
    resistor, 2 a cap_cmim), from the bench's netlist and the kit's cells."""
    lib = Path(c["netlist"]).read_text() + Path(os.path.expandvars(benchlib.STDCELLS)).read_text()
    defs = elements(lib)[1]

    def walk(lines):
        n = 0
        for p in lines:
            if p[0][0] != "x":
                continue
            if p[-1] in DRAWS:
                n += DRAWS[p[-1]]
            elif p[-1] in defs:
                n += walk(defs[p[-1]][1])
            else:
                raise BenchError(f"the comparator holds {p[-1]}, whose mismatch draws the bench does not know")
        return n

    return walk(elements(COMPARATOR)[0])


def cmp_diode(c):
    """phase_cmp's first device, its bias diode on ib, as a line of the start's deck: bias_gen's
    ib_cmp output keeps its load, and the diode takes the same draws as in the whole deck."""
    text = Path(c["netlist"]).read_text()
    body = re.search(r"(?ims)^\.subckt\s+phase_cmp\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise BenchError("phase_cmp is not in the bench's cells")
    ports = body[1].split()
    first = next(x for x in (re.split(r"[$;]", y)[0].strip() for y in body[2].splitlines())
                 if x and x[0] not in "*+.")
    p = first.split()
    if p[5:6] != ["sg13_lv_nmos"] or p[1] != "ib" or p[2] != "ib" or p[3] != "vss" or "ib" not in ports:
        raise BenchError(f"phase_cmp's first device is not its bias diode on ib: {first}")
    return f"xcmpd ib_cmp ib_cmp 0 0 {' '.join(p[5:])}"


def cmp_stand_in(draws, diode):
    """What the start has in the comparator's place: its bias diode, then the rest of its draws,
    taken by subcircuits of agauss parameters on a 1 fF capacitor (each agauss takes one, as the
    kit's devices do), so that the oscillator after it is the whole deck's chip; and its input
    capacitance on each port."""
    draws -= DRAWS["sg13_lv_nmos"]
    def sub(name, k):
        ps = "".join(f".param d{j}='agauss(0,1,1)'\n" for j in range(k))
        return f".subckt {name} a\n{ps}c1 a 0 c='1f+1e-21*({'+'.join(f'd{j}' for j in range(k))})'\n.ends\n"
    whole, rest = divmod(draws, 64)
    text = sub("cmp_draws64", 64) + "".join(f"xcd{k} 0 cmp_draws64\n" for k in range(whole))
    if rest:
        text += sub("cmp_draws_rest", rest) + "xcdr 0 cmp_draws_rest\n"
    caps = "".join(f"ccmp{k} {n} 0 {C_CMP_IN}\n" for k, n in enumerate(("ip", "in", "qp", "qn")))
    return (f"* the comparator's stand-in in the start: its diode and {draws} more mismatch draws, so that\n"
            f"* the oscillator after it draws as in the whole deck, and its input\n{diode}\n{text}{caps}")


def quad_path(vdd, t0=0.0, t_end=0.0, draws=None, diode=""):
    """bias_gen, the buffers and the comparator, or in the start (draws given) the comparator's
    stand-in, which has no clock or controls."""
    if draws is not None:
        cmp, controls = cmp_stand_in(draws, diode), ""
    else:
        cmp = COMPARATOR + "\n"
        controls = f"""vinv inv 0 0
* offset DAC at mid-scale (code 16) while the trim is searched
vdac0 dac0 0 0
vdac1 dac1 0 0
vdac2 dac2 0 0
vdac3 dac3 0 0
vdac4 dac4 0 {vdd}
{clock(vdd, t0, t_end)}
"""
    return f"""* the quad path first: its mismatch draws stay put when the oscillator or its loads change
xbias vdd ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd 0 bias_gen
xqi t1p t1n ib_qi vdd ti0 ti1 ti2 ti3 ip in vddi 0 quad_buf
xqq t3p t3n ib_qq 0 tq0 tq1 tq2 tq3 qp qn vddq 0 quad_buf
{cmp}cli1 ip 0 100f
cli2 in 0 100f
clq1 qp 0 100f
clq2 qn 0 100f
vddi vdd vddi 0
vddq vdd vddq 0
vti0 ti0 0 {(I_CODE & 1) * vdd}
vti1 ti1 0 {(I_CODE >> 1 & 1) * vdd}
vti2 ti2 0 {(I_CODE >> 2 & 1) * vdd}
vti3 ti3 0 {(I_CODE >> 3 & 1) * vdd}
vtq0 tq0 0 0
vtq1 tq1 0 0
vtq2 tq2 0 0
vtq3 tq3 0 {vdd}
{controls}"""


def osc_block(vdd, band, vctl):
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
vs1p g1p t1p 0
vs1n g1n t1n 0
vs3p g3p t3p 0
vs3n g3n t3n 0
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


def source(name, node, start, v):
    """A B-source through the recorded points of the start's last P_WIN cycles, repeated from the
    deck's start at t0 of the sample. A PWL voltage source puts a breakpoint on every point and cut
    the step to about 1 ps."""
    t, tr, t0 = start["t"], start["t_rep"], start["t0"]
    p = t[-1] - tr
    pairs = [f"{a:.7e}, {b:.6e}" for a, b in zip(t, v)]
    body = ",\n".join("+ " + ", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))
    u = f"(time + {t0:.7e} - {p:.7e} * floor((time + {t0 - tr:.7e}) / {p:.7e}))"
    return f"{name} {node} 0 v = pwl({u},\n{body})"


def replay_block(start):
    """The start's taps, each a Thevenin source: the recorded tap voltage plus R_TAP times the
    recorded current into the buffer, behind R_TAP. bias_gen's oscillator and divider outputs keep
    their recorded drain voltages."""
    lines = ["* the start's taps through the lines' impedance"]
    for tap in TAPS:
        v = [a + R_TAP * b for a, b in zip(start[f"g{tap}"], start[f"i{tap}"])]
        lines += [source(f"bh{tap}", f"h{tap}", start, v), f"rh{tap} h{tap} u{tap} {R_TAP}", f"vs{tap} u{tap} t{tap} 0"]
    for node in ("ib_osc", "ib_div"):
        lines.append(source(f"b{node}", node, start, start[node]))
    return "\n".join(lines) + "\n"


def elements(text):
    """The element lines of a netlist as token lists, comments cut, and its subcircuits as
    name -> (ports, element lines)."""
    top, defs, cur = [], {}, None
    for line in text.lower().splitlines():
        p = [x for x in re.split(r"[$;]", line)[0].split() if "=" not in x]
        if not p or p[0][0] in "*+":
            continue
        if p[0] == ".subckt":
            cur = defs[p[1]] = (p[2:], [])
        elif p[0] == ".ends":
            cur = None
        elif p[0][0] != ".":
            (cur[1] if cur else top).append(p)
    return top, defs


def quad_nets(c, text):
    """The nets of the quad path's deck text: its own, then those inside bias_gen, the buffers,
    phase_cmp and the kit cells as ngspice names them (the kit's devices are not entered)."""
    lib = Path(c["netlist"]).read_text() + Path(os.path.expandvars(benchlib.STDCELLS)).read_text()
    defs = elements(lib)[1]
    found = []

    def walk(lines, prefix, ports):
        for p in lines:
            nodes = p[1:-1] if p[0][0] == "x" else p[1:3]
            found.extend(prefix + n for n in nodes if n not in ports and n != "0" and prefix + n not in found)
            if p[0][0] == "x" and p[-1] in defs:
                walk(defs[p[-1]][1], f"{prefix}{p[0]}.", defs[p[-1]][0])

    walk(elements(text)[0], "", ())
    return found


def handover(start, nets):
    """.ic lines that take the quad path on from the start's last point, at every net no source
    drives. Without uic the operating point holds these and solves the rest (the devices'
    internal nodes)."""
    driven = {"vdd", "sclk", "vddi", "vddq", "inv", "ib_osc", "ib_div"} | {f"t{t}" for t in TAPS}
    keep = [n for n in nets if n not in driven and n[:2] not in ("ti", "tq", "da") and n in start["last"]]
    pairs = [f"v({n})={start['last'][n]:.9g}" for n in keep]
    return "".join(".ic " + " ".join(pairs[k:k + 6]) + "\n" for k in range(0, len(pairs), 6)), {n: start["last"][n] for n in keep}


def set_code(src, var, vdd, bits=4):
    """Control lines that drive a code held in var onto sources src0, src1, ..."""
    lines = []
    for k in range(bits):
        lines.append(f"let v{k} = (floor({var} / {1 << k}) % 2) * {vdd}")
        lines.append(f"alter {src}{k} dc=$&v{k}")
    return "\n".join(lines)


def run_to(t):
    return f"""delete all
stop when time > {t}
resume"""


def op_headroom(path=True, cmp=True):
    """Control lines printing each listed device's Vds - Vdsat (and a pair's Vds); run where a
    transient has stopped after its operating point, they give the operating point's."""
    lines = []
    for name, kind in (BIAS_DEVICES + BUF_DEVICES if path else []):
        v = f"@n.{name}.nsg13_lv_{'pmos' if kind == 'p' else 'nmos'}"
        lines.append(f"let hr = {v}[vsat]")
        lines.append(f"echo hr {name} $&hr")
    for name in (CMP_PAIRS + CMP_TAILS if cmp else []):
        v = f"@n.{name}.nsg13_lv_nmos"
        lines.append(f"let hr = {v}[vsat]")
        lines.append(f"let vds = {v}[vds]")
        lines.append(f"echo hr {name} $&hr vds $&vds")
    return "\n".join(lines)


def fcheck(vdd, band0, vctl0, k0):
    t = F_CHECK
    return f"""{run_to(f'{t:g}')}
let band = {band0}
let vc = {vctl0}
let kv = {k0:g}
let vd = v(g1p) - v(g1n)
meas tran ta when vd=0 rise=1 from={t - 2e-9:g}
meas tran tb when vd=0 rise=9 from={t - 2e-9:g}
let f = 8 / (tb - ta)
let vnew = vc + ({F_TARGET * (1 + F_DRIFT):g} - f) / kv
if vnew gt 0.9
  let band = band - 1
  let vnew = vc + ({F_TARGET * (1 + F_DRIFT):g} - f * (1 + {BAND_STEP})) / kv
else
  if vnew lt 0.3
    let band = band + 1
    let vnew = vc + ({F_TARGET * (1 + F_DRIFT):g} - f * (1 - {BAND_STEP})) / kv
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
echo fsearch t {t * 1e9:g} ns f $&f band $&band vctl $&vc kvco $&kv
echo band = $&band
echo vctl = $&vc"""


def search(vdd, t0=0.0, periods=1, dac=False):
    """Control lines of the plain and the chopped search as the logic runs them, in the deck's time
    (the sample's, less t0). A trial is decided on a falling clk edge and pe read 1 ns later; when
    pe is then within PE_SURE of a rail, the NOR latch holds it to the logic's read on the next
    rising edge, so the next code goes on at once and the next falling edge decides it: one period
    a trial, its reset half seeing about 4 ns of the code. An unresolved pe is read on that rising
    edge, as the logic's flops do, and the next trial takes two periods. The first trial of each
    search waits one period more (E18): the plain one with Q at code 8 from the start, the chopped
    one after inv changes with its first code. periods=2 reads every trial on the rising edge."""
    lo, hi = PE_SURE * vdd, (1 - PE_SURE) * vdd
    lines = ["let code = 0", "let trial = 8", f"let tdec = {T_FIRST - t0:g}"]
    for n, (stage, bit) in enumerate(TRIALS):
        if periods == 1:
            lines += [f"let tread = tdec + {T_READ:g}", run_to("$&tread"), "let pe_now = pe[length(pe) - 1]",
                      f"let sure = (pe_now lt {lo:g}) + (pe_now gt {hi:g})", "if sure eq 0",
                      f"  let tread = tdec + {T_CLK / 2:g}", "  " + run_to("$&tread").replace("\n", "\n  "),
                      "  let pe_now = pe[length(pe) - 1]", "end"]
        else:
            lines += ["let sure = 0", f"let tread = tdec + {T_CLK / 2:g}", run_to("$&tread"),
                      "let pe_now = pe[length(pe) - 1]"]
        lines += ["let dcds = v(xpc.la) - v(xpc.lb)", "let ta = tdec - 0.3e-9", "let tb = tdec - 0.05e-9",
                  "meas tran dk avg dcds from=$&ta to=$&tb", f"let late = pe_now gt {vdd / 2}"]
        q2 = ""
        if dac:
            lines += ["let dq2 = v(xpc.qp2) - v(xpc.qn2)", "meas tran dq avg dq2 from=$&ta to=$&tb"]
            q2 = " q2 $&dq"
        if stage == 1:
            lines.append("let late = 1 - late")
        lines += [f"echo dec {n} stage {stage} trial $&trial pe $&pe_now t $&tdec d $&dk read $&tread{q2}",
                  "if late eq 0", "  let code = trial", "end"]
        if n == 3:
            lines += ["let code_plain = code", "let code = 0", f"alter vinv dc={vdd}"]
        if n < len(TRIALS) - 1:
            lines += [f"let trial = code + {TRIALS[n + 1][1]}", set_code("vtq", "trial", vdd),
                      f"let tdec = tdec + {T_CLK:g} * (2 - sure)" + (f" + {T_CLK:g}" if n == 3 else "")]
    lines += ["let code_chop = code",
              "let code_final = floor((code_plain + code_chop + 1) / 2)",
              "let railed = (code_plain eq 0) + (code_plain eq 15) + (code_chop eq 0) + (code_chop eq 15)",
              "if railed gt 0", "  let code_final = 8", "end",
              set_code("vtq", "code_final", vdd), "alter vinv dc=0",
              f"let t_fin = tread + {T_SETTLE:g}", f"let t_stop = t_fin + {W_MEAS:g}", run_to("$&t_stop"),
              "echo t_fin = $&t_fin"]
    # the longest search: every pe unresolved
    t_end = T_FIRST + (2 * len(TRIALS) - 1) * T_CLK + T_CLK / 2 + T_SETTLE + W_MEAS - t0
    if dac:
        lines += dac_read(vdd)
        t_end = T_FIRST + (2 * len(TRIALS) + 3) * T_CLK + T_CLK / 2 - t0
    return "\n".join(lines), t_end


def dac_read(vdd):
    """The plates and preamplifier 2's output two periods after the final trim code, with the DAC at
    DAC_MID, then one and two periods after it steps to DAC_READ (the second reading against the
    first: the step's settling)."""
    lines = []
    for n, code in ((2, DAC_MID), (3, DAC_READ), (4, DAC_READ)):
        lines += [f"let tdac = tdec + {n * T_CLK:g}", run_to("$&tdac"),
                  "let dcds = v(xpc.la) - v(xpc.lb)", "let ta = tdac - 0.3e-9", "let tb = tdac - 0.05e-9",
                  "meas tran dk avg dcds from=$&ta to=$&tb", "let dq2 = v(xpc.qp2) - v(xpc.qn2)",
                  "meas tran dq avg dq2 from=$&ta to=$&tb", f"echo dacread {n} code {code} d $&dk q2 $&dq"]
        if n == 2:
            lines += [f"let tdac = tdac + {T_READ:g}", run_to("$&tdac"), f"let dcode = {DAC_READ}",
                      set_code("vdac", "dcode", vdd, 5)]
    return lines


def measures(t0=0.0):
    a, b = T_FIRST - W_MEAS - t0, T_FIRST - t0
    return f"""echo code_plain = $&code_plain
echo code_chop = $&code_chop
echo code_final = $&code_final
let vdi = v(ip) - v(in)
let vdq = v(qp) - v(qn)
meas tran swing_i pp vdi from={a:g} to={b:g}
meas tran swing_q pp vdq from={a:g} to={b:g}
meas tran ibuf_i avg i(vddi) from={a:g} to={b:g}
meas tran ibuf_q avg i(vddq) from={a:g} to={b:g}
rusage all
set wr_singlescale
set wr_vecnames
wrdata quad.wrdata ip in qp qn t1p t1n t3p t3n"""


def corner_preset(c):
    if c["name"] not in PRESET:
        raise BenchError(f"no band and vctl preset for corner {c['name']}")
    return PRESET[c["name"]]


def includes(c, osc=True):
    with open(c["netlist"]) as f:
        cells = f.read().lower()
    if ".subckt bias_gen" not in cells:
        raise BenchError("bias_gen is not in the bench's cells (signoff/fortiq.toml)")
    return benchlib.includes(c, parents=["circuits/dvco.sp"] if osc else [],
                             stdcells=".subckt sg13g2_inv_2" not in cells)


def deck_full(c, step, periods=1, dac=False):
    """The whole deck in one transient: oscillator start, search and final code."""
    vdd = c["vdd"]
    band0, vctl0, k0 = corner_preset(c)
    text, t_end = search(vdd, periods=periods, dac=dac)
    return f"""* quad bench, whole deck ({c['name']}, seed {c['seed']})
{includes(c)}
vdd vdd 0 {{vdd}}
{quad_path(vdd)}
{osc_block(vdd, band0, vctl0)}
.control
set num_threads=1
option method=trap
save ip in qp qn pe t1p t1n t3p t3n g1p g1n xpc.la xpc.lb i(vddi) i(vddq){" xpc.qp2 xpc.qn2" if dac else ""}
stop after 1
tran 1p {t_end:g} 0 {step:g}
{op_headroom()}
{fcheck(vdd, band0, vctl0, k0)}
{text}
{measures()}
.endc
.end
"""


def deck_start(c, step):
    """The cut's first deck: the whole deck, as short as the taps settle. It keeps the taps, the
    currents into the buffers and every net of the quad path for the replay's handover, and
    prints the quad path's headroom at the operating point."""
    vdd = c["vdd"]
    band0, vctl0, k0 = corner_preset(c)
    path = quad_path(vdd, draws=cmp_draws(c), diode=cmp_diode(c))
    vecs = [f"g{t}" for t in TAPS] + [f"i(vs{t})" for t in TAPS] + quad_nets(c, path)
    save = "".join("save " + " ".join(vecs[k:k + 12]) + "\n" for k in range(0, len(vecs), 12))
    return f"""* quad bench, oscillator start ({c['name']}, seed {c['seed']})
{includes(c)}
vdd vdd 0 {{vdd}}
{path}
{osc_block(vdd, band0, vctl0)}
.control
set num_threads=1
option method=trap
{show_draws()}
{save}stop after 1
tran 1p {T_OSC:g} 0 {step:g}
{op_headroom(cmp=False)}
{fcheck(vdd, band0, vctl0, k0)}
delete all
resume
rusage all
unlet vd ta tb f vnew band vc kv v0 v1 v2
set filetype=binary
write start.raw
.endc
.end
"""


def show_draws():
    return "\n".join(f"echo draws {d}\nshow n.{d}.nsg13_lv_nmos : delvto factuo" for d in DRAW_CHECK)


def deck_draws(c):
    """The whole deck's netlist, loaded only: the oscillator's draws there."""
    vdd = c["vdd"]
    band0, vctl0, k0 = corner_preset(c)
    return f"""* quad bench, the whole deck's draws ({c['name']}, seed {c['seed']})
{includes(c)}
vdd vdd 0 {{vdd}}
{quad_path(vdd)}
{osc_block(vdd, band0, vctl0)}
.control
{show_draws()}
quit
.endc
.end
"""


def draws_shown(log):
    """delvto and factuo of each DRAW_CHECK device, as `show` printed them."""
    out = {}
    for d in DRAW_CHECK:
        m = re.search(rf"(?ms)^draws {re.escape(d)}\s*$.*?^\s*delvto\s+(\S+).*?^\s*factuo\s+(\S+)", log)
        if not m:
            raise BenchError(f"ngspice showed no delvto and factuo of {d}")
        out[d] = (float(m.group(1)), float(m.group(2)))
    return out


def deck_replay(c, start, step, periods=1, dac=False):
    """The cut's second deck: the quad path alone, the same instances first, taken on at the
    start's end on its repeated taps."""
    vdd = c["vdd"]
    t0 = start["t0"]
    text, t_end = search(vdd, t0, periods, dac)
    path = quad_path(vdd, t0, t_end)
    ic, held = handover(start, quad_nets(c, path))
    return f"""* quad bench, quad path on the start's taps from {t0 * 1e9:g} ns ({c['name']}, seed {c['seed']})
{includes(c, osc=False)}
vdd vdd 0 {{vdd}}
{path}
{replay_block(start)}
{ic}
.control
set num_threads=1
option method=trap
save ip in qp qn pe t1p t1n t3p t3n xpc.la xpc.lb i(vddi) i(vddq){" xpc.qp2 xpc.qn2" if dac else ""}
stop after 1
tran 1p {t_end:g} 0 {step:g}
{op_headroom(path=False)}
{run_to(f"{T_FIRST - W_MEAS - t0:g}")}
{text}
{measures(t0)}
.endc
.end
""", held


def read_raw(path):
    """An ngspice binary rawfile of one real plot: vector names (lower case, node voltages bare,
    source currents as i(name)) and its rows, a repeated time keeping its last row."""
    blob = path.read_bytes()
    at = blob.index(b"Binary:\n")
    head = blob[:at].decode().splitlines()
    nvar = int(next(x for x in head if x.startswith("No. Variables:")).split(":")[1])
    npts = int(next(x for x in head if x.startswith("No. Points:")).split(":")[1])
    first = head.index("Variables:") + 1
    names = []
    for line in head[first:first + nvar]:
        if "dims=" in line:
            raise BenchError(f"{path.name} holds a vector of another length: {line.strip()}")
        name = line.split()[1].lower()
        if name.endswith("#branch"):
            name = f"i({name[:-7]})"
        elif name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    data = numpy.frombuffer(blob, dtype="<f8", count=nvar * npts, offset=at + 8).reshape(npts, nvar)
    t = data[:, 0]
    data = data[numpy.append(t[1:] > t[:-1], True)]
    return names, data


def read_start(path, t0):
    """The start's record: the repeat window, P_WIN cycles of g1 before its last rising zero
    crossing, of the taps, the currents into the buffers and the bias nodes, and every node at the
    start's end t0, where the replay takes over."""
    names, data = read_raw(path)
    col = {n: k for k, n in enumerate(names)}
    t = list(data[:, 0])
    if abs(t[-1] - t0) > 1e-13:
        raise BenchError(f"the start ended at {t[-1] * 1e9:g} ns, not {t0 * 1e9:g}")

    def vec(name):
        if name not in col:
            raise BenchError(f"the start wrote no {name}")
        return list(data[:, col[name]])

    out = {}
    for tap in TAPS:
        out[f"g{tap}"] = vec(f"g{tap}")
        out[f"i{tap}"] = vec(f"i(vs{tap})")
    for node in ("ib_osc", "ib_div"):
        out[node] = vec(node)
    vd = [a - b for a, b in zip(out["g1p"], out["g1n"])]
    rises = [t[k] + (t[k + 1] - t[k]) * -vd[k] / (vd[k + 1] - vd[k])
             for k in range(len(t) - 1) if vd[k] < 0 <= vd[k + 1]]
    if len(rises) < P_WIN + 2:
        raise BenchError(f"the start's taps cross zero {len(rises)} times: no oscillation to replay")
    t_end, t_rep = rises[-1], rises[-1 - P_WIN]
    if t_rep < F_CHECK:
        raise BenchError(f"the repeat window starts at {t_rep * 1e9:.2f} ns, before vctl's correction")
    keep = [k for k, x in enumerate(t) if t_rep < x < t_end]
    for key in list(out):
        v = out[key]
        out[key] = [interp(t, v, t_rep)] + [v[k] for k in keep] + [interp(t, v, t_end)]
    out["t"] = [t_rep] + [t[k] for k in keep] + [t_end]
    rows = zip(out["t"], *(out[f"g{tap}"] for tap in TAPS))
    (path.parent / "window.wrdata").write_text("time " + " ".join(f"g{tap}" for tap in TAPS) + "\n" +
                                                "".join(" ".join(f"{x:.9e}" for x in r) + "\n" for r in rows))
    out["t_rep"] = t_rep
    out["t0"] = t0
    out["last"] = {n: float(data[-1, k]) for n, k in col.items() if n != "time"}
    return out


def interp(t, v, x):
    k = max(i for i in range(len(t) - 1) if t[i] <= x)
    return v[k] + (v[k + 1] - v[k]) * (x - t[k]) / (t[k + 1] - t[k])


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


def run_timed(c, name, text, minutes):
    """benchlib.run, and the minutes of one core its ngspice took (user and system time). The
    headroom is read at the transient's operating point: gmin stepping may fail there, source
    stepping may not."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = benchlib.run(c, name, text, minutes=minutes)
    if "source stepping failed" in log.lower():
        raise BenchError(f"{name}: no operating point (source stepping failed); see {c['dir'] / name}.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime) / 60


FINE = 0.5e-12       # the edge measurement's resampling step


def record(path):
    """A wrdata file as its header line and rows, a repeated time keeping its last row: ngspice
    can write a stop's time point up to three times when a source is altered there."""
    d = numpy.loadtxt(path, skiprows=1, ndmin=2)
    return path, path.open().readline(), d[numpy.append(d[1:, 0] - d[:-1, 0] > 1e-16, True)]


def edges(rec, kind, *sigs, a, b):
    """benchlib.edges on the window a..b of a record, resampled to FINE by a quadratic through each
    three neighbouring points. edges interpolates crossings linearly, which reads the taps' spacing
    0.15 degree wide on 7.5 ps points at fast and 0.02 on 3 ps points."""
    path, names, d = rec
    t = d[:, 0]
    tf = numpy.arange(a, b, FINE)
    k = numpy.clip(numpy.searchsorted(t, tf) - 1, 1, len(t) - 2)
    t0, t1, t2 = t[k - 1], t[k], t[k + 1]
    w0 = (tf - t1) * (tf - t2) / ((t0 - t1) * (t0 - t2))
    w1 = (tf - t0) * (tf - t2) / ((t1 - t0) * (t1 - t2))
    w2 = (tf - t0) * (tf - t1) / ((t2 - t0) * (t2 - t1))
    cols = [tf] + [d[k - 1, j] * w0 + d[k, j] * w1 + d[k + 1, j] * w2 for j in range(1, d.shape[1])]
    out = path.with_name("fine.wrdata")
    numpy.savetxt(out, numpy.column_stack(cols), fmt="%.9e", header=names.strip(), comments="")
    return benchlib.edges(kind, out, *sigs)


def initial(log):
    """The node voltages ngspice printed as its initial transient solution."""
    text = log[log.index("Initial Transient Solution"):]
    lines = text.splitlines()
    found = {}
    for line in lines[next(k for k, x in enumerate(lines) if x.split()[:1] == ["----"]) + 1:]:
        p = line.split()
        if len(p) != 2:
            break
        found[p[0].lower()] = float(p[1])
    return found


def check_handover(log, held):
    """The replay must start where the start ended: an operating point that failed and fell back
    to a transient one ignores .ic."""
    got = initial(log)
    worst = max((abs(got.get(n, float("inf")) - v), n) for n, v in held.items())
    if worst[0] > 1e-3:
        raise BenchError(f"the replay started {worst[0] * 1e3:.3g} mV off the start's end at {worst[1]}")
    return worst[0]


def figures(c, log, log_op, t0, extra, taps=None):
    """The sample's figures from the deck that ran the search (time less t0), the log that printed
    the headroom at the operating point and the oscillator's taps: (file, from, to), else the
    buffers' inputs in the raw window."""
    code_plain = int(benchlib.measured(log, "code_plain"))
    code_chop = int(benchlib.measured(log, "code_chop"))
    code_final = int(benchlib.measured(log, "code_final"))
    t_fin = benchlib.measured(log, "t_fin")
    ibuf = [abs(benchlib.measured(log, n)) * 1e3 for n in ("ibuf_i", "ibuf_q")]
    data = record(c["dir"] / "quad.wrdata")
    a, b = T_FIRST - W_MEAS - t0, T_FIRST - t0
    raw = edges(data, "iq", "ip-in", "qp-qn", a=a, b=b)
    fin = edges(data, "iq", "ip-in", "qp-qn", a=t_fin, b=t_fin + W_MEAS)
    if taps:
        w = record(taps[0])
        per = edges(w, "period", "g1p-g1n", a=taps[1], b=taps[2])
        taps = edges(w, "iq", "g1p-g1n", "g3p-g3n", a=taps[1], b=taps[2])
    else:
        per = edges(data, "period", "t1p-t1n", a=a, b=b)
        taps = edges(data, "iq", "t1p-t1n", "t3p-t3n", a=a, b=b)
    decisions = [(int(k), int(s), float(tt), float(d), float(r)) for k, s, tt, d, r in
                 re.findall(r"(?m)^dec (\d+) stage (\d+) trial \S+ pe \S+ t (\S+) d (\S+) read (\S+)", log)]
    if len(decisions) != 8:
        raise BenchError(f"ngspice printed {len(decisions)} decisions, not 8")
    # the comparator's slope: plate voltage against the spacing over the plain search
    xs, ys = [], []
    for k, stage, t, d, r in [x for x in decisions if x[1] == 0]:
        w = edges(data, "iq", "ip-in", "qp-qn", a=t - W_MEAS, b=t)
        xs.append((w["iq_rise_deg"] + w["iq_fall_deg"]) / 2)
        ys.append(d * 1e3)
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    sxx = sum((x - mx) ** 2 for x in xs)
    slope = abs(sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx) if sxx > 0 else 0.0
    dac = {}
    reads = {int(n): (float(d), float(q)) for n, d, q in
             re.findall(r"(?m)^dacread (\d+) code \S+ d (\S+) q2 (\S+)", log)}
    if reads:
        if sorted(reads) != [2, 3, 4]:
            raise BenchError(f"ngspice printed the DAC's plates at {sorted(reads)}, not 2, 3, 4")
        # preamplifier 2's gain: its output against the plates where it is not limited, so that a DAC
        # after the plates reads in their millivolts
        pts = [(float(d), float(q)) for d, q in re.findall(r"(?m)^dec \d+ .* d (\S+) read \S+ q2 (\S+)", log)]
        pts = [x for x in pts + [reads[2]] if abs(x[1]) < 0.3]
        if len(pts) < 3:
            raise BenchError(f"{len(pts)} readings of preamplifier 2 within 0.3 V: no gain for the DAC")
        pd, pq = sum(x[0] for x in pts) / len(pts), sum(x[1] for x in pts) / len(pts)
        gain2 = sum((x[0] - pd) * (x[1] - pq) for x in pts) / sum((x[0] - pd) ** 2 for x in pts)
        # the trim's degrees a code: the plain trials' spacing against their codes
        trials = [int(float(x)) for x in re.findall(r"(?m)^dec \d+ stage 0 trial (\S+)", log)]
        mc = sum(trials) / len(trials)
        scc = sum((q - mc) ** 2 for q in trials)
        trim_deg = abs(sum((q - mc) * (x - mx) for q, x in zip(trials, xs)) / scc)
        mv_code = (reads[4][1] - reads[2][1]) * 1e3 / (DAC_READ - DAC_MID) / gain2
        deg_code = abs(mv_code) / slope
        dac = {"dac_mv_code": mv_code, "dac_deg_code": deg_code, "trim_deg_code": trim_deg,
               "dac_codes_trim_step": trim_deg / deg_code, "gain2": gain2,
               "dac_plates_mv_code": (reads[4][0] - reads[2][0]) * 1e3 / (DAC_READ - DAC_MID),
               "dac_settle_mv": (reads[3][1] - reads[4][1]) * 1e3 / gain2}
    hr_bias, hr_buf, hr_cmp, vds_cmp = headroom(log_op)
    duties = [raw["duty_i_pct"], raw["duty_q_pct"]]
    out = {
        "iq_raw_deg": raw["iq_err_deg"],
        "iq_err_deg": fin["iq_err_deg"],
        "trim_end_codes": sum(code in (0, 15) for code in (code_plain, code_chop)),
        "iq_raw_rise_deg": raw["iq_rise_deg"],
        "iq_raw_fall_deg": raw["iq_fall_deg"],
        "tap_g1g3_deg": (taps["iq_rise_deg"] + taps["iq_fall_deg"]) / 2,
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "duty_i_pct": duties[0],
        "duty_q_pct": duties[1],
        "duty_split_pct": abs(duties[0] - duties[1]),
        "duty_split_trim_pct": abs(fin["duty_i_pct"] - fin["duty_q_pct"]),
        "code_plain": code_plain,
        "code_chop": code_chop,
        "code_final": code_final,
        "iq_rise_deg": fin["iq_rise_deg"],
        "iq_fall_deg": fin["iq_fall_deg"],
        "slope_mv_deg": slope,
        "pe_unresolved": sum(r - t > T_READ * 1.5 for k, s, t, d, r in decisions),
        "hr_bias_mv": hr_bias * 1e3,
        "hr_buf_mv": hr_buf * 1e3,
        "hr_cmp_mv": hr_cmp * 1e3,
        "vds_cmp_pair_mv": vds_cmp * 1e3,
        "f_ghz": per["f_ghz"],
        "swing_i_mv": benchlib.measured(log, "swing_i") * 1e3,
        "swing_q_mv": benchlib.measured(log, "swing_q") * 1e3,
        "ibuf_i_ma": ibuf[0],
        "ibuf_q_ma": ibuf[1],
    }
    out.update(dac)
    out.update(extra)
    return out


def stats(*logs):
    return {"tran_points": sum(benchlib.measured(x, "Transient timepoints") for x in logs),
            "tran_iterations": sum(benchlib.measured(x, "Transient iterations") for x in logs),
            "tran_cpu_s": sum(benchlib.measured(x, "Transient analysis time") for x in logs)}


def bench(args):
    if args.hand:
        c = hand_corner(args.hand[0], int(args.hand[1]), Path(args.dir or ROOT / "build" / "run" / "quad" / f"{args.hand[0]}_{args.hand[1]}"))
    else:
        c = benchlib.corner()
    periods = 2 if args.two_periods else 1
    dac = args.dac or os.environ.get("FORTIQ_QUAD_DAC", "0") == "1"
    if args.full:
        log, m = run_timed(c, "quad", deck_full(c, args.step or STEP["full"], periods, dac), 60)
        extra = {"band": benchlib.measured(log, "band"), "vctl_v": benchlib.measured(log, "vctl"), **stats(log),
                 "cpu_min": m}
        return figures(c, log, log, 0.0, extra)
    log_d, m_d = run_timed(c, "draws", deck_draws(c), 5)
    log0, m0 = run_timed(c, "start", deck_start(c, args.start_step or STEP["start"]), 20)
    whole, started = draws_shown(log_d), draws_shown(log0)
    if whole != started:
        raise BenchError(f"the start's devices drew other mismatch than the whole deck's: {started} against {whole}")
    raw = c["dir"] / "start.raw"
    start = read_start(raw, T_OSC)
    raw.unlink()
    text, held = deck_replay(c, start, args.step or STEP["replay"], periods, dac)
    log, m1 = run_timed(c, "quad", text, 20)
    extra = {"band": benchlib.measured(log0, "band"), "vctl_v": benchlib.measured(log0, "vctl"),
             "handover_mv": check_handover(log, held) * 1e3,
             **stats(log0, log), "start_cpu_min": m0, "replay_cpu_min": m1, "cpu_min": m_d + m0 + m1}
    return figures(c, log, log0 + log, T_OSC, extra, (c["dir"] / "window.wrdata", start["t_rep"], start["t"][-1]))


if __name__ == "__main__":
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--hand", nargs=2, metavar=("CORNER", "SEED"), help="hand run: build the corner's header here")
    p.add_argument("--dir", help="hand run folder (default build/run/quad/CORNER_SEED)")
    p.add_argument("--full", action="store_true", help="the whole deck in one transient at 3 ps (not used by signoff)")
    p.add_argument("--two-periods", action="store_true", help="every trial read on clk's rising edge, two periods a trial")
    p.add_argument("--dac", action="store_true", help="the offset DAC's step at the plates after the final code, "
                   "three periods more (also FORTIQ_QUAD_DAC=1)")
    p.add_argument("--step", type=float, help="largest time step (s) of the replay or the full deck")
    p.add_argument("--start-step", type=float, help="largest time step (s) of the oscillator start")
    a = p.parse_args()
    benchlib.main(lambda: bench(a))
