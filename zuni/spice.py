"""An ngspice process in pipe mode, driven one command at a time from Python."""

import math
import os
import queue
import re
import subprocess
import threading
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset noaskquit\n"
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|aborted|interrupted due to error|timestep too small|"
                     r"no such command|unable to open|could not find|unknown subckt|too (few|many) parameters|"
                     r"singular matrix|no simulations run|failed!|not a valid .* line|no such vector|"
                     r"is not a (parameter|device)|unknown parameter|no such device|gmin stepping failed|"
                     r"source stepping failed|transient op failed|^\s*warning: .*not converged|is not available", re.I)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}

# The stated gmin, the same as signoff's [spice] options. At SS -40 C the default 1e-12 S, and even
# 1e-15 S, sets the leakage of a state whose junctions are reverse biased. At 1e-18 S every state of
# inv_dtp_1 moves by under 1% when gmin is lowered tenfold.
GMIN = 1e-18

# a hung process fails; no measurement is ever cut short by this
SAFETY_TIMEOUT_S = 3600


class SpiceError(Exception):
    pass


def environment(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set; signoff sets it for a command bench")
    return value


def command_bench():
    """The header, netlist, run folder and supply that signoff hands a command bench."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise SpiceError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']}, no number") from None
    return header, netlist, folder, vdd


def model_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise SpiceError(f"{text!r} is no number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def read_values(output, names):
    """The last value printed as 'name = number' for each name; a missing or non-finite one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.M | re.I)
        if not found:
            raise SpiceError(f"ngspice gave no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise SpiceError(f"ngspice gave {name} = {found[-1]}") from None
        if not math.isfinite(values[name]):
            raise SpiceError(f"ngspice gave {name} = {found[-1]}")
    return values


def run_batch(deck, folder, timeout=SAFETY_TIMEOUT_S):
    """One deck in batch mode in its own folder; returns what ngspice printed, or fails on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran over {timeout} s in {folder}") from None
    log = done.stdout + "\n" + done.stderr
    (folder / "deck.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if problems or done.returncode:
        raise SpiceError(f"ngspice failed in {folder}: " + ("; ".join(problems[:4]) or f"exit code {done.returncode}"))
    return done.stdout


class Session:
    """One ngspice process in its own folder; every command and its output goes to transcript.txt."""

    def __init__(self, folder, deck):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "deck.sp").write_text(deck)
        self.transcript = open(self.folder / "transcript.txt", "w")
        self.count = 0
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise SpiceError("ngspice is not installed") from None
        self.lines = queue.Queue()
        threading.Thread(target=self.read, daemon=True).start()
        try:
            self.command("source deck.sp")
        except SpiceError:
            self.close()
            raise

    def read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text):
        """Run one or more control lines; returns their output, or fails on any ngspice error."""
        self.count += 1
        marker = f"@@zuni-done-{self.count}"
        self.transcript.write(f"### {text}\n")
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SpiceError(f"{self.folder}: ngspice has stopped") from None
        output = []
        while True:
            try:
                line = self.lines.get(timeout=SAFETY_TIMEOUT_S)
            except queue.Empty:
                self.close()
                raise SpiceError(f"{self.folder}: ngspice gave no answer in {SAFETY_TIMEOUT_S} s") from None
            if line is None:
                self.transcript.write("".join(output))
                self.transcript.flush()
                raise SpiceError(f"{self.folder}: ngspice stopped during: {text.splitlines()[0]}")
            if line.strip() == marker:
                break
            output.append(line)
        log = "".join(output)
        self.transcript.write(log)
        self.transcript.flush()
        problems = [line.strip() for line in output if FAILURE.search(line) and not line.lstrip().startswith("ngspice ")]
        if problems:
            raise SpiceError(f"{self.folder}: ngspice failed: " + "; ".join(problems[:4]))
        return log

    def values(self, text, names):
        return read_values(self.command(text), names)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.transcript.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
