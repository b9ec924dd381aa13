import json
import math
import os
from pathlib import Path

TECH_JSON = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

# rule names of the design-rule manual that the generator draws to
NAMES = (
    "Act_b", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d", "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e",
    "V1_a", "V1_b", "V1_c", "V1_c1", "Mn_a", "Mn_b", "Mn_c", "Mn_c1",
)


class RulesError(Exception):
    pass


def load(pdk_root=None, names=NAMES) -> dict:
    """Rule values of the kit in nm (areas in nm2), read by rule name."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RulesError("PDK_ROOT is not set, so the kit's rule values cannot be read")
    path = Path(root) / TECH_JSON
    try:
        params = json.loads(path.read_text())["techParams"]
    except FileNotFoundError:
        raise RulesError(f"{path}: no such file; is PDK_ROOT the kit's root?") from None
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise RulesError(f"{path}: cannot read techParams ({error})") from None
    if not isinstance(params, dict):
        raise RulesError(f"{path}: techParams is not a table")

    values = {}
    for name in names:
        if name not in params:
            raise RulesError(f"{path}: rule {name} is missing")
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RulesError(f"{path}: rule {name} is {value!r}, not a positive number")
        scale = 1e6 if name.endswith("_d") and name.startswith("M") else 1e3
        values[name] = round(value * scale)
    return values
