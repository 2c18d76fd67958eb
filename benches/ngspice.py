# ----------------------------------------------------------------------------
# ngspice.py           Deck runner shared by the command benches
# ----------------------------------------------------------------------------
"""Runs ngspice decks for the command benches of signoff/pll.toml.

Each deck gets the corner's header ($SIGNOFF_HEADER) and the cells under test
($SIGNOFF_NETLIST). Any error line, a non-zero exit or a failed measure stops
the bench with a non-zero exit, so a figure is never printed from a broken run.
"""
import fcntl
import hashlib
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Results of finished decks, keyed by all that ngspice reads (see simulate).
# It lives in the project's build folder, which `make clean` removes.
STORE = ROOT / "build" / "decks"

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

INCLUDE      = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(\s+\S+)?", re.I)
WRDATA       = re.compile(r"^\s*wrdata\s+(\S+)", re.I)
# control commands that write a file other than by wrdata, or run a program
OTHER_OUTPUT = re.compile(r"^\s*(write|wrs2p|snsave|hardcopy|gnuplot|shell|sendraw|codemodel|osdi|source)\b|>", re.I)

CPU_LOCK    = threading.Lock()
DIGESTS     = {}
WALL_FACTOR = 12          # wall clock behind a deck's CPU limit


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


# ----------------------------------------------------------------------------
# Cells that a deck uses
# ----------------------------------------------------------------------------
def joined(text):
    """Lines of SPICE text with continuations joined and comments dropped, as (first line index, text)."""
    out = []
    for index, raw in enumerate(text.splitlines()):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        line = raw.split("$")[0].split(";")[0].rstrip()
        if stripped.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line.strip()[1:])
        elif line.strip():
            out.append((index, line.strip()))
    return out


def instance_cell(line):
    """Subcircuit name of an X line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    names = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        names.append(word)
    # a line without nodes and cell is left to ngspice, which fails on it
    return names[-1].lower() if len(names) >= 2 else None


def used_cells(text):
    """Subcircuit names that the X lines of some SPICE text name, outside its control block."""
    found, control = set(), False
    for _, line in joined(text):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and (cell := instance_cell(line)):
            found.add(cell)
    return found


def cell_blocks(text):
    """(top-level lines, {cell: [(first, last) line ranges of each definition]}) of a netlist's text."""
    lines = text.splitlines()
    top, blocks, open_cell = [], {}, None
    for index, line in enumerate(lines):
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            if open_cell is not None or len(words) < 2:
                raise Failure(f"netlist line {index + 1}: .subckt inside a subcircuit or without a name")
            open_cell, start = words[1].lower(), index
        elif word == ".ends":
            if open_cell is None:
                raise Failure(f"netlist line {index + 1}: .ends without .subckt")
            blocks.setdefault(open_cell, []).append((start, index))
            open_cell = None
        elif open_cell is None:
            top.append(index)
    if open_cell is not None:
        raise Failure(f"netlist: subcircuit {open_cell} has no .ends")
    return top, blocks


def cells_for(netlist_text, roots):
    """The netlist with only the subcircuits that roots reach, every definition and top-level line kept in order, without comments.

    A subcircuit that the deck names but the netlist lacks is left to
    ngspice, which fails on an unknown one, so a cell left out can only stop
    a run, never change it.
    """
    lines = netlist_text.splitlines()
    top, blocks = cell_blocks(netlist_text)
    keep, queue = set(), [cell for cell in roots if cell in blocks]
    while queue:
        cell = queue.pop()
        if cell in keep:
            continue
        keep.add(cell)
        for first, last in blocks[cell]:
            queue += [c for c in used_cells("\n".join(lines[first + 1:last])) if c in blocks and c not in keep]
    ranges = sorted(r for cell in keep for r in blocks[cell])
    chosen = set(top) | {index for first, last in ranges for index in range(first, last + 1)}
    # comments go too, since signoff names the bench in the netlist's first line
    return "\n".join(line for index, line in enumerate(lines)
                     if index in chosen and line.strip() and not line.lstrip().startswith("*")) + "\n"


def include_path(line, base):
    """Path of an .include or .lib line, relative to the file that holds it; None for any other line."""
    match = INCLUDE.match(line)
    # a .lib line with one word opens a section of a library, and includes nothing
    if not match or (match.group(1).lower() == "lib" and not match.group(3)):
        return None
    return (Path(base) / match.group(2).strip("'\"")).resolve()


def project_includes(text, base, skip):
    """Texts of the files inside the project that the text includes, recursively, skip left out."""
    found = []
    for line in text.splitlines():
        path = include_path(line, base)
        if path is None or path in skip or not path.is_relative_to(ROOT):
            continue
        if not path.is_file():
            raise Failure(f"{path} is missing")
        skip.add(path)
        inner = path.read_text(errors="replace")
        found += [inner, *project_includes(inner, path.parent, skip)]
    return found


def with_cells(corner, name, text):
    """The deck with its netlist include pointing to a file of the cells that it uses (name.cells.spice)."""
    if getattr(corner, "netlist", None) is None:
        return text
    netlist = Path(corner.netlist).resolve()
    lines = text.splitlines()
    hits = [k for k, line in enumerate(lines) if include_path(line, corner.folder) == netlist]
    if not hits:
        return text
    if not netlist.is_file():
        raise Failure(f"{netlist} is missing")
    roots = used_cells(text)
    for inner in project_includes(text, corner.folder, {netlist}):
        roots |= used_cells(inner)
    cells = corner.folder / f"{name}.cells.spice"
    cells.write_text(cells_for(netlist.read_text(errors="replace"), roots))
    for k in hits:
        lines[k] = f'.include "{cells}"'
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


# ----------------------------------------------------------------------------
# Results of finished decks
# ----------------------------------------------------------------------------
def digest(path, seen=()):
    """Digest of a file and of every file that it includes, by content inside the project and by size and time outside."""
    path = Path(path).resolve()
    if path in seen:
        return "loop"
    if not path.is_file():
        raise Failure(f"{path} is missing")
    state = path.stat()
    # files of a run folder are written while the bench runs, so they are read every time
    memo = (path, state.st_size, state.st_mtime_ns)
    run_file = path.is_relative_to(Path(os.environ.get("SIGNOFF_DIR", "/nonexistent")).resolve())
    if memo in DIGESTS and not run_file:
        return DIGESTS[memo]
    hasher = hashlib.sha256()
    inside = path.is_relative_to(ROOT) or run_file
    if inside:
        text = path.read_bytes().decode(errors="replace")
    else:
        hasher.update(f"{path} {state.st_size} {state.st_mtime_ns}".encode())
        text = path.read_text(errors="replace") if state.st_size < 50_000_000 else ""
    # an include line counts by the digest of what it includes, not by its
    # path, so a copy of the project (a fault's run) keys the same decks alike
    for line in text.splitlines():
        inner = include_path(line, path.parent)
        if inner is not None:
            hasher.update(digest(inner, (*seen, path)).encode() + b"\n")
        elif inside:
            hasher.update(line.encode() + b"\n")
    DIGESTS[memo] = hasher.hexdigest()
    return DIGESTS[memo]


def deck_key(text, folder):
    """Key of a deck: its text with every included file replaced by that file's digest, and the ngspice it runs on."""
    hasher = hashlib.sha256()
    program = shutil.which("ngspice")
    if program is None:
        raise Failure("ngspice is not on the path")
    hasher.update(digest(program).encode())
    for name in (".spiceinit", "spinit"):
        if (Path(folder) / name).is_file():
            hasher.update(digest(Path(folder) / name).encode())
    for line in text.splitlines():
        path = include_path(line, folder)
        hasher.update((digest(path) if path is not None else line).encode() + b"\n")
    return hasher.hexdigest()


def outputs(text):
    """Files that the deck's control block writes (wrdata), or None when it writes any other way."""
    files = []
    for line in control_lines(text):
        if OTHER_OUTPUT.search(line):
            return None
        if match := WRDATA.match(line):
            files.append(match.group(1))
    return files


def reuse(entry, folder, name, files):
    """Copy a stored result into the run folder; False when the entry is incomplete or damaged."""
    try:
        manifest = json.loads((entry / "manifest.json").read_text())
        for stored, target in [("log", f"{name}.log")] + [(f"out{k}", f) for k, f in enumerate(files)]:
            data = (entry / stored).read_bytes()
            if hashlib.sha256(data).hexdigest() != manifest[stored]:
                return False
            (Path(folder) / target).write_bytes(data)
        return True
    except (OSError, ValueError, KeyError):
        return False


def store(entry, folder, name, files, cpu_s):
    """Keep a finished deck's log and written files under its key."""
    partial = entry.with_name(f"{entry.name}.{os.getpid()}.{threading.get_ident()}")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    manifest = {"cpu_s": cpu_s}
    for stored, source in [("log", f"{name}.log")] + [(f"out{k}", f) for k, f in enumerate(files)]:
        data = (Path(folder) / source).read_bytes()
        (partial / stored).write_bytes(data)
        manifest[stored] = hashlib.sha256(data).hexdigest()
    (partial / "manifest.json").write_text(json.dumps(manifest))
    shutil.rmtree(entry, ignore_errors=True)
    partial.rename(entry)


def simulate(corner, name, text, minutes=30, expect=()):
    """Run one deck in the corner's folder and return its output and measured values.

    The deck's netlist include is narrowed to the cells that it uses
    (with_cells). A deck that writes files only by wrdata is then looked up
    under the digest of everything ngspice reads for it (deck_key: its text,
    the header, the cells, every included file and the ngspice program): a
    deck run before by any bench of this build, or by the copy that a fault
    run makes of it, gives its stored log and files instead of a second run
    of the same input. Only a run that passed every check below is stored,
    and one key runs once at a time, so two benches never run the same deck
    side by side.

    The values also hold ngspice_cpu_s, the CPU seconds of this ngspice run
    alone (0 for a stored result), because the kit's models stop ngspice's
    own rusage from printing. The same figure is added to ngspice_cpu.txt in
    the run folder, with the stored results marked.
    """
    final = with_saves(with_solver(with_cells(corner, name, text)))
    path = corner.folder / f"{name}.sp"
    path.write_text(final)
    files = outputs(final)
    if files is None:
        return run_deck(corner, name, path, minutes, expect)
    key = deck_key(final, corner.folder)
    STORE.mkdir(parents=True, exist_ok=True)
    entry = STORE / key
    with open(STORE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.is_dir() and reuse(entry, corner.folder, name, files):
            output, values = read_run(corner, name, expect)
            values["ngspice_cpu_s"] = 0.0
            with CPU_LOCK, open(corner.folder / "ngspice_cpu.txt", "a") as ledger:
                ledger.write(f"{name} 0.00 stored {key[:12]}\n")
            return output, values
        output, values = run_deck(corner, name, path, minutes, expect)
        store(entry, corner.folder, name, files, values["ngspice_cpu_s"])
        return output, values


def read_run(corner, name, expect):
    """Output and values of a finished run's log, after every check of a failed or garbled run."""
    output = (corner.folder / f"{name}.log").read_text(errors="replace")
    if errors := [line for line in output.splitlines() if ERROR.search(line)]:
        raise Failure(f"{name}: {errors[0].strip()}")
    if failed := [a or b for a, b in FAILED.findall(output)]:
        raise Failure(f"{name}: measure {failed[0]} failed")
    values = {key.lower(): float(value) for key, value in VALUE.findall(output)}
    if missing := [key for key in expect if key.lower() not in values]:
        raise Failure(f"{name}: no value printed for {', '.join(missing)}")
    return output, values


def run_deck(corner, name, path, minutes, expect):
    """Run a written deck with ngspice and check its log.

    minutes bounds the run's CPU time, not its wall time, because a run of
    8 cores held about 28 ngspice runs at once and a deck's wall time then
    grew to several times its CPU time. A wall clock of WALL_FACTOR times as
    long stays behind it, for a run that hangs without computing.
    """
    log = corner.folder / f"{name}.log"
    limit = max(1, round(minutes * 60))
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=corner.folder, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        timer = threading.Timer(limit * WALL_FACTOR, process.kill)
        timer.start()
        try:
            resource.prlimit(process.pid, resource.RLIMIT_CPU, (limit, limit + 5))
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise Failure(f"{name}: ngspice ran past {minutes} CPU-minutes or {minutes * WALL_FACTOR} wall-minutes")
    if process.returncode != 0:
        raise Failure(f"{name}: ngspice exited {process.returncode}; see {name}.log")
    output, values = read_run(corner, name, expect)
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
