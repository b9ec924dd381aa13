import math
from dataclasses import dataclass

WAKE_LIMIT = 0.3          # VDD, the limit of the wake_CELL, entry and wake_chain rows
THICK = "sg13_hv_pmos"
TIE_PCT = 1.0
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
CORNERS = (TYPICAL, SLOW)


class ChoiceError(Exception):
    pass


@dataclass(frozen=True)
class Choice:
    chosen: str
    least_standby: str
    taking_part: tuple[str, ...]
    left_out: dict            # point -> reason


def figure(records: dict, name: str, corner: str, key: str) -> float:
    try:
        value = records[name]["corners"][corner][key]
    except (KeyError, TypeError):
        raise ChoiceError(f"{name}: no {key} at {corner}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ChoiceError(f"{name}: {key} at {corner} is '{value}', not a figure")
    return float(value)


def product(records: dict, name: str) -> float:
    """Energy of one DATA-NULL cycle times the A to X rise and fall, typical corner (fJ ns)."""
    energy = figure(records, name, TYPICAL, "total_fj")
    delay = figure(records, name, TYPICAL, "rise_ps") + figure(records, name, TYPICAL, "fall_ps")
    if energy <= 0 or delay <= 0:
        raise ChoiceError(f"{name}: energy {energy} fJ and delay {delay} ps must both be positive")
    return energy * delay * 1e-3


def standby(records: dict, name: str) -> float:
    return figure(records, name, SLOW, "asleep_pa")


def left_out(records: dict, name: str) -> str | None:
    """Why a point takes no part, or None: drawn clean, and within the wake, entry and chain limits."""
    record = records[name]
    if not record.get("drawn", False):
        return "not drawn, schematic figures only"
    failed = [check for check in ("drc", "lvs") if record.get(check) != "pass"]
    if failed:
        return f"failed {' and '.join(failed)}"
    over = []
    for key, what in (("wake_peak", "wake peak"), ("entry_peak", "entry peak"), ("chain_peak", "chain peak")):
        peaks = {corner: figure(records, name, corner, key) for corner in CORNERS}
        over += [f"{what} {peaks[corner]:.3f} VDD at {corner}" for corner in CORNERS if peaks[corner] > WAKE_LIMIT]
    flips = {corner: figure(records, name, corner, "chain_flips") for corner in CORNERS}
    over += [f"{flips[corner]:.0f} receiver flips at {corner}" for corner in CORNERS if flips[corner] > 0]
    if over:
        return f"{', '.join(over)}, over {WAKE_LIMIT} VDD or a flip"
    return None


def choose(records: dict) -> Choice:
    """The least energy-delay product among the points that take part, and the least-standby point.

    The library's cells keep an sg13_lv_pmos header, so a thick-oxide point is a study row only and is
    refused here rather than left out quietly.
    """
    if not records:
        raise ChoiceError("no point to choose from")
    thick = [name for name, record in records.items() if record.get("header_model") == THICK]
    if thick:
        raise ChoiceError(f"{', '.join(thick)}: a {THICK} header is a study point, not offered to the choice")
    unknown = [name for name, record in records.items() if not record.get("header_model")]
    if unknown:
        raise ChoiceError(f"{', '.join(unknown)}: no header model")
    reasons = {name: left_out(records, name) for name in records}
    taking_part = [name for name, reason in reasons.items() if reason is None]
    if not taking_part:
        raise ChoiceError("no point passed drc, lvs and the wake limit at both corners")

    products = {name: product(records, name) for name in taking_part}
    least = min(products.values())
    equal = [name for name in taking_part if products[name] <= least * (1 + TIE_PCT / 100)]
    chosen = min(equal, key=lambda name: (standby(records, name), products[name], name))
    quietest = min(taking_part, key=lambda name: (standby(records, name), products[name], name))
    return Choice(chosen, quietest, tuple(taking_part),
                  {name: reason for name, reason in reasons.items() if reason is not None})
