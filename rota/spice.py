import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import threading

KIT = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"
NGSPICE = "ngspice"
CORNER_LIBRARIES = ("cornerMOShv.lib", "cornerMOSlv.lib")
DIODE_LIBRARY = "cornerDIO.lib"
KIT_IO_NETLIST = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
CPU_FILE = "cpu_seconds.txt"

# ngspice reports most faults on stdout and still exits 0, so the log is scanned
ERROR_LINES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"^\s*meas\b.*\bfailed!", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    # A malformed instance line is only a warning and the device is dropped
    re.compile(r"is not a valid .* line, ignored", re.IGNORECASE),
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.()#:]*)\s*=\s*(.*?)\s*$")
MEASURE_VALUE = re.compile(rf"({NUMBER})((?:\s+\w+=\s*{NUMBER})*)")


class SpiceError(Exception):
    pass


class SpiceTimeout(SpiceError):
    pass


def pdk_root():
    return pathlib.Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def ngspice_folder():
    return pdk_root() / KIT / "libs.tech" / "ngspice"


# CORNERS

def lib_line(library, section):
    path = ngspice_folder() / "models" / library
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from error
    if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"{library} has no section {section}")
    return f".lib {library} {section}\n"


def corner_lib_lines(corner):
    return "".join(lib_line(library, f"mos_{corner}") for library in CORNER_LIBRARIES)


def kit_io_netlist(kit=KIT):
    return pdk_root() / kit / KIT_IO_NETLIST


# The kit's IO cells also hold antenna and ESD diodes
def kit_io_lines(corner, kit=KIT):
    netlist = kit_io_netlist(kit)
    if not netlist.is_file():
        raise SpiceError(f"kit IO netlist {netlist} does not exist")
    return corner_lib_lines(corner) + lib_line(DIODE_LIBRARY, f"dio_{corner}") + f".include {netlist}\n"


# RUN

def run(deck_text, folder, timeout_s=600):
    program = shutil.which(NGSPICE)
    if program is None:
        raise SpiceError(f"{NGSPICE} is not on PATH")

    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck_text)

    # Without num_threads ngspice 45 starts two threads, and the runs share the cores
    spiceinit = ngspice_folder() / ".spiceinit"
    try:
        kit_init = spiceinit.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {spiceinit}: {error}") from error
    (folder / ".spiceinit").write_text(kit_init.rstrip("\n") + "\nset num_threads=1\nset rndseed=1\n")

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))
    log_path = folder / "ngspice.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            [program, "-b", "deck.sp"],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=log,
            stderr=subprocess.STDOUT,
            start_new_session=True,
        )
        # wait4 gives the run's own CPU time, which the budget counts. The
        # timer kills the whole group, since a deck may start shell commands.
        expired = threading.Event()

        def expire():
            expired.set()
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass

        timer = threading.Timer(timeout_s, expire)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        code = os.waitstatus_to_exitcode(status)
        process.returncode = code
    if expired.is_set() and code == -signal.SIGKILL:
        raise SpiceTimeout(f"ngspice in {folder} timed out after {timeout_s} s")
    (folder / CPU_FILE).write_text(f"{usage.ru_utime + usage.ru_stime:.3f}\n")
    output = log_path.read_text(errors="replace")

    if code != 0:
        raise SpiceError(f"ngspice in {folder} exited with {code}:\n{tail(output)}")
    errors = [line.strip() for line in output.splitlines() if any(pattern.search(line) for pattern in ERROR_LINES)]
    if errors:
        raise SpiceError(f"ngspice in {folder} reported errors:\n" + "\n".join(errors))
    return output


# CPU seconds of the ngspice run in folder, user and system
def cpu_seconds(folder):
    path = pathlib.Path(folder) / CPU_FILE
    try:
        return float(path.read_text())
    except (OSError, ValueError) as error:
        raise SpiceError(f"no CPU time in {path}: {error}") from None


def tail(text, count=20):
    return "\n".join(text.splitlines()[-count:])


# NETLISTS

def statements(text, error=SpiceError):
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise error("the netlist opens with a continuation line")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


# MEASURES

def measures(text):
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = MEASURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value = MEASURE_VALUE.fullmatch(rest)
        if not value or not math.isfinite(float(value.group(1))):
            raise SpiceError(f"line {number}: {name} has a garbled value {rest!r}")
        values[name] = float(value.group(1))
    if not values:
        raise SpiceError("ngspice output holds no 'name = number' line")
    return values


def require(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError("ngspice output lacks " + ", ".join(missing))
    return {name: values[name] for name in names}
