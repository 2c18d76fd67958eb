# ----------------------------------------------------------------------------
# ngspice.py           Deck runner shared by the command benches
# ----------------------------------------------------------------------------
"""Runs ngspice decks for the command benches of signoff/pll.toml.

Each deck gets the corner's header ($SIGNOFF_HEADER) and the cells under test
($SIGNOFF_NETLIST). Any error line, a non-zero exit or a failed measure stops
the bench with a non-zero exit, so a figure is never printed from a broken run.
"""
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                   r"could not find a valid modelname|unknown subckt",
                   re.I | re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.M)


ANALYSES     = {"tran", "ac", "dc", "op", "noise", "pz", "tf", "sens", "disto", "sp", "pss"}
KLU_ANALYSES = {"tran", "ac", "dc", "op"}
KLU_OPTION   = re.compile(r"^\s*\.options?\b.*\bklu\b", re.I | re.M)

SAVE_COMMAND = re.compile(r"^\s*\.?save\b", re.I | re.M)
WRITE        = re.compile(r"^\s*write\b", re.I)
ALL          = re.compile(r"\ball\b", re.I)
VECTOR       = re.compile(r"\b([vi])\(\s*([^()\s,]+)\s*(?:,\s*([^()\s,]+)\s*)?\)|(@[^\s\[\]()]+\[\w+\])", re.I)

CPU_LOCK = threading.Lock()


class Failure(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands the command, read from its environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(name)]
        if missing:
            raise Failure("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.process = os.environ.get("SIGNOFF_PROCESS", "tt")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise Failure(f"{path} is missing")


def deck(corner, title, body, includes=()):
    """A whole deck: title line, corner header, cells, extra includes, then the body."""
    lines = [title, f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{ROOT / path}"' for path in includes]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def analyses(text):
    """Analyses that a deck runs: dot cards, and commands of its control block, title line left out."""
    found, control = set(), False
    for line in text.splitlines()[1:]:
        words = line.split()
        if not words:
            continue
        word = words[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control and word in ANALYSES:
            found.add(word)
        elif word.startswith(".") and word[1:] in ANALYSES:
            found.add(word[1:])
    return found


def with_solver(text):
    """The deck with KLU after its title line, unless it runs an analysis that KLU breaks.

    KLU cannot run .noise, so a deck with a noise run keeps Sparse, and so
    does a deck that names no analysis at all.
    """
    found = analyses(text)
    if not found or not found <= KLU_ANALYSES or KLU_OPTION.search(text):
        return text
    title, _, rest = text.partition("\n")
    return f"{title}\n.option klu\n{rest}"


def control_lines(text):
    """Lines of a deck's control block, without the .control and .endc lines."""
    lines, control = [], False
    for line in text.splitlines()[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            lines.append(line)
    return lines


def vectors(lines):
    """Node voltages, source currents and device vectors that the lines read, in order, each once."""
    found, seen = [], set()
    for line in lines:
        for kind, node, other, device in VECTOR.findall(line):
            names = [device] if device else [f"{kind.lower()}({node})"] + ([f"v({other})"] if other else [])
            for name in names:
                if name.lower() not in seen:
                    seen.add(name.lower())
                    found.append(name)
    return found


def with_saves(text):
    """The deck with a save line of the vectors that its control block reads.

    ngspice keeps every node voltage and source current of a run unless a
    save line names what to keep; naming only the vectors that the measures
    read cut a tuning ramp of the oscillator by 10% with the same measures to
    the last digit. A deck is left as it is when it saves already, runs an
    analysis other than tran, op, ac and dc, writes a raw file or prints
    "all", or has no control block or nothing to save. A measure of a vector
    left out fails the run ("no such vector"), so a missed vector cannot pass.
    """
    lines = control_lines(text)
    found = analyses(text)
    if (not lines or not found or not found <= KLU_ANALYSES or SAVE_COMMAND.search(text)
            or any(WRITE.match(line) or ALL.search(line) for line in lines)):
        return text
    names = vectors(lines)
    if not names:
        return text
    out, done = [], False
    for line in text.splitlines():
        out.append(line)
        if not done and line.split() and line.split()[0].lower() == ".control":
            out.append("save " + " ".join(names))
            done = True
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def simulate(corner, name, text, minutes=30, expect=()):
    """Run one deck in the corner's folder and return its output and measured values.

    The values also hold ngspice_cpu_s, the CPU seconds of this ngspice run
    alone, because the kit's models stop ngspice's own rusage from printing.
    The same figure is added to ngspice_cpu.txt in the run folder.
    """
    path = corner.folder / f"{name}.sp"
    path.write_text(with_saves(with_solver(text)))
    log = corner.folder / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=corner.folder, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text(errors="replace")
    if process.returncode == -9:
        raise Failure(f"{name}: ngspice ran past {minutes} minutes")
    if process.returncode != 0:
        raise Failure(f"{name}: ngspice exited {process.returncode}; see {name}.log")
    if errors := [line for line in output.splitlines() if ERROR.search(line)]:
        raise Failure(f"{name}: {errors[0].strip()}")
    if failed := [a or b for a, b in FAILED.findall(output)]:
        raise Failure(f"{name}: measure {failed[0]} failed")
    values = {key.lower(): float(value) for key, value in VALUE.findall(output)}
    if missing := [key for key in expect if key.lower() not in values]:
        raise Failure(f"{name}: no value printed for {', '.join(missing)}")
    values["ngspice_cpu_s"] = usage.ru_utime + usage.ru_stime
    with CPU_LOCK, open(corner.folder / "ngspice_cpu.txt", "a") as ledger:
        ledger.write(f"{name} {values['ngspice_cpu_s']:.2f}\n")
    return output, values


def children_cpu():
    """CPU seconds of every finished child process: ngspice runs and the loop model."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(figures):
    """Print the bench's figures as signoff reads them."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    sys.stdout.flush()


def main(function):
    """Run a bench's function and turn any failure into a message and exit 1."""
    try:
        function(Corner())
    except (Failure, ValueError, KeyError, IndexError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
