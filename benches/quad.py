#!/usr/bin/env python3
"""quad: the quadrature path on transistors, one corner and mismatch sample a run.

Fortiq architecture, Quadrature path. The oscillator (circuits/dvco.sp, band 3, vctl 0.6 V,
started from osc_en) drives the I buffer from its g1 tap and the Q buffer from g3; d4 carries its
loads as in the loop (the sampler and its dummy clocked by a 200 MHz reference, div2_cml into a
copy of cml2cmos's input pair). Both buffers drive 100 fF a side and the phase comparator. One
ngspice transient runs the whole trim search, pausing at each step to read pe and set the Q
buffer's code (rail-tied sources, altered at each pause; the sample's mismatch is kept); the I
buffer holds code 13 (I_CODE):

    step 1 .. 4   plain search (inv low), successive approximation from the MSB, code 8 first
    step 5 .. 8   chopped search (inv high: I and Q exchange the XOR's ports and I is inverted,
                  so XOR becomes XNOR; pe is inverted as the logic does)
    final         the mean code, (plain + chopped + 1) // 2

A trial bit is kept when the (un-chopped) decision says that Q is early (spacing under 90
degrees): a set bit adds capacitance, so delay, to the Q driver's output. The edge tool
measures I and Q (differential crossings) in two windows: at the end of step 1 (Q at code 8,
before trim) and after the final code has settled. About 120 ns of transient, 3..4 minutes a
sample on one core.

Prints: iq_raw_deg, iq_err_deg (the worse of rising and falling spacing against 90),
duty_min_pct, duty_max_pct (I and Q before trim), code_plain, code_chop, code_final,
iq_rise_deg, iq_fall_deg (after trim), f_ghz, ibuf_i_ma, ibuf_q_ma (each buffer's supply at
Q at code 8). Any failed simulation or measurement exits non-zero.

Hand runs (not a signoff bench): --source-iq SKEW_DEG drives the
buffers from a differential 6.4 GHz I/Q source through 25 ohm (the tap's impedance), with Q
lagging I by 90 + SKEW_DEG degrees; --hand CORNER SEED builds the header itself.
"""

import argparse
import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402
from benchlib import BenchError  # noqa: E402

ROOT = benchlib.ROOT
F_OSC = 6.4e9
I_CODE = 13          # the I buffer's fixed code: the oscillator's g1 -> g3 taps sit about 4 degrees
                     # over 90 at typical, so with I at code 8 the Q optimum fell at code 3 and the
                     # chopped search ran out of range; I at 13 puts it near the middle
T_EN = 0.3e-9        # osc_en rises here, as in the osc and loop benches
BAND = 3             # the osc bench's start band, vctl 0.6 V
T_START = 30e-9      # oscillator start, the comparator's CDS start-up (its first held values
                     # settle over about 20 ns) and first averaging (step 1 ends here)
T_STEP = 10e-9       # one SAR step: one clk period, 9 ns (about 5 time constants of the
                     # averager and of the preamplifier) from the code change to the decision
T_CHOP = 20e-9       # first chopped step: the averagers swing from one side to the other
T_FINAL = 8e-9       # final code: settle 3 ns, measure 5 ns
W_MEAS = 5e-9        # measurement windows
CORNERS = {
    "typ": ("tt", "typ", 27, 1.2),
    "slow": ("ss", "wcs", 125, 1.14),
    "fast": ("ff", "bcs", -40, 1.26),
}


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
    cells = ("dvco_core", "dvco_lines", "dvco_amp", "ss_sampler", "div2_cml", "quad_buf", "phase_cmp")
    netlist.write_text("".join(f'.include "{ROOT / "circuits" / c}.sp"\n' for c in cells))
    init = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as f:
        f.write("set num_threads=1\n")
    os.environ.setdefault("PDK", "ihp-sg13g2")
    return {"name": name, "vdd": vdd, "header": str(header), "netlist": str(netlist), "dir": folder,
            "seed": str(seed)}


def source_block(skew_deg):
    """Hand runs only: the two gate-line taps as a 6.4 GHz source of 25 ohm, 250 mV a side at 0.7 V."""
    q = 90.0 + skew_deg
    return f"""* I/Q source standing in for the oscillator's g1/g3 taps (hand run): 25 ohm, Q lags {q:g} deg
vgip sgip 0 dc 0.7 sin(0.7 0.25 {F_OSC:g} 0 0 0)
vgin sgin 0 dc 0.7 sin(0.7 0.25 {F_OSC:g} 0 0 180)
vgqp sgqp 0 dc 0.7 sin(0.7 0.25 {F_OSC:g} 0 0 {-q:g})
vgqn sgqn 0 dc 0.7 sin(0.7 0.25 {F_OSC:g} 0 0 {180 - q:g})
rgip sgip g1p 25
rgin sgin g1n 25
rgqp sgqp g3p 25
rgqn sgqn g3n 25
"""


def dvco_block(vdd):
    """The oscillator parent, started from osc_en, loaded on d4 as in the loop."""
    return f"""* oscillator: band {BAND}, vctl held at vref through 100 ohm (the filter's impedance); osc_en
* from a logic driver's 1 kohm with 50 ps edges at {T_EN * 1e9:g} ns, so the start is not a DC point
vvref vr0 0 0.6
rvref vr0 vref 100
vvctl svctl 0 0.6
rvctl svctl vctl 100
vband0 band0 0 {(BAND & 1) * vdd}
vband1 band1 0 {(BAND >> 1 & 1) * vdd}
vband2 band2 0 {(BAND >> 2 & 1) * vdd}
vosc en0 0 pulse(0 {vdd} {T_EN:g} 50p 50p 1 2)
rosc en0 osc_en 1k
iosc vdd ib_osc 50u
xosc g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd 0 dvco
* ---- d4's loads as in the loop: the sampler and its dummy on a 200 MHz reference, and div2_cml
* 200 MHz reference: a logic source through 100 ohm with 100 ps edges, then two kit inverters
vrs rs0 0 pulse(0 {vdd} 1.1n 100p 100p 2.4n 5n)
rrs rs0 rs 100
xir1 refb rs vdd 0 sg13g2_inv_2
xir2 ref refb vdd 0 sg13g2_inv_2
* the sampler (tracks while refb high, holds on ref's rising edge) and its dummy (clocks exchanged)
xss d4p d4n refb ref sop son vdd 0 ss_sampler
xsd d4p d4n ref refb sdp sdn vdd 0 ss_sampler
* the sampler's held pair into a copy of ss_pump's input devices (P1, P2 on 20 uA tails)
xlp1 0 sop slp1 slp1 sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
xlp2 0 son slp2 slp2 sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
ilp1 vdd slp1 20u
ilp2 vdd slp2 20u
* div2_cml on d4, 50 uA into ib, its outputs into a copy of cml2cmos's input pair (0.2 mA tail)
idv vdd ib_dv 50u
xdv d4p d4n ib_dv dvp dvn vdd 0 div2_cml
xlc1 vdd dvp slc 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
xlc2 vdd dvn slc 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
ilc slc 0 200u
"""


def deck(c, drive):
    tp = T_START + 3 * T_STEP + T_CHOP + 3 * T_STEP
    t_end = tp + T_FINAL
    parents = () if drive != "dvco" else ("circuits/dvco.sp",)
    with open(c["netlist"]) as f:
        has_cells = ".subckt sg13g2_inv_2" in f.read().lower()
    inc = benchlib.includes(c, parents=parents, stdcells=not has_cells)
    # clk: 100 MHz, rising 1 ns before each step ends (the steps are whole clk periods)
    return f"""* quad bench: I/Q buffers, phase comparator, trim search ({c['name']}, seed {c['seed']})
{inc}
vdd vdd 0 {{vdd}}
{source_block(drive) if drive != 'dvco' else dvco_block(c['vdd'])}
* bias (bias_gen's 50 uA outputs)
iqi vdd ib_qi 50u
iqq vdd ib_qq 50u
icm vdd ib_cmp 50u
* trim codes as rail-tied sources: I at code {I_CODE}, Q altered by the search
vti0 ti0 0 {(I_CODE & 1) * c['vdd']}
vti1 ti1 0 {(I_CODE >> 1 & 1) * c['vdd']}
vti2 ti2 0 {(I_CODE >> 2 & 1) * c['vdd']}
vti3 ti3 0 {(I_CODE >> 3 & 1) * c['vdd']}
vtq0 tq0 0 0
vtq1 tq1 0 0
vtq2 tq2 0 0
vtq3 tq3 0 {{vdd}}
vinv inv 0 0
* 100 MHz comparator clock through 100 ohm, 50 ps edges (ref_div2's output stands in)
vclk sclk 0 pulse(0 {{vdd}} 9n 50p 50p 4.95n 10n)
rclk sclk clk 100
* the buffers' supply through 0 V sources (their current is a figure)
vddi vdd vddi 0
vddq vdd vddq 0
xqi g1p g1n ib_qi ti0 ti1 ti2 ti3 ip in vddi 0 quad_buf
xqq g3p g3n ib_qq tq0 tq1 tq2 tq3 qp qn vddq 0 quad_buf
* loads: the lane interpolators, 100 fF a side
cli1 ip 0 100f
cli2 in 0 100f
clq1 qp 0 100f
clq2 qn 0 100f
xpc ip in qp qn inv clk ib_cmp pe vdd 0 phase_cmp
* pe's load: a logic input
xpl pel pe vdd 0 sg13g2_inv_1
.control
set num_threads=1
option method=trap
save ip in qp qn pe v(xpc.ap) v(xpc.an) i(vddi) i(vddq)
let tnext = {T_START:g}
let chop = 0
let started = 0
let code_plain = 0
let code_chop = 0
while chop < 2
  let code = 0
  let bit = 8
  while bit >= 1
    let trial = code + bit
    let b0 = trial % 2
    let b1 = floor(trial / 2) % 2
    let b2 = floor(trial / 4) % 2
    let b3 = floor(trial / 8) % 2
    let v0 = b0 * {c['vdd']}
    let v1 = b1 * {c['vdd']}
    let v2 = b2 * {c['vdd']}
    let v3 = b3 * {c['vdd']}
    alter vtq0 dc=$&v0
    alter vtq1 dc=$&v1
    alter vtq2 dc=$&v2
    alter vtq3 dc=$&v3
    delete all
    stop when time > $&tnext
    if started = 0
      let started = 1
      tran 1p {t_end:g} 0 3p
    else
      resume
    end
    let pe_now = pe[length(pe) - 1]
    let late = pe_now gt {c['vdd'] / 2}
    if chop = 1
      let late = pe_now lt {c['vdd'] / 2}
    end
    echo step chop $&chop trial $&trial pe $&pe_now
    if late = 0
      let code = trial
    end
    let bit = floor(bit / 2)
    let tnext = tnext + {T_STEP:g}
  end
  if chop = 0
    let code_plain = code
    alter vinv dc={c['vdd']}
    let tnext = tnext - {T_STEP:g} + {T_CHOP:g}
  else
    let code_chop = code
  end
  let chop = chop + 1
end
let code_final = floor((code_plain + code_chop + 1) / 2)
let b0 = code_final % 2
let b1 = floor(code_final / 2) % 2
let b2 = floor(code_final / 4) % 2
let b3 = floor(code_final / 8) % 2
let v0 = b0 * {c['vdd']}
let v1 = b1 * {c['vdd']}
let v2 = b2 * {c['vdd']}
let v3 = b3 * {c['vdd']}
alter vtq0 dc=$&v0
alter vtq1 dc=$&v1
alter vtq2 dc=$&v2
alter vtq3 dc=$&v3
alter vinv dc=0
delete all
resume
echo code_plain = $&code_plain
echo code_chop = $&code_chop
echo code_final = $&code_final
meas tran ibuf_i avg i(vddi) from={T_START - W_MEAS:g} to={T_START:g}
meas tran ibuf_q avg i(vddq) from={T_START - W_MEAS:g} to={T_START:g}
set wr_singlescale
set wr_vecnames
wrdata quad.wrdata ip in qp qn
.endc
.end
""", tp


def bench(args):
    if args.hand:
        c = hand_corner(args.hand[0], int(args.hand[1]), Path(args.dir or f"/tmp/run/quad/{args.hand[0]}_{args.hand[1]}"))
    else:
        c = benchlib.corner()
    if args.source_iq is not None:
        drive = args.source_iq
    else:
        if not (ROOT / "circuits" / "dvco.sp").exists():
            raise BenchError("circuits/dvco.sp is not there yet: the quad bench runs on the oscillator's taps")
        drive = "dvco"
    text, tp = deck(c, drive)
    log = benchlib.run(c, "quad", text, minutes=20)
    code_plain = benchlib.measured(log, "code_plain")
    code_chop = benchlib.measured(log, "code_chop")
    code_final = benchlib.measured(log, "code_final")
    ibuf = [abs(benchlib.measured(log, n)) * 1e3 for n in ("ibuf_i", "ibuf_q")]
    data = c["dir"] / "quad.wrdata"
    raw = benchlib.edges("iq", data, "ip-in", "qp-qn", "--from", T_START - W_MEAS, "--to", T_START)
    fin = benchlib.edges("iq", data, "ip-in", "qp-qn", "--from", tp + T_FINAL - W_MEAS, "--to", tp + T_FINAL)
    per = benchlib.edges("period", data, "ip-in", "--from", T_START - W_MEAS, "--to", T_START)
    duties = [raw["duty_i_pct"], raw["duty_q_pct"]]
    return {
        "iq_raw_deg": raw["iq_err_deg"],
        "iq_err_deg": fin["iq_err_deg"],
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "code_plain": code_plain,
        "code_chop": code_chop,
        "code_final": code_final,
        "iq_rise_deg": fin["iq_rise_deg"],
        "iq_fall_deg": fin["iq_fall_deg"],
        "f_ghz": per["f_ghz"],
        "ibuf_i_ma": ibuf[0],
        "ibuf_q_ma": ibuf[1],
    }


if __name__ == "__main__":
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--source-iq", type=float, metavar="SKEW_DEG", help="hand run: I/Q source in place of the oscillator")
    p.add_argument("--hand", nargs=2, metavar=("CORNER", "SEED"), help="hand run: build the corner's header here")
    p.add_argument("--dir", help="hand run folder (default /tmp/run/quad/CORNER_SEED)")
    a = p.parse_args()
    benchlib.main(lambda: bench(a))
