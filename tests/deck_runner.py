import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
MIXER_INCLUDE = ".include $ROOT/spice/culvert_mixer.spice"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# typical corner, included file by file as the sign-off tool does
HEADER = """* stand-in run at tt
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {m}/continuous/parameters_fet_tt.spice
.include {m}/continuous/parameters_res_nom.spice
.include {m}/continuous/parameters_cap_nom.spice
.include {m}/continuous/models_global.spice
.include {m}/continuous/models_fet.spice
.include {m}/continuous/models_resistors.spice
.include {m}/continuous/models_capacitors.spice
.temp 27
.param vdd=1.8 vdd_final=1.8
"""

DEFAULTS = {
    "standin_gain": 7.962,
    "standin_mux_factor": 1.0,
    "standin_offset": 0.0,
    "standin_iref": 10e-6,
    "standin_tau": 1e-9,
    "standin_isupply": 100e-6,
}


# the settings of the sign-off tool's runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def ngspice(deck):
    """ngspice in batch on a deck, with its own start-up file beside the deck and HOME on that folder, so that
    no start-up file of the caller's is read."""
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = {name: value for name, value in os.environ.items() if not name.startswith("XDG_")}
    environment["HOME"] = str(folder)
    return subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                          text=True)


def run_bench(deck, mixer="standin_mixer.spice", fails=False, **params):
    """Run a bench deck on the stand-in mixer and return every figure it printed, with ngspice's output. With
    fails, ngspice must exit non-zero."""
    values = dict(DEFAULTS, **params)
    text = (ROOT / "benches" / deck).read_text()
    if MIXER_INCLUDE not in text:
        raise ValueError(f"{deck} does not include the mixer as expected")
    text = text.replace(MIXER_INCLUDE, f".include {CASES / mixer}")
    text = text.replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    settings = ".param " + " ".join(f"{name}={value!r}" for name, value in values.items())
    deck_text = "\n".join([title, HEADER.format(m=MODELS), settings, body])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text(deck_text)
        result = ngspice(path)
    if (result.returncode != 0) != fails:
        outcome = "exited 0" if fails else "failed"
        raise RuntimeError(f"ngspice {outcome} on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, result.stdout + result.stderr
