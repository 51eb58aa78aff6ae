"""Run ngspice on a deck that a Python bench writes, under signoff or by hand."""

import os
import re
import resource
import subprocess
from pathlib import Path

from .oppoint import ROOT

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def setting():
    """Header, netlist and working folder: signoff's when it runs the bench, else the typical corner."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sim"))
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are unset: run the bench with 'signoff sim signoff/kedrin.toml BENCH'")
    return Path(header), Path(netlist), folder


def head(header, netlist):
    """The include lines every bench deck starts with."""
    return "\n".join([f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "benches" / "operating_point.spice"}"'])


def environment():
    """ngspice's environment: one thread, and its heap on transparent huge pages. The arithmetic is the same, and a
    deck of the whole core (about 2 GB) takes 10 to 14 % less CPU for its fewer TLB misses."""
    tunables = ":".join(filter(None, [os.environ.get("GLIBC_TUNABLES"), "glibc.malloc.hugetlb=1"]))
    return dict(os.environ, OMP_NUM_THREADS="1", GLIBC_TUNABLES=tunables)


def run(text, folder, name, minutes=None):
    """Write folder/name.sp, run it in batch, and return the log. Any ngspice error raises. A run has no time limit
    of its own unless `minutes` gives one: under signoff the bench's own time-out stops it."""
    folder = Path(folder).resolve()
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text if text.rstrip().lower().endswith(".end") else text + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment(), capture_output=True, text=True,
                              timeout=None if minutes is None else minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0 or ERROR.search(output):
        found = ERROR.search(output)
        raise SimulationError(f"{deck} failed (exit {done.returncode}): {found[0] if found else 'see ' + str(log)}")
    return output


def run_cost(log):
    """(CPU seconds, time points) of one ngspice transient, from the lines that 'rusage all' writes to its log."""
    found = []
    for label, pattern in (("Total analysis time", r"(?m)^Total analysis time \(seconds\) = ([0-9.]+(?:[eE][-+]?\d+)?)\s*$"),
                           ("Transient timepoints", r"(?m)^Transient timepoints = (\d+)\s*$")):
        match = re.search(pattern, log)
        if not match:
            raise SimulationError(f"the run's log has no '{label}' line: run 'rusage all' after the analysis")
        found.append(match[1])
    return float(found[0]), int(found[1])


def measures(log):
    """{name: value} of the 'name = number' lines of .meas and print."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", log):
        found[name.lower()] = float(value)
    return found


def kit_cells(netlist, folder, cells, name="kit_cells.spice"):
    """Write folder/name with the kit cells that a bench deck uses and the cell netlist lacks."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    wanted = [f"sky130_fd_sc_hd__{cell}" for cell in cells if f"sky130_fd_sc_hd__{cell}" not in defined]
    found = {block.split()[1]: block for block in re.findall(r"(?ims)^\.subckt\s+.*?^\.ends", library.read_text())
             if block.split()[1] in wanted}
    if missing := set(wanted) - set(found):
        raise SimulationError(f"{library} lacks {sorted(missing)}")
    path = Path(folder) / name
    path.write_text("* kit cells that the bench deck uses, read from the PDK at run time\n" + "\n".join(found[name] for name in wanted) + "\n")
    return path


def cpu_seconds():
    """User and system CPU time of this process and of every simulator run that it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def line_view(netlist):
    """'extracted line' where signoff gave the delay line's extraction in the cells netlist, else 'schematic'."""
    text = Path(netlist).read_text()
    if not re.search(r"(?im)^\.subckt\s+delay_line\s", text):
        raise SimulationError(f"{netlist} holds no delay_line")
    return "extracted line" if re.search(r"(?im)^\*\s*delay_line, extracted", text) else "schematic"
