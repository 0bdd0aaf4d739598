import os
import subprocess
import time
from pathlib import Path

from bodweigh import fit

ROOT = Path(__file__).resolve().parents[1]

# A guard against a hung process only, far beyond the longest step that a test runs on two cores (a signoff
# simulation of minutes). A process that stops answering offers no count to wait on, so this one stays in seconds.
HANG_SECONDS = 1800
# polls of a started process for its first run, 0.05 s apart
POLLS = 12000


def first_run(process, folder, pattern):
    """Whether a file matching pattern appeared under folder before process ended, polled a fixed number of times."""
    for _ in range(POLLS):
        if any(Path(folder).glob(pattern)) or process.poll() is not None:
            break
        time.sleep(0.05)
    return any(Path(folder).glob(pattern))


def run_bench(kit, corner, deck, cells, folder, extra_control=""):
    """Run a bench deck on schematic netlists with the kit's models at one corner, as signoff would."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / deck).read_text().split("\n")
    library = fit.model_library(kit)
    body = [lines[0], f".lib {library} {kit.models['section'].format(process=corner['process'])}", f".temp {corner['temp']}"]
    body += [f".include {path}" for path in cells]
    for line in lines[1:]:
        word = line.strip().lower()
        if word == ".control":
            body.append(f".param vdd={corner['vdd']}")
        if word == ".endc" and extra_control:
            body.append(extra_control)
        body.append(line)
    init = ["set num_threads=1", "set ng_nomodcheck", *(os.path.expandvars(line) for line in kit.models.get("init", []))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "bench.sp").write_text("\n".join(body))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=HANG_SECONDS)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise RuntimeError(f"ngspice failed in {folder}: {(done.stdout + done.stderr)[-2000:]}")
    return done.stdout


def refusal_problems(output, errors, says):
    """What keeps a command's output from being a refusal: one line on stderr, without a traceback, that says says,
    and nothing on stdout."""
    problems = []
    if errors.count("\n") != 1 or not errors.endswith("\n") or "Traceback" in errors:
        problems.append(f"stderr is not one line: {errors!r}")
    if says not in errors:
        problems.append(f"stderr {errors!r} does not say {says!r}")
    if output:
        problems.append(f"stdout is not empty: {output!r}")
    return problems


def without_labels(path, name=None):
    """Removes the labels of a GDS's top cell, every one or those that read name."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and name in (None, shape.text.string):
                top.shapes(index).erase(shape)
    layout.write(str(path))


def with_empty_top(path):
    """Adds a second, empty top cell to a GDS."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("bw_empty")
    layout.write(str(path))
