import dataclasses
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "template" / "sg13g2_row.toml"
DEFAULT_KIT = "ihp-sg13g2"

GRID_UM = 0.005  # manufacturing grid
DBU_UM = 0.001  # 1 nm database unit
LIMIT_UM = 50.0  # anything larger is a length written in nm
SYMMETRIES = {"X", "Y", "R90"}

# Keys ending in one of these must be strictly positive; other *_um keys are edges.
POSITIVE_SUFFIXES = ("width_um", "height_um", "pitch_um", "overhang_um", "length_um")
NEGATIVE_KEYS = {"psd.tie_bottom_um"}  # edge below the VSS rail centre


class TemplateError(Exception):
    pass


# RECORDS

@dataclass(frozen=True)
class Site:
    name: str
    width_um: float
    height_um: float
    symmetry: str


@dataclass(frozen=True)
class Rails:
    layer: str
    width_um: float


@dataclass(frozen=True)
class Ties:
    activ_height_um: float
    contact_pitch_um: float
    contact_offset_um: float


@dataclass(frozen=True)
class NWell:
    bottom_um: float
    top_um: float
    overhang_um: float


@dataclass(frozen=True)
class PSD:
    tie_bottom_um: float
    tie_top_um: float
    pmos_bottom_um: float
    pmos_top_um: float
    overhang_um: float


@dataclass(frozen=True)
class Devices:
    nmos: str
    pmos: str
    gate_length_um: float
    nmos_bottom_um: float
    nmos_top_max_um: float
    pmos_top_um: float
    pmos_bottom_min_um: float


@dataclass(frozen=True)
class ThickOxide:
    pmos_bottom_um: float
    pmos_top_um: float
    box_bottom_um: float
    box_top_um: float
    box_margin_um: float


@dataclass(frozen=True)
class Grid:
    column_pitch_um: float
    first_column_um: float
    row_pitch_um: float
    first_row_um: float
    rows: int


@dataclass(frozen=True)
class Row:
    kit: str
    dbu_um: float
    site: Site
    rails: Rails
    ties: Ties
    nwell: NWell
    psd: PSD
    devices: Devices
    grid: Grid
    thick_oxide: ThickOxide
    layers: dict[str, tuple[int, int]] = field(hash=False)
    path: Path = field(default=DEFAULT_PATH, compare=False)

    def dbu(self, value_um: float) -> int:
        return round(value_um / self.dbu_um)

    def sites(self, width_um: float) -> int:
        if isinstance(width_um, bool) or not isinstance(width_um, (int, float)):
            raise TemplateError(f"{self.path}: cell width must be a number, got {width_um!r}")
        width = self.dbu(width_um)
        pitch = self.dbu(self.site.width_um)
        if width <= 0 or width % pitch:
            raise TemplateError(
                f"{self.path}: cell width {width_um} um is not a whole number of "
                f"{self.site.width_um} um sites (site.width_um)"
            )
        return width // pitch


SECTIONS = {
    "site": Site,
    "rails": Rails,
    "ties": Ties,
    "nwell": NWell,
    "psd": PSD,
    "devices": Devices,
    "grid": Grid,
    "thick_oxide": ThickOxide,
}
TOP_KEYS = {"kit": str, "dbu_um": float}


# LOADING

def load(path: str | Path | None = None, kit: str = DEFAULT_KIT) -> Row:
    path = Path(path) if path is not None else DEFAULT_PATH

    def fail(key: str, problem: str) -> TemplateError:
        return TemplateError(f"{path}: {key} {problem}")

    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise TemplateError(f"{path}: template file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not valid TOML ({error})") from None

    expected = set(TOP_KEYS) | set(SECTIONS) | {"layers"}
    check_keys(data, expected, "", fail)

    # Scalars
    for key, kind in TOP_KEYS.items():
        check_value(data[key], key, kind, fail)
    if data["kit"] != kit:
        raise fail("kit", f"is {data['kit']!r}, but the template was loaded for {kit!r}")
    if not math.isclose(data["dbu_um"], DBU_UM):
        raise fail("dbu_um", f"must be {DBU_UM} (1 nm), got {data['dbu_um']}")

    # Sections
    records = {}
    for section, record in SECTIONS.items():
        table = data[section]
        if not isinstance(table, dict):
            raise fail(section, "must be a table")
        names = [item.name for item in dataclasses.fields(record)]
        check_keys(table, set(names), section + ".", fail)
        for item in dataclasses.fields(record):
            check_value(table[item.name], f"{section}.{item.name}", item.type, fail)
        records[section] = record(**{name: table[name] for name in names})

    layers = read_layers(data["layers"], fail)
    row = Row(kit=data["kit"], dbu_um=data["dbu_um"], layers=layers, path=path, **records)
    check_row(row, fail)
    return row


def check_keys(table: dict, expected: set[str], prefix: str, fail) -> None:
    # Report unknown keys first, because a misspelt key also shows up as a missing one.
    for key in table:
        if key not in expected:
            raise fail(prefix + key, "is not a known key")
    for key in sorted(expected):
        if key not in table:
            raise fail(prefix + key, "is missing")


def check_value(value, key: str, kind, fail) -> None:
    if kind is str:
        if not isinstance(value, str):
            raise fail(key, f"must be a string, got {value!r}")
        return

    # Bool is a subclass of int in Python, so reject it explicitly.
    if isinstance(value, bool):
        raise fail(key, f"must be a number, got {value!r}")
    if kind is int:
        if not isinstance(value, int):
            raise fail(key, f"must be an integer, got {value!r}")
        if value <= 0:
            raise fail(key, f"must be > 0, got {value}")
        return
    if not isinstance(value, (int, float)):
        raise fail(key, f"must be a number, got {value!r}")
    if not key.endswith("_um") or key == "dbu_um":
        return

    # Lengths
    if abs(value) > LIMIT_UM:
        raise fail(key, f"is {value} um, larger than {LIMIT_UM} um (a length in nm?)")
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise fail(key, f"is {value} um, not on the {GRID_UM} um grid")
    if key.endswith(POSITIVE_SUFFIXES):
        if value <= 0:
            raise fail(key, f"must be > 0, got {value}")
    elif key in NEGATIVE_KEYS:
        if value >= 0:
            raise fail(key, f"must be < 0, got {value}")
    elif value < 0:
        raise fail(key, f"must be >= 0, got {value}")


def read_layers(table, fail) -> dict[str, tuple[int, int]]:
    if not isinstance(table, dict):
        raise fail("layers", "must be a table")
    layers = {}
    for name, value in table.items():
        pair_ok = (
            isinstance(value, list)
            and len(value) == 2
            and all(isinstance(number, int) and not isinstance(number, bool) for number in value)
            and all(number >= 0 for number in value)
        )
        if not pair_ok:
            raise fail(f"layers.{name}", f"must be [layer, datatype], two integers >= 0, got {value!r}")
        layers[name] = (value[0], value[1])
    return layers


def check_row(row: Row, fail) -> None:
    if row.dbu(row.rails.width_um) >= row.dbu(row.site.height_um):
        raise fail(
            "rails.width_um",
            f"is {row.rails.width_um} um, must be smaller than site.height_um {row.site.height_um} um",
        )
    if row.dbu(row.ties.contact_pitch_um) != row.dbu(row.site.width_um):
        raise fail(
            "ties.contact_pitch_um",
            f"is {row.ties.contact_pitch_um} um, must equal site.width_um {row.site.width_um} um",
        )
    if row.rails.layer not in row.layers:
        raise fail("rails.layer", f"names {row.rails.layer!r}, which is not in [layers]")
    if not set(row.site.symmetry.split()) <= SYMMETRIES or not row.site.symmetry.strip():
        raise fail("site.symmetry", f"must be made of X, Y and R90, got {row.site.symmetry!r}")
