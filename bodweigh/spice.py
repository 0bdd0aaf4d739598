import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from pathlib import Path

# A hung ngspice ends the step as an error, never as a result. Its iterations are bounded by its own limits (itl1,
# itl4, gmin and source steps), but a run that stops answering offers no count, so a time bounds the process.
TIMEOUT_SECONDS = 600

# the ngspice runs in flight, so that a stopped step leaves none behind
_RUNS = set()
_RUNS_LOCK = threading.Lock()
_STOPPING = threading.Event()


class SpiceError(Exception):
    pass


def stop_runs():
    _STOPPING.set()
    with _RUNS_LOCK:
        for run in _RUNS:
            run.kill()


class Stopped(Exception):
    pass


# the exit status of each stop
STOPS = {signal.SIGTERM: 143, signal.SIGHUP: 129, signal.SIGINT: 130}


@contextmanager
def stops_raised():
    """Within the block a stop ends the ngspice runs in flight and raises Stopped in the main thread; a signal that
    the caller ignores stays ignored."""
    def stop(number, frame):
        stop_runs()
        raise Stopped(signal.Signals(number).name)

    previous = {}
    if threading.current_thread() is threading.main_thread():
        previous = {number: signal.signal(number, stop) for number in STOPS
                    if signal.getsignal(number) is not signal.SIG_IGN}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def stop_status(error):
    """The name and exit status of the stop that error stands for, once the runs in flight are ended."""
    stop_runs()
    name = str(error) if isinstance(error, Stopped) else "SIGINT"
    return name, STOPS[getattr(signal, name)]


def start():
    """Clears an earlier stop before a step starts its runs."""
    _STOPPING.clear()


@contextmanager
def kept(folder):
    """A fresh folder beside folder for the runs of one step, which takes folder's place only when the step ends
    without an error or a stop, so that a failed step leaves the runs of the last good one in place."""
    folder = Path(folder)
    partial, old = (folder.with_name(f".{folder.name}.{suffix}") for suffix in ("partial", "old"))
    for stale in (partial, old):
        if stale.exists():
            shutil.rmtree(stale)
    partial.mkdir(parents=True)
    try:
        yield partial
    except BaseException:
        shutil.rmtree(partial, ignore_errors=True)
        raise
    with stops_held():
        if folder.exists():
            folder.rename(old)
        partial.rename(folder)
    shutil.rmtree(old, ignore_errors=True)


def model_library(kit, error=SpiceError):
    library = Path(os.path.expandvars(kit.models["library"]))
    if "$" in str(library) or not library.is_file():
        raise error(f"kit {kit.name}: model file {library} is missing")
    return library


def lib_line(kit, process, mismatch=False, error=SpiceError):
    section = kit.models["mismatch_section" if mismatch else "section"].format(process=process)
    return f".lib {model_library(kit, error)} {section}"


def run(kit, folder, name, deck, error=SpiceError):
    """Runs deck as folder/name in a fresh folder with one thread and returns ngspice's output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = ["set num_threads=1", "set ng_nomodcheck",
            *(os.path.expandvars(line) for line in kit.models.get("init", []))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / name).write_text(deck, encoding="utf-8")
    if _STOPPING.is_set():
        raise error("the step was stopped")
    try:
        # a netlist of stray bytes comes back in ngspice's own messages, so bytes that are not UTF-8 are replaced
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise error("ngspice is not installed") from None
    with _RUNS_LOCK:
        _RUNS.add(process)
    try:
        output, _ = process.communicate(timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise error(f"ngspice timed out on {folder / name}") from None
    finally:
        with _RUNS_LOCK:
            _RUNS.discard(process)
    (folder / (Path(name).stem + ".out")).write_text(output, encoding="utf-8")
    trouble = [line for line in output.split("\n")
               if line.lower().startswith(("error", "fatal")) or "could not find" in line.lower()]
    if process.returncode != 0 or trouble:
        raise error(f"ngspice failed on {folder / name}: {'; '.join(trouble[:3]) or f'exit {process.returncode}'}")
    return output


def read_table(path, columns, error=SpiceError):
    """The rows of a wrdata file with its header line, which must hold columns finite numbers each."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise error(f"ngspice wrote no {path}")
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as problem:
        raise error(f"{path} can't be read: {problem}") from None
    if rows.shape[1] != columns:
        raise error(f"{path} holds {rows.shape[1]} columns, not {columns}")
    if not np.all(np.isfinite(rows)):
        raise error(f"{path} holds values that are not finite")
    return rows


# signoff gives no count of its progress, so a hung extraction can only be caught by the clock
EXTRACT_SECONDS = 600
# signoff ends its own magic and netgen runs on SIGTERM, and is killed if it has not ended by then
EXTRACT_STOP_SECONDS = 30
STOP_SIGNALS = {signal.SIGINT, signal.SIGTERM, signal.SIGHUP}


@contextmanager
def stops_held():
    """Holds SIGINT, SIGTERM and SIGHUP back in this thread until the block ends, so that a stop can't fall between
    renames that belong together; a held stop is taken as the block ends."""
    held = signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, held)


def _failure(output, code):
    """The line of signoff's output that says what failed, else its last line."""
    said = [" ".join(line.split()) for line in output.split("\n") if line.strip()]
    failed = [line for line in said if line.startswith(("FAIL", "ERROR", "error"))]
    if failed:
        return failed[0]
    return said[-1] if said else f"exit {code}"


# polls of an ended extraction's session, 0.01 s apart, for its last process to go
SESSION_POLLS = 500


def _session(leader):
    """The live processes of the session that leader leads, from /proc."""
    found = []
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            fields = Path(f"/proc/{entry}/stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if fields[0] != "Z" and int(fields[3]) == leader:
            found.append(int(entry))
    return found


def _end_session(process):
    """Ends signoff and every process of its session. signoff ends its magic runs on SIGTERM, but each runs in a
    process group of its own and may outlive signoff by a moment, so whatever is left of the session is killed and
    waited for by a count of polls."""
    # wait, not communicate: a run that outlives signoff holds its output pipe open
    process.terminate()
    try:
        process.wait(timeout=EXTRACT_STOP_SECONDS)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
    process.stdout.close()
    for _ in range(SESSION_POLLS):
        left = _session(process.pid)
        if not left:
            return
        for member in left:
            try:
                os.kill(member, signal.SIGKILL)
            except ProcessLookupError:
                pass
        time.sleep(0.01)


def extract(kit, cells, folder, root, error):
    """{cell: path} of the cells of the kit's weight configuration extracted by signoff from the built layouts into
    folder. signoff writes into a fresh folder beside them, and the netlists and its work folder extract/ are
    replaced only once every cell is extracted, so a failed or stopped extraction leaves the earlier ones. The
    caller must not run two into one folder at once."""
    folder = Path(folder).resolve()
    netlists = {cell: folder / f"{cell}.spice" for cell in cells}
    partial = folder / ".extract.partial"
    if partial.exists():
        shutil.rmtree(partial)
    partial.mkdir(parents=True)

    # signoff's benches call python3, which must be this environment's
    path = f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}"
    command = ["signoff", "extract", f"signoff/weight_{kit.name}.toml", *cells, "-j", "1",
               "--out", str(partial / "extract"), "--to", str(partial)]
    try:
        try:
            process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True, env={**os.environ, "PATH": path}, start_new_session=True)
        except FileNotFoundError:
            raise error("signoff is not installed, so bw_weight can't be extracted") from None
        try:
            output, _ = process.communicate(timeout=EXTRACT_SECONDS)
        except BaseException as problem:
            _end_session(process)
            if isinstance(problem, subprocess.TimeoutExpired):
                raise error(f"signoff extract did not finish {', '.join(cells)} within {EXTRACT_SECONDS} s") from None
            raise
        made = {cell: partial / f"{cell}.spice" for cell in cells}
        if process.returncode != 0:
            raise error(f"signoff extract of {', '.join(cells)} on {kit.name} failed: "
                        f"{_failure(output, process.returncode)}")
        missing = [cell for cell, made_path in made.items() if not made_path.is_file() or not made_path.stat().st_size]
        if missing:
            raise error(f"signoff extract on {kit.name} wrote no netlist of {', '.join(missing)}")

        with stops_held():
            for cell, made_path in made.items():
                os.replace(made_path, netlists[cell])
            work = folder / "extract"
            if work.exists():
                shutil.rmtree(work)
            if (partial / "extract").is_dir():
                (partial / "extract").rename(work)
    finally:
        shutil.rmtree(partial, ignore_errors=True)
    return netlists
