#!/usr/bin/env python3
"""crossings: each block's shortest bench once at the crossings of the specification's ranges (docs/crossings.md)."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
INIT = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# name: transistors, passives, temperature, supply
CORNERS = {
    "slow_cold": ("ss", "wcs", -40, 1.14),
    "fast_hot_low": ("ff", "bcs", 125, 1.14),
    "ss_bcs": ("ss", "bcs", 125, 1.14),
    "ff_wcs": ("ff", "wcs", -40, 1.26),
    "typ": ("tt", "typ", 27, 1.20),
    "slow": ("ss", "wcs", 125, 1.14),
    "fast": ("ff", "bcs", -40, 1.26),
}
CROSSINGS = ["slow_cold", "fast_hot_low", "ss_bcs", "ff_wcs"]

# bench: (blocks it stands for, how it runs)
BENCHES = {
    "bias_gen": ("bias_gen", "deck"),
    "ref_buf": ("ref_buf, ref_div2", "deck"),
    "powerup": ("bias_gen, ref_buf, ref_div2 from a dead supply", "deck"),
    "pfd_unit": ("pfd_dz", "deck"),
    "fll_pump_unit": ("fll_pump", "helper"),
    "helper_unit": ("div2_cml, cml2cmos, div_tspc", "helper"),
    "loop_filter_unit": ("loop_filter", "deck"),
    "sspd": ("ss_sampler, ss_pump", "sspd"),
    "osc": ("dvco_core, dvco_lines, dvco_amp", "command"),
    "quad": ("quad_buf, phase_cmp", "command"),
}
HELPER_FREQS = ("6.4g", "5.5g", "7.6g")
SSPD_PHASES = (0, 30, 60, 90, 120, 150, 180, 210, 240, 270, 300, 330)
# cells signoff hands each command bench (signoff/fortiq.toml)
CELLS = {
    "osc": ["dvco_core", "dvco_lines", "dvco_amp", "ss_sampler", "div2_cml", "quad_buf"],
    "quad": ["dvco_core", "dvco_lines", "dvco_amp", "ss_sampler", "div2_cml", "quad_buf", "phase_cmp", "bias_gen"],
}
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_][\w().]*)\s*=\s*([-+0-9.eE]+)\b")
ERRORS = re.compile(r"(?im)^(?:error|.*\berror\b|.*measure.*failed|.*simulation\(s\) aborted|.*timestep too small"
                    r"|.*singular matrix|.*no such vector|.*could not find|.*unknown subckt|.*too few parameters)")


class RunError(Exception):
    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = figures or {}


def header(corner, seed=None, mismatch=False):
    mos, rc, temp, vdd = CORNERS[corner]
    m = os.path.expandvars(MODELS)
    mm = "_mismatch" if mismatch else ""
    lines = [f"* {corner}",
             f".lib {m}/cornerMOSlv.lib mos_{mos}{mm}",
             f".lib {m}/cornerMOShv.lib mos_{mos}{mm}",
             f".lib {m}/cornerRES.lib res_{rc}{mm}",
             f".lib {m}/cornerCAP.lib cap_{rc}{mm}",
             f".lib {m}/cornerHBT.lib hbt_{rc}{mm}",
             f".lib {m}/cornerDIO.lib dio_{mos}",
             f".include {m}/sg13g2_bondpad.lib"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def folder(run):
    """A fresh run folder with the corner header, the kit's .spiceinit on one thread and circuits/."""
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copy(os.path.expandvars(INIT), run / ".spiceinit")
    with open(run / ".spiceinit", "a") as f:
        f.write("set num_threads=1\n")
    (run / "circuits").symlink_to(ROOT / "circuits")
    return run


def ngspice(run, deck, minutes=30):
    log = run / (Path(deck).stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=run, capture_output=True, text=True,
                              timeout=minutes * 60, env=dict(os.environ, PDK="ihp-sg13g2"))
    except subprocess.TimeoutExpired:
        raise RunError(f"{run}/{deck}: not done after {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = ERRORS.findall(text)
    if done.returncode != 0 or found:
        raise RunError(f"{run}/{deck}: ngspice exit {done.returncode}, {found[:2]}")
    return text


def tool(args, cwd=ROOT):
    done = subprocess.run(args, cwd=cwd, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"{' '.join(map(str, args))}: exit {done.returncode}: {done.stderr.strip()[-300:]}")
    return done.stdout


def figures(text):
    return {k: v for k, v in FIGURE.findall(text) if not k.startswith("Doing")}


def run_deck(bench, corner, run):
    folder(run)
    (run / "corner.inc").write_text(header(corner))
    shutil.copy(ROOT / "benches" / f"{bench}.sp", run / f"{bench}.sp")
    text = ngspice(run, f"{bench}.sp")
    out = figures(text)
    if bench == "pfd_unit":
        out.update(figures(tool(["python3", ROOT / "benches/pfd_measure.py", run, str(CORNERS[corner][3])])))
    return out


def helper_deck(bench, fin):
    """A helper deck (typical corner lines, ../circuits) turned onto corner.inc and the folder's circuits/."""
    out, put = [], False
    for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines():
        if re.match(r"\.lib .*/corner\w+\.lib ", line):
            if not put:
                out.append(".include corner.inc")
                put = True
            continue
        if re.match(r"\.temp ", line):
            continue
        if line.startswith(".param "):
            line = re.sub(r"\bvdd=\S+\s*", "", line).replace("fin=6.4g", f"fin={fin}")
            if line.strip() == ".param":
                continue
        out.append(line.replace("../circuits/", "circuits/"))
    if not put:
        raise RunError(f"{bench}.sp: no corner lines to replace")
    return "\n".join(out) + "\n"


def run_helper(bench, corner, run):
    vdd = CORNERS[corner][3]
    result, failed = {}, []
    for fin in (HELPER_FREQS if bench == "helper_unit" else ("6.4g",)):
        sub = folder(run / fin if bench == "helper_unit" else run)
        (sub / "corner.inc").write_text(header(corner))
        (sub / f"{bench}.sp").write_text(helper_deck(bench, fin))
        text = ngspice(sub, f"{bench}.sp")
        (sub / "log.txt").write_text(text)   # helper_measure.sh reads log.txt
        if bench == "fll_pump_unit":
            # print -i(vc) over vctl 0.3, 0.6, 0.9 V after each "case" line
            for case, body in re.findall(r"(?ms)^case (\w+)\s*$(.*?)(?=^case |\Z)", text):
                vals = re.findall(r"(?m)^\s*\d+\s+[-+0-9.e]+\s+([-+0-9.e]+)\s*$", body)
                if case == "supply_idle_on":
                    vals = re.findall(r"(?m)^-i\(vdd\) = ([-+0-9.e]+)", body)
                    if not vals:
                        raise RunError(f"{sub}: no supply current")
                    result["idd_idle_ua"] = f"{float(vals[0]) * 1e6:.3f}"
                    continue
                if len(vals) != 3:
                    raise RunError(f"{sub}: case {case}: {len(vals)} points, not 3")
                for v, x in zip(("0p3", "0p6", "0p9"), vals):
                    scale, unit = (1e6, "ua") if case in ("up", "dn") else (1e9, "na")
                    result[f"i_{case}_{v}_{unit}"] = f"{float(x) * scale:.4g}"
        else:
            # a frequency that fails is reported, and the others still run
            tag = "" if fin == "6.4g" else f"_{fin[:-1].replace('.', 'p')}g"
            try:
                got = figures(tool(["bash", ROOT / "benches/helper_measure.sh", sub, str(vdd)]))
            except RunError as e:
                failed.append(f"{fin}: {e}")
                continue
            for k, v in got.items():
                if fin == "6.4g" or k.startswith(("ratio_", "duty_", "f_in")):
                    result[k + tag] = v
    if failed:
        raise RunError("; ".join(failed), result)
    return result


def run_sspd(corner, run):
    """benches/sspd_sweep.sh's runs (twelve phases at 250 mV a side, one at zero) on this header."""
    b = ROOT / "benches"
    folder(run)
    (run / "corner.inc").write_text(header(corner))
    for f in ("ss_sampler", "ss_pump", "loop_filter"):
        shutil.copy(ROOT / "circuits" / f"{f}.sp", run / f"{f}.sp")
    nodes = tool(["python3", b / "sspd_stress.py", "--nodes", ROOT / "circuits/ss_sampler.sp"]).strip()
    src = (b / "sspd_unit.sp").read_text()
    sweep = ""
    for theta, amp in [(t, 0.25) for t in SSPD_PHASES] + [(0, 0)]:
        tag = "zero" if amp == 0 else str(theta)
        deck = (src.replace(".param theta=0 amp=0.25", f".param theta={theta} amp={amp}")
                .replace("RUN/out.txt", f"{run}/out_{tag}.txt")
                .replace("RUN/stress.txt", f"{run}/stress_{tag}.txt")
                .replace("STRESS_NODES", nodes))
        (run / f"sspd_{tag}.sp").write_text(deck)
        ngspice(run, f"sspd_{tag}.sp")
        sweep += f"theta = {'zero_amplitude' if amp == 0 else theta}\n"
        sweep += tool(["python3", b / "sspd_measure.py", run / f"out_{tag}.txt", str(amp)])
    (run / "sspd.sweep").write_text(sweep)
    out = figures(tool(["python3", b / "sspd_fit.py", run / "sspd.sweep"]))
    zero = sweep.split("theta = zero_amplitude", 1)[1]
    out.update({f"zero_{k}": v for k, v in figures(zero).items()})
    stress = tool(["python3", b / "sspd_stress.py", ROOT / "circuits/ss_sampler.sp", str(CORNERS[corner][3]),
                   *sorted(run.glob("stress_*.txt"))])
    out.update(figures("\n".join(l for l in stress.splitlines() if not l.startswith("#"))))
    return out


def run_command(bench, corner, run):
    """A command bench on a hand header like signoff's, under the crossing's own name: osc takes
    bias_gen's current by that name, and signoff sim takes --samples 0 or 2 and more, not quad's one."""
    folder(run)
    quad = bench == "quad"
    (run / "header.spice").write_text(header(corner, seed=1, mismatch=quad))
    text = f"* The cells of bench {bench}, read from circuits/\n"
    text += "".join(f"* {c}\n" + (ROOT / "circuits" / f"{c}.sp").read_text() + "\n" for c in CELLS[bench])
    (run / "cells.spice").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", SIGNOFF_HEADER=str(run / "header.spice"),
               SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_DIR=str(run), SIGNOFF_CORNER=corner,
               SIGNOFF_VDD=str(CORNERS[corner][3]), SIGNOFF_TEMP=str(CORNERS[corner][2]),
               SIGNOFF_PROCESS=CORNERS[corner][0], SIGNOFF_SEED="1" if quad else "")
    done = subprocess.run(["python3", f"benches/{bench}.py"], cwd=ROOT, capture_output=True, text=True, env=env)
    (run / "command.log").write_text(done.stdout + done.stderr)
    out = figures(done.stdout)
    if done.returncode != 0:
        raise RunError(f"benches/{bench}.py on {run}/header.spice: exit {done.returncode}: "
                       f"{done.stderr.strip()[-300:]}", out)
    return out


def job(bench, corner, out):
    (out / corner).mkdir(parents=True, exist_ok=True)
    run = out / corner / bench
    kind = BENCHES[bench][1]
    start = time.time()
    try:
        if kind == "deck":
            got = run_deck(bench, corner, run)
        elif kind == "helper":
            got = run_helper(bench, corner, run)
        elif kind == "sspd":
            got = run_sspd(corner, run)
        else:
            got = run_command(bench, corner, run)
        if not got:
            raise RunError(f"{run}: no figures")
        error = None
    except (RunError, OSError) as e:
        got, error = getattr(e, "figures", {}), str(e)
    minutes = (time.time() - start) / 60
    lines = [f"{bench}.{k} = {v}" for k, v in got.items()]
    lines.append(f"{bench}.minutes = {minutes:.2f}")
    if error:
        lines.append(f"{bench}: FAILED: {error}")
    (out / corner / f"{bench}.figures").write_text("\n".join(lines) + "\n")
    return bench, corner, lines, error


def main():
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("-j", type=int, default=2, help="runs at once (one ngspice thread each)")
    p.add_argument("--corner", default=",".join(CROSSINGS), help="crossings or locked corners, with commas")
    p.add_argument("--bench", default=",".join(BENCHES), help="benches, with commas")
    p.add_argument("--out", default=str(ROOT / "build/crossings"))
    a = p.parse_args()
    corners, benches = a.corner.split(","), a.bench.split(",")
    bad = [c for c in corners if c not in CORNERS] + [b for b in benches if b not in BENCHES]
    if bad:
        sys.exit(f"crossings: unknown {', '.join(bad)}")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("crossings: PDK_ROOT is not set")
    out = Path(a.out).resolve()
    # longest first, so two cores finish together
    order = ["quad", "osc", "sspd", "powerup", "helper_unit", "pfd_unit", "bias_gen", "ref_buf",
             "loop_filter_unit", "fll_pump_unit"]
    jobs = [(b, c) for b in order if b in benches for c in corners]
    failed = 0
    with ThreadPoolExecutor(max_workers=a.j) as pool:
        for bench, corner, lines, error in pool.map(lambda bc: job(*bc, out), jobs):
            print(f"== {corner} {bench} ({BENCHES[bench][0]})")
            print("\n".join(lines), flush=True)
            failed += error is not None
    print(f"crossings: {len(jobs)} runs, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
