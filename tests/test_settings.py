# Simulation settings

import pathlib
import tomllib

CONFIG = pathlib.Path(__file__).parent.parent / "signoff" / "abbmatchcells.toml"


def spice_options():
    text = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    return dict(item.split("=", 1) for item in text.split())


def test_tolerances_sit_under_the_timing_current():
    options = spice_options()
    print(f"spice options: {options}")
    assert float(options["gmin"]) <= 1e-15
    assert float(options["abstol"]) <= 1e-16
    assert float(options["chgtol"]) <= 1e-19


def test_gear_integration():
    assert spice_options()["method"] == "gear"
