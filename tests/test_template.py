import pytest

from thstudy import template
from thstudy.template import TemplateError


def variant(tmp_path, start, new):
    """Copy the real template with the one line that starts with `start` replaced (None deletes it)."""
    lines = template.DEFAULT_PATH.read_text().splitlines()
    hits = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(hits) == 1, f"{start!r} matches {len(hits)} lines"
    if new is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = new
    path = tmp_path / "row.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def fails(path, key, kit="ihp-sg13g2"):
    with pytest.raises(TemplateError) as caught:
        template.load(path, kit=kit)
    message = str(caught.value)
    assert str(path) in message
    assert key in message
    return message


# COMMITTED TEMPLATE

def test_plan_numbers():
    row = template.load()
    assert row.kit == "ihp-sg13g2"
    assert (row.site.name, row.site.width_um, row.site.height_um) == ("CoreSite", 0.48, 3.78)
    assert row.rails.width_um == 0.44
    assert (row.nwell.bottom_um, row.nwell.top_um) == (1.75, 4.17)
    assert (row.psd.tie_bottom_um, row.psd.tie_top_um) == (-0.18, 0.18)
    assert (row.psd.pmos_bottom_um, row.psd.pmos_top_um) == (1.76, 3.60)
    assert row.layers["Metal1_pin"] == (8, 2)
    assert row.dbu(row.site.height_um) == 3780


def test_whole_sites():
    row = template.load()
    assert row.sites(3.84) == 8
    for width in (3.845, 3.835, 0.0):
        with pytest.raises(TemplateError, match="site"):
            row.sites(width)


# LIMITS JUST INSIDE

@pytest.mark.parametrize("start, new", [
    ("first_column_um", "first_column_um = 0.0"),
    ("top_um", "top_um = 50.0"),
    ("width_um = 0.44", "width_um = 3.775"),
    ("tie_bottom_um", "tie_bottom_um = -0.005"),
])
def test_still_loads(tmp_path, start, new):
    template.load(variant(tmp_path, start, new))


# LIMITS JUST PAST

@pytest.mark.parametrize("start, new, key", [
    ("symmetry", None, "site.symmetry"),
    ("first_row_um", "first_rows_um = 0.63", "grid.first_rows_um"),
    ("[site]", "[site", "TOML"),
    ("height_um = 3.78", 'height_um = "3.78"', "site.height_um"),
    ("rows", "rows = true", "grid.rows"),
    ("rows", "rows = 11.0", "grid.rows"),
    ("rows", "rows = 0", "grid.rows"),
    ("nmos =", "nmos = 1", "devices.nmos"),
    ("width_um = 0.48", "width_um = 0.0", "site.width_um"),
    ("width_um = 0.48", "width_um = -0.005", "site.width_um"),
    ("overhang_um = 0.24", "overhang_um = 0.0", "nwell.overhang_um"),
    ("row_pitch_um", "row_pitch_um = 0.0", "grid.row_pitch_um"),
    ("gate_length_um", "gate_length_um = 0.0", "devices.gate_length_um"),
    ("tie_bottom_um", "tie_bottom_um = 0.0", "psd.tie_bottom_um"),
    ("first_row_um", "first_row_um = -0.005", "grid.first_row_um"),
    ("top_um", "top_um = 50.005", "nwell.top_um"),
    ("height_um = 3.78", "height_um = 3780", "site.height_um"),
    ("width_um = 0.48", "width_um = 0.481", "site.width_um"),
    ("height_um = 3.78", "height_um = 3.781", "site.height_um"),
    ("width_um = 0.44", "width_um = 3.78", "rails.width_um"),
    ("contact_pitch_um", "contact_pitch_um = 0.96", "ties.contact_pitch_um"),
    ("dbu_um", "dbu_um = 0.005", "dbu_um"),
    ("layer =", 'layer = "Metal9"', "rails.layer"),
    ("Cont", "Cont = [6]", "layers.Cont"),
    ("Cont", "Cont = [6, -1]", "layers.Cont"),
    ("Cont", "Cont = [6, true]", "layers.Cont"),
    ("kit", 'kit = "nokit"', "kit"),
])
def test_rejects(tmp_path, start, new, key):
    fails(variant(tmp_path, start, new), key)


def test_missing_file(tmp_path):
    fails(tmp_path / "absent.toml", "not found")


def test_wrong_kit():
    assert "nokit" in fails(template.DEFAULT_PATH, "kit", kit="nokit")
