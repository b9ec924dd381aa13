import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from thstudy import cdl
from thstudy.benches import leakage, netlist, wake
from thstudy.benches.setting import BenchError, Setting, peak, standalone
from thstudy.characterise import corners, logic, measure, run

SUPPLY, GROUND = "VDD", "VSS"
OPTIONS = run.LEAKAGE_OPTIONS
# Transients take reltol=1e-4 as well, because with the default ns with the keeper ended a long
# sleep 3 mV below its operating point.
TRANSIENT_OPTIONS = f"{run.LEAKAGE_OPTIONS} {run.TIMING_OPTIONS}"
PARALLEL = 2             # ngspice processes at a time
LOW_SHARE = 0.1          # X counts as at a rail within this share of VDD

# LONG SLEEP TRANSIENT
# Without the keeper, ns at typ_1p20V_25C climbs from about 0.4 V after SLEEP rises to within 1 mV
# of its operating point in about 100 us (th22m_1) and 200 us (th23m_1), so the hold is 1 ms.
SLEEP_AT_S = 1e-9
HOLD_S = 1e-3
STEPS = 1000
SAMPLES_S = (1e-6, 1e-5, 1e-4)

# WAKE FROM DATA AND NULL WAVEFRONT
WAKE_AT_S = 1e-9
DATA_HOLD_S = 2e-9       # awake in DATA, from the SLEEP edge to the inputs' fall
TAIL_S = 2e-9
WAKE_STEP_S = 1e-12
LOAD_PF = corners.LOADS_PF[0]
LIBERTY = Path("views/lib")    # its lightest input pin loads the false-state wake, as in signoff

# LONE DEVICE
LONE_WIDTH_UM = 1.0
LONE_LENGTHS_UM = (0.13, 0.5)


# ROLES BY STRUCTURE

@dataclass(frozen=True)
class Roles:
    header: cdl.Device
    keeper: cdl.Device
    source: str          # header terminal shared with the pull-up network (ns)
    storage: str         # header terminal on the output stage's gates (xb)


def only(found: list, what: str, cell: str):
    if len(found) != 1:
        names = ", ".join(device.name for device in found) or "none"
        raise BenchError(f"{cell}: exactly one {what} expected, found {names}")
    return found[0]


def roles(cell: netlist.Cell, function: logic.Function) -> Roles:
    """Header, keeper and the header's two nets, found by structure because a layout fault
    extracts without net names."""
    output, sleep = function.output, function.sleep
    if sleep is None:
        raise BenchError(f"{function.cell} has no sleep pin")
    missing = [pin for pin in function.ports if pin not in cell.ports]
    if missing:
        raise BenchError(f"{cell.name} has no port {', '.join(missing)}")
    try:
        storage = netlist.storage_net(cell, output, function.inputs)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None

    pmos = [t for t in cell.transistors if t.kind == "p"]
    header = only([t for t in pmos if t.gate == sleep and output not in (t.drain, t.source)],
                  f"header (PMOS gated by {sleep}, away from {output})", cell.name)
    if storage not in (header.drain, header.source) or header.drain == header.source:
        raise BenchError(f"{cell.name}: header {header.name} joins {header.drain} and {header.source}, "
                         f"not the storage net {storage} and another")
    source = header.source if header.drain == storage else header.drain
    if source in cell.ports:
        raise BenchError(f"{cell.name}: header {header.name} ends on the port {source}")

    pull_up = [t for t in pmos if t is not header and source in (t.drain, t.source) and t.gate in function.inputs]
    if not pull_up:
        raise BenchError(f"{cell.name}: no pull-up device gated by a data input on {source}")

    keeper = only([t for t in pmos if t.gate == output and {t.drain, t.source} == {SUPPLY, source}],
                  f"keeper (PMOS gated by {output} from {SUPPLY} to {source})", cell.name)
    return Roles(header, keeper, source, storage)


def read(path: Path, function: logic.Function) -> tuple[str, netlist.Cell, Roles]:
    try:
        text, cell = netlist.read_file(path, function.cell)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    return text, cell, roles(cell, function)


def without_keeper(text: str, cell: str, keeper: str) -> str:
    """The netlist text with the keeper's instance line, and any continuation of it, left out."""
    out, inside, dropped, skipping = [], False, 0, False
    for line in text.splitlines(keepends=True):
        if skipping and line.startswith("+"):
            continue
        skipping = False
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and words and words[0] == keeper:
            dropped += 1
            skipping = True
            continue
        out.append(line)
    if dropped != 1:
        raise BenchError(f"{cell}: {dropped} instance lines named {keeper}, exactly one expected")
    return "".join(out)


# DECKS

@dataclass(frozen=True)
class Case:
    label: str           # "with" or "without"
    setting: Setting
    ports: tuple
    node: str            # ns as the op names it


def case(label: str, corner: corners.Corner, path: Path, cell: netlist.Cell, found: Roles, folder: Path) -> Case:
    return Case(label, standalone(corner, path, folder), cell.ports, leakage.node(found.source, cell))


def deck(title: str, bench: Case, function: logic.Function, sources: list[str], control: list[str],
         options: str = OPTIONS) -> str:
    lines = [
        f"* {title}",
        f".include '{bench.setting.header.resolve()}'",
        f".include '{bench.setting.netlist.resolve()}'",
        f".option {options}",
        f"Xdut {' '.join(bench.ports)} {function.cell}",
        f"Vvdd {SUPPLY} 0 {{vdd}}",
        f"Vvss {GROUND} 0 0",
        *sources,
        ".control",
        *control,
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def steady(pin: str, level: int) -> str:
    return f"V{pin} {pin} 0 {{{level}*vdd}}"


def step(pin: str, start: int, at: float) -> str:
    end = 1 - start
    return (f"V{pin} {pin} 0 PWL(0 {{{start}*vdd}} {at:.6g} {{{start}*vdd}} "
            f"{at + run.FAST_RAMP_S:.6g} {{{end}*vdd}})")


def waveform(path: Path, columns: list[str]) -> dict:
    try:
        return measure.read_wrdata(path, columns)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def ends_by(time, stop: float, what: str):
    # ngspice may stop a rounding short of the requested end
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{what}: the transient ends at {time[-1]:.4g} s, before {stop:.4g} s")


# ASLEEP OPERATING POINT

@dataclass(frozen=True)
class Asleep:
    ns_volts: float
    supply_pa: float
    x_volts: float


def asleep(bench: Case, function: logic.Function, level: int, folder: Path) -> Asleep:
    """The long-sleep steady state with every data input at level."""
    sources = [steady(pin, level) for pin in function.inputs] + [steady(function.sleep, 1)]
    names = [f"v({bench.node})", f"v({function.output.lower()})", "i(vvdd)"]
    control = ["op", "option numdgt=15", f"print {' '.join(names)}"]
    state = "DATA" if level else "NULL"
    text = deck(f"keeper bench, {function.cell} asleep in {state}, {bench.label} keeper",
                bench, function, sources, control)
    values = leakage.printed(run.ngspice(folder, text, f"asleep_{state.lower()}"), names)
    x = values[names[1]]
    if abs(x) > LOW_SHARE * bench.setting.vdd:
        raise BenchError(f"{function.cell} asleep in {state}, {bench.label} keeper: X at {x:.4g} V, expected low")
    return Asleep(values[names[0]], -values[names[2]] * 1e12, x)


# LONG SLEEP TRANSIENT

@dataclass(frozen=True)
class Settling:
    samples: dict        # ns volts at each of SAMPLES_S after SLEEP rises
    end_volts: float     # ns volts HOLD_S after SLEEP rises


def settling(bench: Case, function: logic.Function, folder: Path) -> Settling:
    """Awake in DATA with X high, then SLEEP rises and stays."""
    sources = [steady(pin, 1) for pin in function.inputs] + [step(function.sleep, 0, SLEEP_AT_S)]
    stop = SLEEP_AT_S + HOLD_S
    columns = [f"v({bench.node})", f"v({function.output.lower()})"]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"tran {HOLD_S / STEPS:.6g} {stop:.6g}", f"wrdata settle.txt {' '.join(columns)}"]
    text = deck(f"keeper bench, {function.cell} falls asleep in DATA, {bench.label} keeper",
                bench, function, sources, control, TRANSIENT_OPTIONS)
    run.ngspice(folder, text, "settle")

    wave = waveform(folder / "settle.txt", columns)
    time, ns, x = wave["time"], wave[columns[0]], wave[columns[1]]
    what = f"{function.cell} falling asleep, {bench.label} keeper"
    ends_by(time, stop, what)
    vdd = bench.setting.vdd
    if x[0] < (1 - LOW_SHARE) * vdd:
        raise BenchError(f"{what}: X starts at {x[0]:.4g} V, expected high")
    if abs(x[-1]) > LOW_SHARE * vdd:
        raise BenchError(f"{what}: X ends at {x[-1]:.4g} V, expected low")
    samples = {at: float(np.interp(SLEEP_AT_S + at, time, ns)) for at in SAMPLES_S}
    return Settling(samples, float(ns[-1]))


# WAKE FROM DATA AND NULL WAVEFRONT

@dataclass(frozen=True)
class Wake:
    ns_null_volts: float     # when the inputs start to fall
    rise_ps: float           # SLEEP falling to X rising
    fall_ps: float           # inputs falling to X falling
    sag_volts: float         # how far X drops back below 0.9 VDD before the inputs fall
    rebound_volts: float     # how far X comes back above 0.1 VDD after its fall


def data_wake(bench: Case, function: logic.Function, folder: Path) -> Wake:
    """From the long DATA sleep's operating point, SLEEP falls and the inputs then fall together."""
    null_at = WAKE_AT_S + DATA_HOLD_S
    stop = null_at + TAIL_S
    sources = [step(function.sleep, 1, WAKE_AT_S)] + [step(pin, 1, null_at) for pin in function.inputs]
    sources.append(f"Cload {function.output} 0 {LOAD_PF}p")
    first = function.inputs[0]
    columns = [f"v({bench.node})", f"v({function.output.lower()})", f"v({function.sleep.lower()})",
               f"v({first.lower()})"]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"tran {WAKE_STEP_S:.6g} {stop:.6g}", f"wrdata wake.txt {' '.join(columns)}"]
    text = deck(f"keeper bench, {function.cell} wakes from DATA and takes NULL, {bench.label} keeper",
                bench, function, sources, control, TRANSIENT_OPTIONS)
    run.ngspice(folder, text, "wake")

    wave = waveform(folder / "wake.txt", columns)
    time, ns, x, sleep, data = (wave[name] for name in ["time", *columns])
    ends_by(time, stop, f"{function.cell} wake, {bench.label} keeper")
    vdd = bench.setting.vdd
    try:
        rise = measure.delay(time, sleep, x, vdd, driver_rising=False, output_rising=True, after=WAKE_AT_S)
        fall = measure.delay(time, data, x, vdd, driver_rising=False, output_rising=False, after=null_at)
        risen = measure.crossing(time, x, (1 - LOW_SHARE) * vdd, True, WAKE_AT_S)
        fallen = measure.crossing(time, x, LOW_SHARE * vdd, False, null_at)
    except measure.MeasureError as error:
        raise BenchError(f"{function.cell} wake, {bench.label} keeper: {error}") from None
    if risen > null_at:
        raise BenchError(f"{function.cell} wake, {bench.label} keeper: X reaches {1 - LOW_SHARE:g} VDD "
                         f"only after the inputs fall")
    sag = (1 - LOW_SHARE) * vdd + peak(time, -x, risen, null_at)
    rebound = peak(time, x, fallen, float(time[-1])) - LOW_SHARE * vdd
    return Wake(float(np.interp(null_at, time, ns)), rise * 1e12, fall * 1e12,
                max(sag, 0.0), max(rebound, 0.0))


# WAKE IN A FALSE STATE

def false_wake_peak(bench: Case, function: logic.Function, folder: Path) -> float:
    """Highest X over VDD when SLEEP falls, over every state whose set function is false and every
    slew of the grid, at the lightest input pin load of the corner's Liberty."""
    load = wake.lightest_load_pf(LIBERTY / f"thstudy_{bench.setting.corner.name}.lib")
    readings = wake.run_load(folder / "false_wake", function, bench.setting, load, wake.points(function))
    return wake.worst(function, readings)[0]


# LONE DEVICE

def lone_off_pa(corner: corners.Corner, folder: Path, lengths_um=LONE_LENGTHS_UM) -> dict:
    """Drain current of an off sg13_lv_pmos (gate, source and bulk at VDD, drain at 0) by length."""
    header = standalone(corner, folder / "none.spice", folder).header
    lines = ["* lone PMOS off current", f".include '{header.resolve()}'", f".option {OPTIONS}"]
    names = []
    for k, length in enumerate(lengths_um):
        lines += [
            f"X{k} d{k} g{k} s{k} b{k} sg13_lv_pmos w={LONE_WIDTH_UM}u l={length}u",
            f"Vd{k} d{k} 0 0",
            f"Vg{k} g{k} 0 {{vdd}}",
            f"Vs{k} s{k} 0 {{vdd}}",
            f"Vb{k} b{k} 0 {{vdd}}",
        ]
        names.append(f"i(vd{k})")
    lines += [".control", "op", "option numdgt=15", f"print {' '.join(names)}", "quit", ".endc", ".end", ""]
    values = leakage.printed(run.ngspice(folder, "\n".join(lines), "lone"), names)
    return {length: values[name] * 1e12 for length, name in zip(lengths_um, names)}


# FIGURES

def measure_case(bench: Case, function: logic.Function, folder: Path, transients: bool, waking: bool) -> dict:
    data = asleep(bench, function, 1, folder)
    null = asleep(bench, function, 0, folder)
    out = {
        "ns_volts": data.ns_volts,
        "asleep_data_pa": data.supply_pa,
        "ns_volts_null": null.ns_volts,
        "asleep_null_pa": null.supply_pa,
    }
    if transients:
        settled = settling(bench, function, folder)
        for at, volts in settled.samples.items():
            out[f"ns_volts_after_{at * 1e6:.0f}us"] = volts
        out["ns_volts_end"] = settled.end_volts
    if waking:
        moved = data_wake(bench, function, folder)
        out["data_wake_ns_volts_at_null"] = moved.ns_null_volts
        out["data_wake_x_rise_ps"] = moved.rise_ps
        out["data_wake_x_sag_volts"] = moved.sag_volts
        out["null_wavefront_x_fall_ps"] = moved.fall_ps
        out["null_wavefront_x_rebound_volts"] = moved.rebound_volts
        out["false_wake_peak_fraction"] = false_wake_peak(bench, function, folder)
    return out


def compare(path: Path, function: logic.Function, corner: corners.Corner, folder: Path,
            transients: bool = True, waking: bool = False) -> dict:
    """Every figure with and without the keeper at one corner, keyed name_with and name_without."""
    text, cell, found = read(path, function)
    removed = folder / "without" / f"{function.cell}.spice"
    removed.parent.mkdir(parents=True, exist_ok=True)
    removed.write_text(without_keeper(text, function.cell, found.keeper.name))
    benches = [case("with", corner, path, cell, found, folder / "with"),
               case("without", corner, removed, cell, found, folder / "without")]

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = [pool.submit(measure_case, bench, function, bench.setting.folder, transients, waking)
                for bench in benches]
        results = [job.result() for job in jobs]

    out = {}
    for name in results[0]:
        for bench, values in zip(benches, results):
            out[f"{name}_{bench.label}"] = values[name]
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="keeper", description="ns and VDD leakage of a sleep-gated cell asleep, with and without its keeper")
    parser.add_argument("netlist", nargs="?", type=Path)
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--logic-cell", help="cell folder under cells/ for the set function (default CELL)")
    parser.add_argument("--corner", action="append", choices=sorted(corners.CORNERS),
                        help="one corner (repeatable, default every corner)")
    parser.add_argument("--wake", action="store_true",
                        help="also wake from DATA and take the NULL wavefront, and wake in every false state")
    parser.add_argument("--lone", action="store_true", help="off current of a lone PMOS instead")
    args = parser.parse_args(argv)
    chosen = [corners.CORNERS[name] for name in (args.corner or corners.CORNERS)]
    if not args.lone and (args.netlist is None or args.cell is None):
        parser.error("NETLIST and CELL are needed unless --lone is given")

    lines = []
    try:
        if args.lone:
            folder = run.fresh_folder("keeper", "lone")
            for corner in chosen:
                for length, current in lone_off_pa(corner, folder / corner.name).items():
                    lines.append(f"lone_off_pa_w{LONE_WIDTH_UM:g}u_l{length:g}u_{corner.name} = {current:.6g}")
        else:
            function = logic.load(Path("cells") / (args.logic_cell or args.cell))
            function = replace(function, cell=args.cell)
            folder = run.fresh_folder("keeper", args.cell)
            for corner in chosen:
                figures = compare(args.netlist, function, corner, folder / corner.name, waking=args.wake)
                lines += [f"{name}_{corner.name} = {value:.6g}" for name, value in figures.items()]
    except (BenchError, logic.LogicError, measure.MeasureError, netlist.NetlistError, run.SimulationError) as error:
        print(f"keeper: {error}", file=sys.stderr)
        return 1

    run.done(folder)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
