import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from girsa.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sram10t.limits.toml"
CONFIG = ROOT / "signoff" / "sram10t.toml"
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector")
START = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


# a failed or unreadable run is a measurement that cannot be made, so callers that report MeasureError catch it as one
class SpiceError(MeasureError):
    pass


def command_inputs():
    """The run folder, header, netlist and supply that signoff gives a bench command."""
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        text = os.environ["SIGNOFF_VDD"]
    except KeyError as error:
        raise ValueError(f"needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD ({error})") from None
    try:
        supply = float(text)
    except ValueError:
        supply = math.nan
    if not (math.isfinite(supply) and supply > 0):
        raise ValueError(f"SIGNOFF_VDD is {text!r}, not a supply in volts")
    return folder, header, netlist, supply


def corners():
    entries = []
    for path in (LIMITS, CONFIG):
        entries += tomllib.loads(path.read_text()).get("corner", [])
    return {entry["name"]: entry for entry in entries}


def corner(name):
    known = corners()
    if name not in known:
        raise SpiceError(f"no corner {name}; the corners are {', '.join(known)}")
    return known[name]


def _library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.exists():
        raise SpiceError(f"no model library at {path}")
    return path


def _section(path, name):
    found = re.search(rf"(?ms)^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text())
    if not found:
        raise SpiceError(f"{path} has no section {name}")
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(process, res="typ", mismatch=False):
    # include the section's files directly, since loading the combined library through .lib takes seconds a run
    text = "\n".join(_section(_library(), process + ("_mm" if mismatch else "")))
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{res}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{res}")
    return text


def header(name, temp=None, vdd=None, seed=None):
    entry = corner(name)
    lines = [models(entry["process"], entry.get("res", "typ"), seed is not None)]
    lines += [f".option seed={seed or 1}", f".temp {entry['temp'] if temp is None else temp}"]
    lines += [f".param vdd={entry['vdd'] if vdd is None else vdd}"]
    return "\n".join(lines) + "\n"


def run(folder, deck, name="deck.sp"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck)
    environment = dict(os.environ)
    # keep a caller's start-up file, such as the one signoff gives its commands, and write our own otherwise
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text(START)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(text)
    if done.returncode != 0 or ERRORS.search(text):
        found = ERRORS.search(text)
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip() if found else ""
        raise SpiceError(f"ngspice failed in {folder}: {line or f'exit code {done.returncode}'}")
    return text


def bench_body(path):
    """A bench file without its title line, to follow a caller's title, header and netlist."""
    return "\n".join(Path(path).read_text().splitlines()[1:])


def run_bench(folder, bench, header_text, netlist, title, extra=()):
    """Runs a bench file on a netlist after a header, with extra lines after the bench, which override its .param
    values since ngspice takes the last one of a name."""
    deck = "\n".join([title, header_text, f".include {Path(netlist).resolve()}", bench_body(bench), *extra, ".end", ""])
    return run(folder, deck)
