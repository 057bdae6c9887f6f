"""Batch ngspice runs of the model's block testbenches at the corner of a command testbench."""

import os
import queue
import re
import subprocess
import threading
from pathlib import Path

from model import codes

ROOT = Path(__file__).resolve().parent.parent
# spe reads the kit as hsa does, with the same mismatch draws, but lets a dc sweep step from its
# last point, where hsa solves every point from a cold start
SPICEINIT = f"set ngbehavior=spe\nset ng_nomodcheck\nset num_threads=1\nsetcs sourcepath = ( $sourcepath {ROOT} )\n"
FIGURE = re.compile(r"^([A-Za-z_][\w]*) = (\S+)\s*$")
ERROR = re.compile(r"^\s*(error|.*\berror:)|not available|no such vector|simulation\(s\) aborted", re.IGNORECASE)
# where gmin and source stepping both fail, ngspice takes an operating point from a transient
# run, which need not have settled
FALLBACK = re.compile(r"transient op started", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


class ConvergenceError(SpiceError):
    """An operating point that gmin and source stepping could not solve."""


# control lines of the fresh processes in which a testbench solves again an operating point that
# did not converge: first as it was, then with 200 iterations a gmin step. At ff_cold some points
# converge only in a fresh process and some only with the longer gmin steps (design notes,
# "Operating points that depend on what came before")
FRESH = ([], ["option itl2=200"])


def check(line):
    """Raise on a line of ngspice output that says that something went wrong."""
    if FALLBACK.search(line):
        raise ConvergenceError("an operating point did not converge, and ngspice fell back to a transient run")
    if ERROR.search(line):
        raise SpiceError(line.strip())


def failure(line):
    """What a line of ngspice output says went wrong, or None."""
    if FALLBACK.search(line):
        return "an operating point did not converge, and ngspice fell back to a transient run"
    if ERROR.search(line):
        return line.strip()
    return None


def parameter(text):
    """(name, value) of a NAME=VALUE override."""
    match = re.fullmatch(r"([A-Za-z_]\w*)=([\w.+-]+)", text.strip())
    if not match:
        raise SpiceError(f"'{text}' is not a parameter override NAME=VALUE")
    return match.group(1), match.group(2)


class Corner:
    """Header, netlist, run folder and code file that a command testbench runs with."""

    def __init__(self, header, netlist, workdir, name, code_folder=None, overrides=()):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.workdir = Path(workdir)
        self.name = name
        self.overrides = [parameter(text) for text in overrides]
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"missing {path}")
        try:
            self.codes = codes.checked_path(name, code_folder)
        except codes.CodeError as error:
            raise SpiceError(str(error)) from None
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(SPICEINIT)

    @classmethod
    def from_environment(cls, overrides=()):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                       os.environ["SIGNOFF_CORNER"], overrides=overrides)
        except KeyError as missing:
            raise SpiceError(f"{missing.args[0]} is not set; run through signoff") from None

    def includes(self):
        """Models and corner, cells, and the corner's own calibrated codes."""
        return [f".include {self.header}", f".include {self.netlist}", f".include {self.codes}"]

    @property
    def vdd(self):
        found = re.search(r"^\.param vdd\s*=\s*(\S+)", self.header.read_text(), re.MULTILINE)
        if not found:
            raise SpiceError(f"{self.header} sets no vdd")
        return float(found.group(1))

    def deck(self, title, levels, body):
        lines = [title, *self.includes()]
        lines += [f".include {ROOT / level}" for level in levels]
        return "\n".join(lines + self.parameters() + list(body) + [".end", ""])

    def parameters(self):
        """Overrides of the testbench's parameters; the last .param of a name is the one ngspice keeps."""
        return [f".param {name}={value}" for name, value in self.overrides]

    def run(self, name, title, levels, body, timeout=1800):
        """Run one deck in batch mode and return its log."""
        path = self.workdir / f"{name}.sp"
        path.write_text(self.deck(title, levels, body))
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.workdir, text=True,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
        except FileNotFoundError:
            raise SpiceError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{name}: ngspice ran past {timeout} s") from None
        (self.workdir / f"{name}.log").write_text(result.stdout)
        if result.returncode != 0:
            raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
        for line in result.stdout.splitlines():
            if failure(line):
                raise SpiceError(f"{name}: {failure(line)}")
        return result.stdout


class Pipe:
    """One ngspice process in pipe mode on a deck, which control commands step and ask.

    The circuit is read once, and the process holds it, with its mismatch sample, between
    questions; its output is copied to NAME.log in the run folder.
    """

    def __init__(self, workdir, name, text, timeout=600):
        self.name = name
        self.timeout = timeout
        self.workdir = Path(workdir)
        self.path = self.workdir / f"{name}.sp"
        self.path.write_text(text)
        self.log = open(self.workdir / f"{name}.log", "w")
        self.starts = 0
        self._start()

    def _start(self):
        try:
            self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.workdir, text=True, bufsize=1,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.log.close()
            raise SpiceError("ngspice is not installed") from None
        self.starts += 1
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()

    def restart(self):
        """A fresh process on the same deck, for a question that the old one could not answer.

        The convergence of a cold operating point can depend on what the process solved
        before it, so a point that fails after others may converge in a fresh process. The
        caller sets again whatever it had altered.
        """
        self._stop()
        self.log.write(f"* {self.name}: ngspice started again\n")
        self._start()

    def _read(self):
        for line in self.process.stdout:
            self.log.write(line)
            self.lines.put(line)
        self.lines.put(None)

    def ask(self, commands, read):
        """Send control commands, then pass each output line to read until it returns a value."""
        try:
            self.process.stdin.write("\n".join(commands) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise SpiceError(f"{self.name}: ngspice no longer takes commands, see {self.name}.log") from None
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty:
                raise SpiceError(f"{self.name}: ngspice gave no answer in {self.timeout} s") from None
            if line is None:
                raise SpiceError(f"{self.name}: ngspice ended before its answer, see {self.name}.log")
            value = read(line)
            if value is not None:
                return value

    def _stop(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        # the reader may still be copying the last lines into the log
        self.reader.join(timeout=30)

    def close(self):
        self._stop()
        self.log.close()


def collect(names):
    """A line reader for Pipe.ask: the named figures once all are in, else None.

    A line that ngspice writes on an error fails the question.
    """
    found = {}

    def read(line):
        check(line)
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"unreadable figure: {line.strip()}") from None
        return dict(found) if all(name in found for name in names) else None

    return read


def figures(log):
    """Every 'name = number' line of a log; a later line overrides an earlier one."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SpiceError(f"unreadable figure: {line.strip()}") from None
    return found


def require(found, names, what):
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (" and more" if len(missing) > 5 else "")
        raise SpiceError(f"{what}: no {shown} in the log")
    return [found[name] for name in names]
