import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SKY130_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def run_bench(deck, cells, folder, corner="tt", temp=27, extra_control=""):
    """Run a bench deck on schematic netlists with the kit's models, as signoff would at one corner."""
    lines = (ROOT / deck).read_text().split("\n")
    body = [lines[0], f".lib {SKY130_MODELS} {corner}", f".temp {temp}"]
    body += [f".include {path}" for path in cells]
    for line in lines[1:]:
        if line.strip().lower() == ".endc" and extra_control:
            body.append(extra_control)
        body.append(line)
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "bench.sp").write_text("\n".join(body))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed: {done.stderr[-2000:]}")
    return done.stdout
