"""What the command benches share: the corner from signoff, one ngspice run, the edge measurement,
the reference source and the preset search. A fault raises BenchError and the bench exits 1."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EDGES = ROOT / "build" / "bin" / "edges"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(Exception):
    pass


def corner():
    """The corner that signoff set: name, vdd, header and netlist paths, and the run folder."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset (use `signoff sim signoff/fortiq.toml BENCH`)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": folder,
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def includes(c, parents=(), stdcells=False):
    """The include lines of a deck: the corner's models, the leaf cells, then the parents."""
    lines = [f'.include "{c["header"]}"', f'.include "{c["netlist"]}"']
    if stdcells:
        lines.append(f".include {os.path.expandvars(STDCELLS)}")
    lines += [f'.include "{ROOT / parent}"' for parent in parents]
    return "\n".join(lines)


ERRORS = re.compile(r"(?im)^(?:error|.*\berror:|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix"
                    r"|.*no such vector|.*could not find|.*unknown subckt|.*too few parameters)")


def run(c, name, deck, minutes=40):
    """Run one deck in the bench's folder with ngspice -b; return its log. Any error raises."""
    path = c["dir"] / f"{name}.sp"
    log = c["dir"] / f"{name}.log"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=c["dir"], capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice had not finished after {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = ERRORS.findall(text)
    if done.returncode != 0 or found:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {found[:2]}; see {log}")
    return text


def edges(*args):
    """Run build/bin/edges and return its name = number lines as a dict of floats."""
    if not EDGES.exists():
        raise BenchError(f"{EDGES} is not built (make all)")
    done = subprocess.run([str(EDGES), *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"edges {' '.join(map(str, args))}: {done.stderr.strip()}")
    return values(done.stdout)


def values(text):
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            found[name] = float(number)
        except ValueError:
            raise BenchError(f"'{name} = {number}' is not a number") from None
    return found


def measured(text, name):
    """A value that ngspice printed as 'name = number' in a log; its absence is an error."""
    match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    return float(match[1])


def main(bench):
    """Run bench(), print its figures, and exit non-zero on any fault."""
    try:
        for name, value in bench().items():
            print(f"{name} = {value:.6g}")
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


T_EDGE = 100e-12


def reference(hold, period, grid=None):
    """A 0.8 V peak-to-peak square with 100 ps edges, rising (50%) at hold and every period after
    it; before hold it rises on the grid (grid - k period), so a grid other than hold puts a phase
    step on the reference at hold. It starts at its mean level, so that ref_buf's coupling starts
    settled (design-review C21). The oscillator starts from a noiseless state, and its start-up
    takes its phase from the reference's early edges, so a phase step at the first hold is the
    only way to set the phase error a closed run starts with (docs/failures.md)."""
    grid = hold if grid is None else grid
    if abs(hold - grid) > period / 4:
        raise BenchError(f"a reference phase step of {(hold - grid) * 1e12:.0f} ps is over a quarter period")
    first = grid % period - T_EDGE / 2         # first rise's start on the grid, in [50 ps, period + 50 ps)
    if first < T_EDGE / 2:
        first += period
    points = [(0, 0)]
    if first < period / 2 + T_EDGE:            # low until the first rise
        points += [(T_EDGE / 2, -0.4)]
    else:                                      # high, then the low half before the first rise
        points += [(T_EDGE / 2, 0.4), (first - period / 2, 0.4), (first - period / 2 + T_EDGE, -0.4)]
    rise = first
    while rise < hold - T_EDGE / 2 - period / 2:
        points += [(rise, -0.4), (rise + T_EDGE, 0.4), (rise + period / 2, 0.4), (rise + period / 2 + T_EDGE, -0.4)]
        rise += period
    rise = hold - T_EDGE / 2                   # from here on the hold's own timing
    cycle = [(rise, -0.4), (rise + T_EDGE, 0.4), (rise + period / 2, 0.4), (rise + period / 2 + T_EDGE, -0.4),
             (rise + period, -0.4)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points + cycle)
    return f"vrs refs 0 pwl({text}) r={rise:.6e}"


def preset_search(open_run, band, v, f_target, k_guess, tolerance=0.5e6):
    """The band and vctl for f_target: open_run(band, vctl, tag) gives (f, data); a secant on the
    measured f from a first step with k_guess; a band that can't reach it is replaced by its
    neighbour once. Returns (band, vctl, f, Kvco, data of the last run)."""
    f, data = open_run(band, v, "0")
    if not 0.25 < v + (f_target - f) / k_guess < 0.95:
        # more bank capacitance (a higher code) lowers the frequency
        band += 1 if f > f_target else -1
        if not 0 <= band <= 7:
            raise BenchError(f"no band reaches {f_target / 1e9:g} GHz: f = {f / 1e9:.4f} GHz at vctl {v:.3f} V at the end of the bank")
        f, data = open_run(band, v, "0b")
    kvco = k_guess
    for step in range(1, 4):
        if abs(f - f_target) <= tolerance:
            return band, v, f, kvco, data
        target = v + (f_target - f) / kvco
        if not 0.25 < target < 0.95:
            raise BenchError(f"band {band} reaches {f_target / 1e9:g} GHz only at vctl {target:.3f} V (f = {f / 1e9:.4f} GHz at {v:.3f} V)")
        f_new, data = open_run(band, target, str(step))
        kvco = (f_new - f) / (target - v)
        if abs(kvco) < 1e7:
            raise BenchError(f"band {band}: Kvco of {kvco / 1e9:.3g} GHz/V near vctl {v:.3f} V: no fine tuning")
        v, f = target, f_new
    if abs(f - f_target) <= tolerance:
        return band, v, f, kvco, data
    raise BenchError(f"band {band}: vctl {v:.4f} V still gives {f / 1e9:.5f} GHz after three preset runs")
