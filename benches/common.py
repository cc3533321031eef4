"""Shared plumbing of the command benches: the corner's header and netlist, ngspice runs, the measurement tool."""
import contextlib
import fcntl
import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "tools" / "build" / "measure"

# The loop bench is the longest chain of runs that wait for each other, so it runs at the normal priority and
# every other bench below it, which shortens a run of all benches on a loaded machine. It changes no result.
NICENESS = 10

# Every ngspice run of every bench takes a slot first, one a core, so the benches of a whole run never put more
# ngspice processes on the machine than it has cores. With every bench at once the load stood near 20, and
# eight copies of one deck at once took 3% more processor time than one alone, twenty copies 23% more. A run of
# the loop bench (NICENESS 0) holds the waiting file shared while it waits, and the others take no slot then.
SLOTS = ROOT / "build" / "ngspice-slots"
SLOT_POLL = 0.2           # seconds between tries while every slot is taken

# A log line of any of these kinds voids the run, even where ngspice exits 0.
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"^Undefined parameter|is not a valid .* line, ignored", re.M)


RUN_MINUTES = {}          # processor minutes of each ngspice run, by (folder, name)
RUN_LIST_LOCK = threading.Lock()


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run this bench through signoff")
    return value


def corner():
    """The corner's conditions, as signoff hands them to a command bench."""
    return {
        "name": env("SIGNOFF_CORNER"),
        "vdd": float(env("SIGNOFF_VDD")),
        "temp": float(env("SIGNOFF_TEMP")),
        "rscale": float(env("SIGNOFF_RSCALE")),
        "cscale": float(env("SIGNOFF_CSCALE")),
        "wire": float(env("SIGNOFF_WIRE")),
    }


def workdir():
    folder = Path(env("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def spice_environment(folder):
    """signoff's start-up file where it gave one, else our own with the BSIM-CMG model and one thread."""
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        pdk = env("PDK_ROOT")
        # written under a name of this thread's own and then renamed, since parallel runs can share a folder
        partial = folder / f".spiceinit.{threading.get_ident()}"
        partial.write_text(
            f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        os.replace(partial, folder / ".spiceinit")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def deck_head(title, header=None):
    """Title line and the corner's header and cells, as includes; header replaces the corner's own header file.
    clkwire scales the wire loads of the clock path alone (delay cells, D2S, phase buffers and their routes); it
    is 1 unless a run sets it, as the doubled-wire rerun does with --at clkwire=2, which puts it in the header."""
    head = f"* {title}\n.include {header or env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"
    if not os.environ.get("SIGNOFF_CLKWIRE"):
        head += ".param clkwire=1\n"
    return head


def header_at(name, temp=None, vdd=None):
    """A copy of the corner's header in the bench's folder with its temperature or supply changed, for a point
    away from the corner's own; returns its path."""
    original = env("SIGNOFF_HEADER")
    text = open(original).read()
    if temp is not None:
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
        if count != 1:
            raise BenchError(f"{original} has {count} .temp lines, not one")
    if vdd is not None:
        text, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text, flags=re.M)
        if count != 1:
            raise BenchError(f"{original} has {count} vdd lines, not one")
    path = workdir() / f"{name}.spice"
    path.write_text(f"* {name}: {original} at" + (f" {temp:g} C" if temp is not None else "") +
                    (f" {vdd:g} V" if vdd is not None else "") + "\n" + text)
    return str(path)


def include(cell):
    """A level above the leaf cells (ring, core), included from the bench's own deck."""
    return f".include {ROOT / 'circuits' / (cell + '.sp')}\n"


def priority_waiting(waiting):
    """True while a run of the loop bench waits for a slot."""
    try:
        fcntl.flock(waiting, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        return True
    fcntl.flock(waiting, fcntl.LOCK_UN)
    return False


@contextlib.contextmanager
def slot():
    """One of the machine's ngspice slots, held until the block ends. The locks go with the process, so a bench
    that is killed leaves no slot taken."""
    SLOTS.mkdir(parents=True, exist_ok=True)
    first = NICENESS == 0
    with open(SLOTS / "waiting", "a+") as waiting:
        if first:
            fcntl.flock(waiting, fcntl.LOCK_SH)
        held = None
        while held is None:
            if first or not priority_waiting(waiting):
                for index in range(len(os.sched_getaffinity(0))):
                    handle = open(SLOTS / f"slot{index}", "a+")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    held = handle
                    break
            if held is None:
                time.sleep(SLOT_POLL)
        if first:
            fcntl.flock(waiting, fcntl.LOCK_UN)
    try:
        yield
    finally:
        held.close()


def ngspice(deck_text, name, minutes=60, subfolder=None):
    """Run one deck in the bench's folder, or in a subfolder of it for a parallel worker, and return its log.
    Any error or abort raises BenchError."""
    folder = workdir()
    if subfolder:
        folder = folder / subfolder
        folder.mkdir(exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)

    # waited for with wait4, so the run's own processor time is known even while other runs go alongside
    with slot():
        process = subprocess.Popen(["nice", "-n", str(NICENESS), "ngspice", "-b", str(deck)], cwd=folder,
                                   env=spice_environment(folder), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        timed_out = not timer.is_alive()
        timer.cancel()
        process.stdout.close()
    process.returncode = os.waitstatus_to_exitcode(status)
    RUN_MINUTES[(str(folder), name)] = (usage.ru_utime + usage.ru_stime) / 60
    with RUN_LIST_LOCK, open(workdir() / "run_minutes.txt", "a") as listing:
        listing.write(f"{folder.relative_to(workdir()) if folder != workdir() else '.'} {name} "
                      f"{RUN_MINUTES[(str(folder), name)]:.3f}\n")
    if timed_out:
        raise BenchError(f"ngspice run {name} had not finished after {minutes} minutes")
    log.write_text(output)
    found = FATAL.search(output)
    if process.returncode != 0 or found:
        what = found.group(0).strip() if found else f"exit code {process.returncode}"
        raise BenchError(f"ngspice run {name} failed ({what}); see {log}")
    return output


def run_minutes(name, subfolder=None):
    """Processor minutes of one finished ngspice run of this bench, by its name and subfolder."""
    folder = workdir() / subfolder if subfolder else workdir()
    key = (str(folder), name)
    if key not in RUN_MINUTES:
        raise BenchError(f"no ngspice run {name} was made in {folder}")
    return RUN_MINUTES[key]


def measure(*args):
    """Run the measurement tool and return its lines as {name: value} (one value each) or raise."""
    if not MEASURE.exists():
        raise BenchError(f"{MEASURE} is missing; build it with make tools")
    done = subprocess.run([str(MEASURE), *map(str, args)], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        raise BenchError(f"measure {' '.join(map(str, args))} failed: {done.stderr.strip()}")
    return done.stdout


def values(text):
    """The 'name = number' lines of a tool's output, as floats."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def withhold(figures, reason):
    """Figures that a bench leaves out, with the reason, so their rows fail and say why."""
    print(f"not given: {figures}, because {reason}", file=sys.stderr, flush=True)


def core_minutes():
    """Processor time of this bench and every process it waited for, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(benches):
    """Dispatch on the first argument; a failure prints its reason and exits non-zero. Either way the bench's
    cost in core-minutes is printed last, for the README's budget table."""
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: bench.py {{{'|'.join(benches)}}}")
    try:
        benches[sys.argv[1]]()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        report("core_minutes", core_minutes(), 3)
