"""Run one ngspice deck, one thread, in its own folder, and read back what it printed.

A run fails loudly: a non-zero exit, any error line in the log (ngspice may exit 0 after an abort),
a failed measure (ngspice keeps the old value of a failed `meas`), or a figure the deck promised and
did not print all raise SimError. Nothing is ever taken from an earlier run: each run starts by
deleting what its own folder held under the same name.
"""
import re
import subprocess
from pathlib import Path

from benches import cores

# Lines that void a run. "Warning" lines are kept in the log but do not void it.
ERRORS = re.compile(r"(?im)^(?:\s*error\b.*|.*\bfailed!.*|.*timestep too small.*|.*simulation\(s\) aborted.*|"
                    r".*doanalyses:.*|.*singular matrix.*|.*could not find.*|.*unknown subckt.*|"
                    r".*too few nodes.*|.*fatal error.*)$")
FIGURE = re.compile(r"^@@\s+(\w+)\s*=\s*(\S+)\s*$", re.M)


class SimError(RuntimeError):
    """A simulation that did not give what it was asked for."""


def run(deck, folder, name, figures=()):
    """Write deck to folder/name.sp, run ngspice -b there, return {figure: float} for the lines '@@ name = value'.

    figures: the names the deck must print; each missing or unparsed one raises SimError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sp, log = folder / f"{name}.sp", folder / f"{name}.log"
    for old in folder.glob(f"{name}.*"):
        old.unlink()
    sp.write_text(deck)
    # as signoff runs sky130: HSPICE-compatible parsing of the kit's expressions, no model check (the kit's models
    # print thousands of parameter warnings an analysis: 10 % of a short run); one thread
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with cores.held():   # one core a run, machine-wide (benches/cores.py)
        done = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimError(f"{sp}: ngspice exited {done.returncode}; see {log}")
    bad = [line.strip() for line in ERRORS.findall(text)]
    if bad:
        raise SimError(f"{sp}: {bad[0]} (and {len(bad) - 1} more); see {log}")
    values = {}
    for key, value in FIGURE.findall(text):
        try:
            values[key] = float(value)
        except ValueError:
            raise SimError(f"{sp}: figure {key} = {value!r} is not a number; see {log}") from None
    missing = [key for key in figures if key not in values]
    if missing:
        raise SimError(f"{sp}: no value printed for {', '.join(missing)}; see {log}")
    return values


def echo(*names):
    """Control lines that print each named vector as '@@ name = value', for run() to read."""
    return "\n".join(f'echo "@@ {n} = $&{n}"' for n in names)
