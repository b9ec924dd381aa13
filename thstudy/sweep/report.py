import csv
import io
import json
import math
from pathlib import Path

from thstudy.sweep import choice

COMMAND = "make sweep (python3 -m thstudy.sweep)"
FIGURES = (
    ("rise_ps", "A to X rise (ps)", "{:.1f}"),
    ("fall_ps", "A to X fall (ps)", "{:.1f}"),
    ("wake_ps", "SLEEP fall to X rise (ps)", "{:.1f}"),
    ("sleep_ps", "SLEEP rise to X fall (ps)", "{:.1f}"),
    ("total_fj", "cycle energy (fJ)", "{:.2f}"),
    ("sleep_fj", "SLEEP part (fJ)", "{:.2f}"),
    ("asleep_pa", "NULL asleep (pA)", "{:.2f}"),
    ("awake_pa", "NULL awake (pA)", "{:.2f}"),
    ("wake_peak", "wake peak (VDD)", "{:.3f}"),
    ("entry_peak", "entry peak (VDD)", "{:.3f}"),
    ("chain_peak", "chain peak (VDD)", "{:.3f}"),
    ("chain_flips", "receiver flips", "{:.0f}"),
    ("max_capacitance_pf", "X max_capacitance (pF)", "{:.4f}"),
    ("delay_ps", "SLEEP fall to sd fall (ps)", "{:.1f}"),
)
SHORT = {"typ_1p20V_25C": "typ", "slow_1p08V_125C": "slow"}


class ReportError(Exception):
    pass


# SIGNOFF'S VERDICTS

def verdicts(path: Path, names: list[str]) -> dict:
    """drc and lvs of each named cell: 'pass', or the first failing item's text."""
    if not path.is_file():
        raise ReportError(f"{path}: no signoff report")
    try:
        checks = json.loads(path.read_text())["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: cannot read the checks ({error})") from None
    found = {}
    for name in names:
        found[name] = {}
        for check in ("drc", "lvs"):
            if check not in checks or not isinstance(checks[check], dict):
                raise ReportError(f"{path}: no {check} check")
            items = [item for item in checks[check].get("items", [])
                     if item.get("name") == name or str(item.get("name", "")).startswith(name + "/")]
            if not items:
                raise ReportError(f"{path}: {check} has no item for {name}")
            failed = [item for item in items if item.get("status") != "pass"]
            found[name][check] = "pass" if not failed else \
                f"{failed[0].get('status')}: {str(failed[0].get('text', '')).splitlines()[0][:200]}"
    return found


# TABLE

def value(record: dict, corner: str, key: str):
    figure = record.get("corners", {}).get(corner, {}).get(key)
    return figure if isinstance(figure, (int, float)) and math.isfinite(figure) else None


def rows(records: dict) -> list[dict]:
    out = []
    for name, record in records.items():
        row = {"point": name, "header": record.get("label", ""), "drawn": "yes" if record.get("drawn") else "no",
               "drc": record.get("drc", ""), "lvs": record.get("lvs", ""), "area_um2": record.get("area_um2"),
               "devices": record.get("devices")}
        for corner, short in SHORT.items():
            for key, _, _ in FIGURES:
                row[f"{key}_{short}"] = value(record, corner, key)
        try:
            row["edp_fj_ns"] = choice.product(records, name)
        except choice.ChoiceError:
            row["edp_fj_ns"] = None
        out.append(row)
    return out


def csv_text(table: list[dict], seconds: float) -> str:
    buffer = io.StringIO()
    buffer.write(f"# written by {COMMAND} in {seconds / 60:.1f} min; figures on extracted netlists "
                 "unless drawn is no\n")
    writer = csv.DictWriter(buffer, fieldnames=list(table[0]), lineterminator="\n")
    writer.writeheader()
    for row in table:
        writer.writerow({key: ("" if item is None else f"{item:.6g}" if isinstance(item, float) else item)
                         for key, item in row.items()})
    return buffer.getvalue()


def read_csv(path: Path) -> list[dict]:
    if not path.is_file():
        raise ReportError(f"{path}: no sweep table")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table or "point" not in table[0]:
        raise ReportError(f"{path}: no sweep rows")
    return table


def markdown(table: list[dict], picked: choice.Choice, title: str) -> str:
    def cell(item, pattern="{:.2f}"):
        return "" if item is None else pattern.format(item)

    lines = [f"<!-- written by {COMMAND} -->", "", f"{title}", "",
             "| Point | Design | Devices | Area (um2) | Corner | Rise (ps) | Fall (ps) | SLEEP to X fall, rise (ps) "
             "| Energy (fJ) | SLEEP part (fJ) | Asleep (pA) | Awake (pA) | Wake peak (VDD) | Entry peak (VDD) "
             "| Chain peak (VDD) | Flips | X max_capacitance (pF) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in table:
        for short in SHORT.values():
            name = f"`{row['point']}`" + ("" if row["drawn"] == "yes" else " (schematic)")
            lines.append(" | ".join([
                "", name, row["header"], cell(row["devices"], "{:d}"), cell(row["area_um2"]), short,
                cell(row[f"rise_ps_{short}"], "{:.0f}"), cell(row[f"fall_ps_{short}"], "{:.0f}"),
                f"{cell(row[f'sleep_ps_{short}'], '{:.0f}')}, {cell(row[f'wake_ps_{short}'], '{:.0f}')}",
                cell(row[f"total_fj_{short}"]), cell(row[f"sleep_fj_{short}"]),
                cell(row[f"asleep_pa_{short}"]), cell(row[f"awake_pa_{short}"]),
                cell(row[f"wake_peak_{short}"], "{:.3f}"), cell(row[f"entry_peak_{short}"], "{:.3f}"),
                cell(row[f"chain_peak_{short}"], "{:.3f}"), cell(row[f"chain_flips_{short}"], "{:.0f}"),
                cell(row[f"max_capacitance_pf_{short}"], "{:.4f}"), ""]).strip())
    lines += ["", f"Chosen: `{picked.chosen}`. Least standby: `{picked.least_standby}`."]
    for name, reason in picked.left_out.items():
        lines.append(f"- `{name}` takes no part: {reason}.")
    return "\n".join(lines) + "\n"


# PLOTS

def svg(figure, path: Path) -> None:
    import matplotlib
    matplotlib.rcParams["svg.hashsalt"] = "thstudy"
    matplotlib.rcParams["svg.fonttype"] = "none"
    buffer = io.StringIO()
    figure.savefig(buffer, format="svg", metadata={"Date": None, "Creator": None})
    text = buffer.getvalue()
    head, _, rest = text.partition("\n")
    path.write_text(f"{head}\n<!-- written by {COMMAND} -->\n{rest}")


def plots(table: list[dict], folder: Path, prefix: str, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawn = [row for row in table if row["drawn"] == "yes" and row["rise_ps_typ"] is not None]
    figure, axes = plt.subplots(figsize=(5, 3.6))
    for row in drawn:
        over = any((row[f"{key}_{short}"] or 0) > choice.WAKE_LIMIT for short in SHORT.values()
                   for key in ("wake_peak", "entry_peak", "chain_peak"))
        axes.plot(row["rise_ps_typ"], row["asleep_pa_slow"], "x" if over else "o", color="k")
        axes.annotate(row["point"], (row["rise_ps_typ"], row["asleep_pa_slow"]), fontsize=7,
                      xytext=(3, 3), textcoords="offset points")
    axes.set_xlabel("A to X rise, typical (ps)")
    axes.set_ylabel("VDD current asleep in NULL, slow (pA)")
    axes.set_title(f"{title}: x marks a wake, entry or chain peak over 0.3 VDD", fontsize=9)
    figure.tight_layout()
    svg(figure, folder / f"{prefix}_leakage_delay.svg")
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(5, 3.6))
    names = [row["point"] for row in table if row["wake_peak_typ"] is not None]
    for offset, short in ((-0.2, "typ"), (0.2, "slow")):
        values = [row[f"wake_peak_{short}"] for row in table if row["wake_peak_typ"] is not None]
        axes.bar([index + offset for index in range(len(names))], values, width=0.4, label=short)
    axes.axhline(choice.WAKE_LIMIT, color="k", linewidth=0.8)
    axes.set_xticks(range(len(names)), names, rotation=45, ha="right", fontsize=7)
    axes.set_ylabel("wake peak (VDD)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    svg(figure, folder / f"{prefix}_wake.svg")
    plt.close(figure)


def keeper_text(kept: dict, lone: dict) -> str:
    lines = [f"# written by {COMMAND}; extracted netlists, the keeper's line dropped for 'without'",
             "cell,corner,figure,with,without"]
    for (cell, corner), figures in kept.items():
        names = [name[:-len("_with")] for name in figures if name.endswith("_with")]
        for name in names:
            lines.append(f"{cell},{corner},{name},{figures[name + '_with']:.6g},{figures[name + '_without']:.6g}")
    for corner, currents in lone.items():
        for length, current in currents.items():
            lines.append(f"lone sg13_lv_pmos W 1 um L {length:g} um,{corner},off_pa,{current:.6g},")
    return "\n".join(lines) + "\n"


def write(records: dict, header: choice.Choice, stage: dict, final: choice.Choice, pair: dict, folder: Path,
          seconds: float, kept: dict, lone: dict) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    header_table = rows({**records, **pair})
    (folder / "header.csv").write_text(csv_text(header_table, seconds))
    (folder / "header.md").write_text(markdown(header_table, header, "Header points, with th22m_1 at the chosen "
                                                                     "points of both rounds."))
    plots(header_table, folder, "header", "Header sweep")
    stage_table = rows({**{name: records[name] for name in (header.chosen,)}, **stage})
    (folder / "stage.csv").write_text(csv_text(stage_table, seconds))
    (folder / "stage.md").write_text(markdown(stage_table, final, f"Output-stage points at the chosen header "
                                                                 f"`{header.chosen}`; the choice is over every "
                                                                 "sg13_lv_pmos point of both rounds."))
    plots(stage_table, folder, "stage", "Output-stage sweep")
    (folder / "keeper.csv").write_text(keeper_text(kept, lone))
