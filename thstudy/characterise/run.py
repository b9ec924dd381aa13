import contextlib
import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from thstudy.characterise import corners as grid
from thstudy.characterise.corners import Corner

# preamble edges use the fastest slew of the grid
FAST_RAMP_S = grid.SLEWS_NS[0] * 1e-9 / (grid.SLEW_UPPER - grid.SLEW_LOWER)

# Each phase lasts long enough for the weakest output to settle at the slow corner: 1 ns plus
# the load through 150 kOhm. A run whose X has not settled fails rather than being read early.
SETTLE_S = 1e-9
SETTLE_OHMS = 150e3

# Leakage runs: the defaults (1e-12) are of the order of a cell's leakage at 25 C. With abstol at
# 1e-18 the direct solution of th24comp_1 held low with A high did not converge at the slow corner,
# and gmin stepping settled on the other stable state; 1e-15 A is a millionth of the cell currents.
LEAKAGE_OPTIONS = "gmin=1e-18 abstol=1e-15"
TIMING_OPTIONS = "reltol=1e-4"
# The largest time step is the run's length over STEPS. Against a step of 1 ps, delays moved
# by 0.1% and slews by 0.3% at most over the grid's extremes, at a thirtieth of the run time.
STEPS = 1000
ERROR = re.compile(r"^(Error|ERROR)\b|\berror:|Timestep too small|singular matrix", re.MULTILINE)


class SimulationError(Exception):
    pass


# RUN FOLDERS

CHECKOUT = Path(__file__).resolve().parents[2]


def runs_root(checkout: Path = CHECKOUT) -> Path:
    """One folder per checkout, outside the tree, because signoff copies the tree into each fault's copy."""
    if os.environ.get("THSTUDY_RUNS"):
        return Path(os.environ["THSTUDY_RUNS"])
    path = str(checkout.resolve())
    digest = hashlib.sha1(path.encode()).hexdigest()[:8]
    readable = re.sub(r"[^A-Za-z0-9_.]+", "-", path).strip("-")[-48:]
    return Path(tempfile.gettempdir()) / f"thstudy-runs-{readable}-{digest}"


def fresh_folder(*parts: str) -> Path:
    folder = runs_root().joinpath(*parts)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def kept() -> bool:
    return os.environ.get("THSTUDY_KEEP_RUNS", "") not in ("", "0")


def done(folder: Path) -> None:
    """Removes a run's folder once its figures are read; a failed run keeps it for its log."""
    if not kept():
        shutil.rmtree(folder, ignore_errors=True)


def prune() -> None:
    """Removes the empty folders that finished runs leave under the checkout's root."""
    root = runs_root()
    if not root.is_dir():
        return
    for folder, _, _ in os.walk(root, topdown=False):
        with contextlib.suppress(OSError):
            os.rmdir(folder)


def workers() -> int:
    return len(os.sched_getaffinity(0))


def pool(count: int | None = None) -> ThreadPoolExecutor:
    return ThreadPoolExecutor(max_workers=count or workers())


def ngspice(folder: Path, deck: str, name: str = "deck") -> str:
    """Runs one deck in batch mode, on one thread; returns the log."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in grid.osdi()))
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode}")
    found = ERROR.search(log)
    if found:
        line = log[found.start():].splitlines()[0]
        raise SimulationError(f"{folder}: ngspice reported '{line.strip()}'")
    return log


# DECKS

@dataclass(frozen=True)
class Point:
    slew_ns: float
    load_pf: float
    longer: int = 1          # tail multiplier, raised for an output that settles slower than the estimate

    @property
    def ramp_s(self) -> float:
        return self.slew_ns * 1e-9 / (grid.SLEW_UPPER - grid.SLEW_LOWER)

    @property
    def tail_s(self) -> float:
        return self.longer * (SETTLE_S + self.load_pf * 1e-12 * SETTLE_OHMS)


@dataclass(frozen=True)
class Schedule:
    gap: float          # length of each preamble phase
    ramp: float         # full swing of the measured edge
    edge: float         # start of the measured edge
    stop: float


def schedule(point: Point, steps: int) -> Schedule:
    gap = point.tail_s + FAST_RAMP_S
    edge = (steps + 1) * gap
    return Schedule(gap, point.ramp_s, edge, edge + point.ramp_s + point.tail_s)


def header(title: str, netlist: Path, corner: Corner, options: str) -> list[str]:
    return [
        f"* {title}",
        f".lib '{grid.models()}' {corner.section}",
        f".include '{netlist.resolve()}'",
        f".temp {corner.temp}",
        f".option {options}",
    ]


def instance(ports, cell: str) -> str:
    return f"Xdut {' '.join(ports)} {cell}"


def pwl(pin: str, steps: list, measured: str | None, edge: str | None, vdd: str = "vdd",
        start: int = 0) -> str:
    """A source whose pin starts at a level and moves at preamble step k (time k*gap, fast ramp) and at
    the measured edge."""
    points = [f"0 {{{start}*{vdd}}}" if start else "0 0"]
    level = start
    for k, (name, target) in enumerate(steps, 1):
        if name != pin:
            continue
        points.append(f"{{{k}*gap}} {{{level}*{vdd}}}")
        points.append(f"{{{k}*gap+{FAST_RAMP_S:.6g}}} {{{target}*{vdd}}}")
        level = target
    if pin == measured:
        target = 1 if edge == "rise" else 0
        if target == level:
            raise ValueError(f"the measured {edge} of {pin} starts at the level it ends")
        k = len(steps) + 1
        points.append(f"{{{k}*gap}} {{{level}*{vdd}}}")
        points.append(f"{{{k}*gap+ramp}} {{{target}*{vdd}}}")
    return f"V{pin} {pin} 0 PWL({' '.join(points)})"


def arc_deck(title: str, netlist: Path, cell: str, ports, inputs, output: str, corner: Corner,
             steps: list, pin: str, edge: str, points: list[Point], start: dict | None = None) -> str:
    """The run starts from the operating point of the start levels (every pin low by default)."""
    lines = header(title, netlist, corner, TIMING_OPTIONS)
    lines += [
        f".param vdd={corner.vdd} gap=1n ramp=100p cload=1f",
        instance(ports, cell),
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
    ]
    start = start or {}
    lines += [pwl(name, steps, pin, edge, start=start.get(name, 0)) for name in inputs]
    lines += [f"Cload {output} 0 {{cload}}"]
    vectors = f"v({pin}) v({output}) i(vvdd) i(v{pin})"
    lines += [f".save {vectors}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for index, point in enumerate(points):
        plan = schedule(point, len(steps))
        lines += [
            f"alterparam gap={plan.gap:.6g}",
            f"alterparam ramp={plan.ramp:.6g}",
            f"alterparam cload={point.load_pf * 1e-12:.6g}",
            "reset",
            f"tran {plan.stop / STEPS:.4g} {plan.stop:.6g}",
            f"wrdata point{index}.txt {vectors}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(title: str, netlist: Path, cell: str, ports, inputs, output: str, corner: Corner,
                 levels: dict, stored: int | None) -> str:
    lines = header(title, netlist, corner, LEAKAGE_OPTIONS)
    lines += [f".param vdd={corner.vdd}", instance(ports, cell), "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    lines += [f"V{name} {name} 0 {{{levels[name]}*vdd}}" for name in inputs]
    if stored is not None:
        lines.append(f".nodeset v({output})={{{stored}*vdd}}")
    lines += [".control", "op", "let supply = -i(vvdd)", "echo \"supply_current = $&supply\""]
    for name in inputs:
        lines += [f"let drawn = -i(v{name})", f"echo \"input_current_{name} = $&drawn\""]
    lines += [f"let stored = v({output})", "echo \"output_volts = $&stored\"", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def printed(log: str, name: str) -> float:
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"'{name}' printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"'{name} = {found[0]}' is no number") from None
