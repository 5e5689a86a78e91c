"""The project's own sign-off configurations against the locked one"""

import tomllib

from maitrim.ngspice import ROOT


def read(name):
    """A configuration in signoff/, as written (its includes not read in)."""
    with open(ROOT / "signoff" / name, "rb") as handle:
        return tomllib.load(handle)


def test_dynamic_configuration_has_the_locked_corners():
    locked, dynamic = read("maitrim.limits.toml"), read("dynamic.toml")
    print(f"locked corners {[corner['name'] for corner in locked['corner']]}")
    assert dynamic["corner"] == locked["corner"]
    assert dynamic["kit"] == locked["kit"] and dynamic["kind"] == locked["kind"]


def test_both_dac_configurations_take_their_cells_and_options_from_one_file():
    shared = "signoff/common/dac.toml"
    for name in ("maitrim.toml", "dynamic.toml"):
        configuration = read(name)
        included = configuration["include"]
        print(f"{name} includes {included}")
        assert shared in ([included] if isinstance(included, str) else included)
        assert not {"library", "cell", "spice"} & configuration.keys()


def test_every_dynamic_row_is_judged_at_typical_for_both_codings():
    rows = read("dynamic.toml")["spec"]
    for coding in ("rtc", "thermometer"):
        names = {row["name"] for row in rows if row["figure"].startswith(f"dynamic_{coding}.")}
        print(f"{coding}: {sorted(names)}")
        assert names == {f"dynamic_error_{coding}", f"dynamic_sfdr_gap_{coding}", f"dynamic_hd3_gap_{coding}"}
    assert all(row["corners"] == ["tt"] for row in rows)


def test_rtz_dynamic_configuration_matches_the_ci_one():
    with open(ROOT / "dynamic" / "rtz.toml", "rb") as handle:
        rtz = tomllib.load(handle)
    dynamic = read("dynamic.toml")
    print(f"RTZ benches {[bench['name'] for bench in rtz['bench']]}")
    assert rtz["corner"] == dynamic["corner"] and rtz["include"] == dynamic["include"]
    for coding in ("rtz_rtc", "rtz_thermometer"):
        names = {row["name"] for row in rtz["spec"] if row["figure"].startswith(f"dynamic_{coding}.")}
        assert names == {f"dynamic_error_{coding}", f"dynamic_sfdr_gap_{coding}", f"dynamic_hd3_gap_{coding}"}
    assert all(row["corners"] == ["tt"] for row in rtz["spec"])
