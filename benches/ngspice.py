"""Running ngspice and reading what it writes."""
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# ngspice settings of every run, the same as the sign-off gives its own decks
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class SimulationError(RuntimeError):
    pass


def run(deck, folder, timeout=1800):
    """Run ngspice in batch on deck text in folder; return its log. Any error is fatal."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError("ngspice timed out in %s" % folder) from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|simulation interrupted|failed|singular|timestep too small", line, re.I)
           and "Warning" not in line]
    if done.returncode != 0 or bad:
        raise SimulationError("ngspice failed in %s: %s" % (folder, "; ".join(bad[:3]) or done.returncode))
    return log


def figures(log):
    """The `name = number` lines of a log, as a dict; a name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, *names):
    """The named figures, or SimulationError naming those missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("missing figures: " + ", ".join(missing))
    return [found[name] for name in names]


def read_table(path, columns, complex_values=False):
    """A wrdata file as (x, [column, ...]); wrdata repeats x before every vector, and writes
    real and imaginary parts of complex vectors."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError("no data file %s" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError("garbled data file %s: %s" % (path, error)) from error
    width = 3 if complex_values else 2
    if data.shape[0] < 2 or data.shape[1] != width * columns:
        raise SimulationError("data file %s has shape %s, expected %d columns"
                              % (path, data.shape, width * columns))
    if not np.all(np.isfinite(data)):
        raise SimulationError("data file %s holds non-finite values" % path)
    x = data[:, 0]
    if complex_values:
        return x, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    return x, [data[:, 2 * k + 1] for k in range(columns)]

KIT_CORNERS = {
    # name: (process, supply V, temperature C, resistor and capacitor corner)
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_hot": ("ss", 1.71, 85, "high"),
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ff_cold": ("ff", 1.89, -40, "low"),
    "ff_hot": ("ff", 1.89, 85, "low"),
}


def kit_header(corner, pdk_root):
    """Model includes for a corner, for the project's own tests and design runs outside sign-off.

    corner is a name of KIT_CORNERS or a (process, supply, temperature, rescap) tuple.
    """
    process, supply, temperature, rescap = KIT_CORNERS[corner] if isinstance(corner, str) else corner
    if rescap not in ("typical", "low", "high"):
        raise ValueError("resistor and capacitor corner must be typical, low or high, not %r" % rescap)
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SimulationError("no SKY130 combined models under %s" % pdk_root)
    res = "nom" if rescap == "typical" else rescap
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in ("parameters_fet_%s" % process, "parameters_res_%s" % res, "parameters_cap_%s" % res,
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(".include %s/continuous/%s.spice" % (combined, name))
    lines.append(".include %s/corners/%s.spice" % (combined, process))
    lines.append(".include %s/corners/%s/specialized_cells.spice" % (combined, process))
    lines.append(".include %s/rescap/res_%s__cap_%s.spice" % (combined, rescap, rescap))
    lines.append(".include %s/rescap/res_%s__cap_%s__lin.spice" % (combined, rescap, rescap))
    lines.append(".temp %g" % temperature)
    lines.append(".param vdd=%g" % supply)
    return "\n".join(lines) + "\n"
