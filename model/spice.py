# ==============================================================================
# spice.py  ngspice runs, sessions and table readers
# ==============================================================================

import pathlib
import re
import subprocess

import numpy as np

# A batch log is read whole, so any error word voids it. An interactive session
# echoes its commands, so only lines that start with an error word count there.
# There a singular matrix is counted and not fatal: ngspice warns of it when an
# operating point meets a floating node of the trim array, goes on by gmin
# stepping, and prints an error of its own if that fails too.
BATCH_ERROR = re.compile(r"error|fatal|timestep too small|singular matrix|no convergence|"
                         r"aborted|unknown vector|no such vector|not found|gmin stepping failed|"
                         r"source stepping failed", re.I)
SESSION_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|no convergence|"
                           r"simulation\(s\) aborted|unknown vector|no such vector", re.I)
SINGULAR = re.compile(r"singular matrix", re.I)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Batch decks
# ------------------------------------------------------------------------------

STEPPING = re.compile(r"gmin stepping failed|source stepping failed", re.I)


def run_deck(folder, name, text, stepping=False):
    """Write name.sp into folder, run it in batch and return its log.

    With stepping, failed gmin and source stepping is no error where ngspice
    then finishes the point by a transient operating point; the caller must
    check the state that it reached.
    """
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    output = log.read_text()
    messages = [line.strip() for line in output.splitlines()
                if BATCH_ERROR.search(line) and not (stepping and STEPPING.search(line))]
    if stepping and output.count("Transient op started") != output.count("Transient op finished successfully"):
        messages.append("a transient operating point did not finish")
    if result.returncode != 0 or messages:
        raise SpiceError(f"{deck.name}: ngspice exit {result.returncode}: "
                         + "; ".join(messages[:5]) + f" (see {log})")
    return output


def read_table(path, columns):
    """A wrdata file written with wr_vecnames, as {name: array}, every column checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"no output {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()],
                        ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path.name}: unparsed line ({error})")
    missing = [name for name in columns if name not in names]
    if missing or data.shape[1] != len(names) or not data.size or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name}: bad table (missing {missing[:3]}, shape {data.shape})")
    return {name: data[:, names.index(name)] for name in names}


# ------------------------------------------------------------------------------
# Interactive session
# ------------------------------------------------------------------------------

class Session:
    """One interactive ngspice process fed on its standard input."""

    def __init__(self, deck, folder):
        folder = pathlib.Path(folder)
        self.log = open(folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marker = 0
        self.fallbacks = 0
        self.singular = 0

    def run(self, commands):
        """Send commands, return the values printed as 'name = number', in order."""
        self.marker += 1
        sentinel = f"@@done{self.marker}"
        self.process.stdin.write("\n".join(commands) + f"\necho {sentinel}\n")
        self.process.stdin.flush()
        values = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError(f"ngspice ended early (exit {self.process.wait()})")
            self.log.write(line)
            text = line.split("->", 1)[-1] if line.startswith("ngspice") else line
            if text.strip() == sentinel:
                return values
            if SINGULAR.search(text):
                self.singular += 1
                continue
            if SESSION_ERROR.search(text):
                raise SpiceError(f"ngspice: {text.strip()}")
            if "Transient op finished" in text:
                self.fallbacks += 1
            match = VALUE.match(text)
            if match:
                values.append(float(match[2]))

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()
        self.log.close()
