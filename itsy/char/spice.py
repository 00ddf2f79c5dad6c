import math
import os
import queue
import re
import subprocess
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from itsy import ItsyError, read_file
from itsy.tech import kit_root

REPOSITORY = Path(__file__).resolve().parents[2]
LIMITS = REPOSITORY / "signoff" / "itsy.limits.toml"
PROCESSES = ("tt", "ss", "ff")

# Limits by count. ngspice bounds the Newton iterations of a time point (ITL4) and of an operating point (ITL1 with
# its gmin and source steps) and fails a step below its least one, so what is left to bound is the number of time
# points. Each transient is given ngspice's own breakpoint "stop after", which pauses a run at its first point past
# the limit. The limit is generous and not tuned: our runs accept 1.1 to 1.4 points per max step of their span.
POINTS_PER_STEP = 4
POINTS_MORE = 1000  # for the breakpoints of short runs with many edges

OVER_LIMIT = re.compile(r"condition met: stop\s+after\s+(\d+)", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)(.*)$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                        r"can't evaluate|unable to open|undefined parameter|too (few|many) parameters", re.I)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """{name: Corner} from the [[corner]] tables of a sign-off configuration."""
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ItsyError(f"{path}: {error}") from None
    found = {}
    for entry in entries:
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise ItsyError(f"{path}: each [[corner]] needs name, process, vdd and temp, and one has {entry}") from None
        if corner.process not in PROCESSES:
            raise ItsyError(f"{path}: corner {corner.name} has process {corner.process!r}, not one of {', '.join(PROCESSES)}")
        found[corner.name] = corner
    if not found:
        raise ItsyError(f"{path}: no [[corner]]")
    return found


def corner(name, path=LIMITS):
    found = corners(path)
    if name not in found:
        raise ItsyError(f"{path}: no corner {name!r}; it has {', '.join(found)}")
    return found[name]


def kit_folder():
    folder = kit_root() / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise ItsyError(f"{folder} does not exist")
    return folder


def model_lines(corner, seed=None):
    """The corner's device models, or with a seed its mismatch models. The seed goes into the netlist, where
    ngspice applies it again at every reset, so that one process is one sample."""
    models = kit_folder() / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise ItsyError(f"{models} does not exist")
    if seed is None:
        return [f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}"]
    return [f".lib {models} mos_{corner.process}_mismatch", f".option seed={seed}", f".temp {corner.temp:g}"]


def write_spiceinit(folder):
    """The start-up file that loads the kit's compiled device models, one thread per process."""
    osdi = sorted((kit_folder() / "osdi").glob("*.osdi"))
    if not osdi:
        raise ItsyError(f"{kit_folder() / 'osdi'} holds no .osdi file")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def point_limit(stop, step):
    """The most time points that a transient over stop s with a max step of step s may accept."""
    if not (stop > 0 and step > 0):
        raise ItsyError(f"a transient of {stop:g} s with a max step of {step:g} s has no point limit")
    # rounded first, so that a span of whole steps is not pushed one point up by its last bit
    return math.ceil(round(POINTS_PER_STEP * stop / step, 6)) + POINTS_MORE


def limit_lines(stop, step, limit=None):
    """Control lines to go just ahead of a tran, so that ngspice stops it past its point limit."""
    limit = point_limit(stop, step) if limit is None else limit
    return ["delete all", f"stop after {limit + 1}"]


def over_limit(line):
    """The point count at which a transient was stopped, if the line says so, or None."""
    found = OVER_LIMIT.search(line)
    return int(found[1]) - 1 if found else None


@dataclass
class Tally:
    """ngspice processes started here and the CPU time (user plus system) that they used, in s."""

    runs: int = 0
    cpu: float = 0.0
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False, compare=False)

    def add(self, cpu):
        with self.lock:
            self.runs += 1
            self.cpu += cpu


# every ngspice process of this Python process, for the cost lines that the benches print
TALLY = Tally()


def reap(process):
    """(exit code, CPU s) of a child process, waited for here so that its own resource use can be read."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    TALLY.add(cpu)
    return process.returncode, cpu


def subcircuit_ports(path, name):
    """The ports of .subckt NAME in a SPICE file, in order."""
    path = Path(path)
    lines = read_file(path).split("\n")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            for more in lines[number:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise ItsyError(f"{path}:{number}: .subckt {name} has no ports")
            return ports
    raise ItsyError(f"{path}: no .subckt {name}")


def subcircuit_statements(path, name):
    """The element lines of .subckt NAME, continuation lines joined, with the line number of each."""
    path = Path(path)
    lines = read_file(path).split("\n")
    found, inside = [], False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            continue
        if not inside:
            continue
        if words[0].lower().startswith(".ends"):
            return found
        if words[0].startswith("+"):
            if not found:
                raise ItsyError(f"{path}:{number}: a continuation line before any element of .subckt {name}")
            found[-1] = (found[-1][0], found[-1][1] + [word for word in [words[0][1:], *words[1:]] if word])
        else:
            found.append((number, words))
    raise ItsyError(f"{path}: no .subckt {name} with its .ends")


def subcircuit_nodes(path, name):
    """The nets of .subckt NAME in a SPICE file that are no ports, in lower case as ngspice names them."""
    ports = {port.lower() for port in subcircuit_ports(path, name)}
    found = {}
    for _, words in subcircuit_statements(path, name):
        kind = words[0][0].lower()
        if kind in "xm":
            plain = [word for word in words[1:] if "=" not in word]
            nets = plain[:-1]
        elif kind in "crl":
            nets = words[1:3]
        else:
            raise ItsyError(f"{path}: cannot read the nets of {words[0]} in .subckt {name}")
        found |= dict.fromkeys(net.lower() for net in nets if net.lower() not in ports and net != "0")
    return list(found)


def run(deck, error_lines=True):
    """(standard output, CPU s) of a deck run in batch in its own folder, its output kept in ngspice.log and
    ngspice.err. A non-zero exit or a transient stopped at its point limit fails the run, and so does an error line
    unless the deck's own measures may fail and its caller reads what they give."""
    deck = Path(deck)
    folder = deck.parent
    write_spiceinit(folder)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    with open(folder / "ngspice.log", "w") as out, open(folder / "ngspice.err", "w") as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=out, stderr=err)
        except FileNotFoundError:
            raise ItsyError("ngspice is not on PATH") from None
        code, cpu = reap(process)
    stdout = (folder / "ngspice.log").read_text(errors="replace")
    stderr = (folder / "ngspice.err").read_text(errors="replace")
    if code != 0:
        raise ItsyError(f"{deck}: ngspice ended with exit code {code}; see {folder / 'ngspice.err'}")
    lines = (stdout + "\n" + stderr).split("\n")
    if stopped := [count for count in map(over_limit, lines) if count is not None]:
        raise ItsyError(f"{deck}: a transient ran past its limit of {stopped[0]} time points")
    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if errors and error_lines:
        raise ItsyError(f"{deck}: ngspice reported {errors[0]!r}" + f" and {len(errors) - 1} more errors" * (len(errors) > 1))
    return stdout, cpu


def parse(text, expected, source="ngspice output"):
    """{mark: {name: value}} from output in which each block starts with a line 'ITSY mark' and holds lines
    'name = value', and the whole ends with 'ITSY done'. expected is {mark: names}, and every block must
    give each of its names once, as a number."""
    found, current, ended = {}, None, False
    for number, line in enumerate(text.split("\n"), 1):
        line = line.strip()
        where = f"{source}:{number}"
        if line.startswith("ITSY "):
            mark = line[5:].strip()
            if mark == "done":
                ended, current = True, None
            elif mark not in expected or mark in found:
                raise ItsyError(f"{where}: unexpected block {mark!r}")
            else:
                current = found[mark] = {}
            continue
        if current is None:
            continue
        if line.endswith("failed!"):
            raise ItsyError(f"{where}: a measure failed in block {mark}: {line[:160]}")
        match = VALUE_LINE.match(line)
        if not match or match[1].lower() not in expected[mark]:
            continue
        key = match[1].lower()
        if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
            raise ItsyError(f"{where}: {key} in block {mark} is {match[2]!r}, not a number")
        if key in current:
            raise ItsyError(f"{where}: {key} is given twice in block {mark}")
        current[key] = float(match[2])
    if not ended:
        raise ItsyError(f"{source}: the output stops before its end mark")
    for mark, names in expected.items():
        if mark not in found:
            raise ItsyError(f"{source}: block {mark} is missing")
        if missing := [name for name in names if name not in found[mark]]:
            raise ItsyError(f"{source}: block {mark} has no {', '.join(missing)}")
    return found


MEASURE_FAILED = re.compile(r"^(?:Error: measure\s+(\w+)\b|\s*meas\s+\w+\s+(\w+)\s.*failed!$)", re.I)
NOT_AVAILABLE = re.compile(r"vector (\S+) is not available", re.I)


class Session:
    """One interactive ngspice process on a deck with no .control block. Commands go in as blocks, each closed
    by 'echo ITSY mark', and every command and line of output is kept in the folder, so that the run can be
    repeated with ngspice -p deck.sp < commands.sp."""

    def __init__(self, deck):
        self.deck = Path(deck)
        self.folder = self.deck.parent
        write_spiceinit(self.folder)
        self.commands = open(self.folder / "commands.sp", "w")
        self.log = open(self.folder / "ngspice.log", "w")
        self.lines = queue.Queue()
        environment = os.environ | {"SPICE_USERINIT_DIR": str(self.folder)}
        try:
            self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.folder, env=environment, text=True, errors="replace",
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        except FileNotFoundError:
            raise ItsyError("ngspice is not on PATH") from None
        threading.Thread(target=self._read, daemon=True).start()
        self.blocks = 0
        self.cpu = None  # s, once closed

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close(error[0] is None)

    def ask(self, commands, names, may_fail=()):
        """{name: value} printed by the commands as 'name = value'. A measure named in may_fail that fails gives None,
        and any other error, or a transient stopped at its point limit, fails the session."""
        self.blocks += 1
        mark = f"ITSY {self.blocks}"
        text = "\n".join([*commands, f"echo {mark}"]) + "\n"
        self.commands.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise ItsyError(f"{self.deck}: ngspice stopped; see {self.folder / 'ngspice.log'}") from None
        found, failure = {}, None
        where = f"{self.folder / 'ngspice.log'}, block {self.blocks}"
        # The block is read to its mark even after an error, so that the session can take the next one.
        while True:
            line = self.lines.get()
            if line is None:
                raise ItsyError(f"{self.deck}: ngspice stopped in block {self.blocks}; see {self.folder / 'ngspice.log'}")
            self.log.write(line)
            line = line.strip()
            if line == mark:
                break
            if failure:
                continue
            if (count := over_limit(line)) is not None:
                failure = f"{where}: a transient ran past its limit of {count} time points"
                continue
            if failed := MEASURE_FAILED.match(line):
                name = (failed[1] or failed[2]).lower()
                if name not in may_fail:
                    failure = f"{where}: the measure {name} failed"
                found.setdefault(name, None)
                continue
            if ERROR_LINE.search(line) or (missing := NOT_AVAILABLE.search(line)) and missing[1].lower() not in may_fail:
                failure = f"{where}: ngspice reported {line!r}"
                continue
            match = VALUE_LINE.match(line)
            if not match or match[1].lower() not in names:
                continue
            key = match[1].lower()
            if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
                failure = f"{where}: {key} is {match[2]!r}, not a number"
            elif found.get(key) is not None:
                failure = f"{where}: {key} is given twice"
            else:
                found[key] = float(match[2])
        if failure:
            raise ItsyError(failure)
        if missing := [name for name in names if name not in found]:
            raise ItsyError(f"{where}: no {', '.join(missing)}")
        return found

    def close(self, check=True):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        code, self.cpu = reap(self.process)
        while (line := self.lines.get()) is not None:
            self.log.write(line)
        self.commands.close()
        self.log.close()
        if check and code != 0:
            raise ItsyError(f"{self.deck}: ngspice ended with exit code {code}; see {self.folder / 'ngspice.log'}")
