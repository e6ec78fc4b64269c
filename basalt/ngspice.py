import concurrent.futures
import dataclasses
import os
import re
import subprocess
from pathlib import Path

from .template import ROOT, BasaltError, load_toml

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TROUBLE = re.compile(r"(?im)^.*(error|could not find|cannot|failed).*$")
LIMITS = ROOT / "signoff" / "hb.limits.toml"

# a hang guard only: no run of these benches comes near it, and reaching it fails the run
HANG_SECONDS = 1800

# ngspice goes on after some of these, so they are looked for in its output
MODEL_ERRORS = (
    "could not find include file",
    "could not find library file",
    "can't find model",
    "unable to find definition of model",
    "unknown model type",
    "no such file or directory",
)


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def corners(path=LIMITS):
    table = {}
    for entry in load_toml(path).get("corner", []):
        try:
            table[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as error:
            raise BasaltError(f"a corner of {shown(path)} lacks {error.args[0]}") from None
    if not table:
        raise BasaltError(f"{shown(path)} has no [[corner]] table")
    return table


def selected(names=None, path=LIMITS):
    """The corners of `names` in their order, once each, or every corner of the table when names is empty."""
    table = corners(path)
    unknown = [name for name in names or () if name not in table]
    if unknown:
        raise BasaltError(f"corner {', '.join(unknown)} is not in the specification's corner table {shown(path)} ({', '.join(table)})")
    return [table[name] for name in dict.fromkeys(names)] if names else list(table.values())


def corner(name, path=LIMITS):
    return selected([name], path)[0]


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def models_folder(folder=None):
    # resolve the folder, because ngspice runs in the run folder and reads the .lib line from there
    return (Path(folder) if folder else kit_root() / "libs.tech" / "ngspice" / "models").resolve()


def library(folder=None):
    path = models_folder(folder) / "cornerMOSlv.lib"
    if not path.is_file():
        raise BasaltError(f"the model file {path} is missing")
    return path


def model_lines(corner, folder=None):
    return [f".lib {library(folder)} mos_{corner.process}", f".temp {corner.temp:g}"]


def check_kit(corners, folder=None):
    """Fail before any run when a file of the kit is missing or a corner's process has no section in the corner library."""
    # kit files
    path = library(folder)
    spiceinit()
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    if not osdi.is_file():
        raise BasaltError(f"the model file {osdi} is missing")

    # corner sections
    sections = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            sections.add(words[1].lower())
    for corner in corners:
        if f"mos_{corner.process}" not in sections:
            raise BasaltError(f"corner {corner.name}: process {corner.process} has no section mos_{corner.process} in {path}")


def spiceinit():
    kit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise BasaltError(f"the kit's {kit} is missing")

    # ngspice starts two threads a run otherwise, and a full pool then runs several times slower
    return kit.read_text() + "\nset num_threads=1\n"


def run(folder, deck, include, expected, hang_seconds=HANG_SECONDS):
    """Run one deck in its own folder beside its corner.inc and .spiceinit, and return its `name = value` figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "corner.inc").write_text("\n".join(include) + "\n")
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit_root().parent), "SPICE_USERINIT_DIR": str(folder)}
    try:
        result = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=hang_seconds)
    except FileNotFoundError:
        raise BasaltError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BasaltError(f"{folder}: ngspice hung for {hang_seconds} s") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    found = figures(result.stdout + result.stderr, expected, folder)
    if result.returncode != 0:
        raise BasaltError(f"{folder}: ngspice exited with {result.returncode} (see ngspice.log there)")
    return found


def figures(text, expected, where):
    """The `name = value` lines of a run. Every expected figure must appear once with a number and nothing after it."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        value = match[2].strip() if match else ""
        if not value or match[1] not in expected:
            continue
        if not NUMBER.fullmatch(value):
            raise BasaltError(f"{where}: cannot read the value of {match[1]} in '{line.strip()[:80]}'")
        if match[1] in found:
            raise BasaltError(f"{where}: {match[1]} is printed twice")
        found[match[1]] = float(value)
    missing = [name for name in expected if name not in found]

    unread = [line for line in text.splitlines() if any(error in line.lower() for error in MODEL_ERRORS)]
    if unread:
        raise BasaltError(f"{where}: ngspice could not read a model file: {unread[0].strip()}")
    trouble = TROUBLE.search(text)
    if trouble:
        gave = f"; ngspice gave no value for {', '.join(missing)}" if missing else ""
        raise BasaltError(f"{where}: ngspice reports '{trouble[0].strip()[:120]}'{gave}")
    if missing:
        raise BasaltError(f"{where}: ngspice gave no value for {', '.join(missing)}")
    return found


def cores():
    """The cores that this process may run on, which taskset or a container's CPU set can hold below the machine's."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def workers(jobs=None):
    return max(1, min(jobs or cores(), cores()))


def pool(jobs=None):
    return concurrent.futures.ThreadPoolExecutor(max_workers=workers(jobs))
