"""ngspice runs on the kit's models, one thread each."""
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

MODEL_FILES = ("MOSlv", "MOShv", "RES", "CAP", "HBT", "DIO")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")


class SpiceError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root, "ihp-sg13g2").is_dir():
        raise SpiceError(f"no ihp-sg13g2 kit under {root} (set PDK_ROOT)")
    return Path(root)


def model_lines(corner):
    """The .lib lines that signoff also uses for this corner."""
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    sections = {
        "MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}",
        "RES": f"res_{corner.res}", "CAP": f"cap_{corner.cap}", "HBT": "hbt_typ",
        "DIO": f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {folder}/corner{name}.lib {sections[name]}" for name in MODEL_FILES]
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def header(corner):
    lines = model_lines(corner)
    # the pads' operating point needs more than ngspice's default 100 Newton iterations
    lines += [".option seed=1 itl1=500", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".param vddio={corner.vddio:g}"]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError("the kit has no compiled OSDI models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", limit_steps=None):
    """Run one deck in its own folder; return stdout. Fails on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, env=env,
        capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    bad = bad_lines(log)
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit code {result.returncode}"
        raise SpiceError(f"ngspice failed on {deck}: {detail}")
    return log


def bad_lines(log):
    return [line for line in log.splitlines()
            if re.search(r"\b(error|fatal|aborted|timestep too small|singular matrix)\b", line, re.I)
            and "ngspice-" not in line]


def code_lines(text):
    return [line for line in text.splitlines() if not line.lstrip().startswith("*")]


def run_again(deck_text, folder, name="run"):
    """run(), or the log that an earlier clean run of the same deck left in folder.

    Comment lines do not count, so that a study can be rerun after its deck's comments change.
    """
    deck, log = Path(folder) / f"{name}.sp", Path(folder) / f"{name}.out"
    if deck.is_file() and log.is_file() and code_lines(deck.read_text()) == code_lines(deck_text):
        text = log.read_text()
        if not bad_lines(text) and "ngspice-" in text and " done" in text:
            return text
    return run(deck_text, folder, name)


def frozen_copies(sources, work):
    """.include lines for copies of the netlists in a folder named by their contents, and that name.

    A long study then runs every deck on the same cells while the design moves on.
    """
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise SpiceError(f"no netlist {', '.join(missing)}")
    digest = hashlib.sha256(b"".join(Path(path).read_bytes() for path in sources)).hexdigest()[:12]
    copies = Path(work).resolve() / f"cells_{digest}"
    copies.mkdir(parents=True, exist_ok=True)
    for path in sources:
        shutil.copyfile(path, copies / Path(path).name)
    return "".join(f".include {copies / Path(path).name}\n" for path in sources), digest


def figures(log):
    """name = value lines printed by a deck."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found
