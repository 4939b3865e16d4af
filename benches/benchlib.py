"""What the Fortiq command benches share: the corner signoff hands them, running one ngspice deck,
and the C++ edge measurement (build/bin/edges).

A command bench runs from the project's root with SIGNOFF_HEADER (models, temperature, seed,
.param vdd), SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR (its own folder) set. Every fault
raises BenchError, and the bench then exits with status 1: a figure that can't be measured is
never printed as a number.
"""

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
