"""The project's own sign-off configurations against the locked one"""

import tomllib

from maitrim.ngspice import ROOT


def read(name):
    with open(ROOT / "signoff" / name, "rb") as handle:
        return tomllib.load(handle)


def test_dynamic_configuration_has_the_locked_corners():
    locked, dynamic = read("maitrim.limits.toml"), read("dynamic.toml")
    print(f"locked corners {[corner['name'] for corner in locked['corner']]}")
    assert dynamic["corner"] == locked["corner"]
    assert dynamic["kit"] == locked["kit"] and dynamic["kind"] == locked["kind"]


def test_dynamic_configuration_simulates_the_same_cells_and_options():
    product, dynamic = read("maitrim.toml"), read("dynamic.toml")
    assert dynamic["library"] == product["library"]
    assert dynamic["cell"] == product["cell"]
    assert dynamic["spice"] == product["spice"]


def test_every_dynamic_row_is_judged_at_typical_for_both_codings():
    rows = read("dynamic.toml")["spec"]
    for coding in ("rtc", "thermometer"):
        names = {row["name"] for row in rows if row["figure"].startswith(f"dynamic_{coding}.")}
        print(f"{coding}: {sorted(names)}")
        assert names == {f"dynamic_error_{coding}", f"dynamic_sfdr_gap_{coding}", f"dynamic_hd3_gap_{coding}"}
    assert all(row["corners"] == ["tt"] for row in rows)
