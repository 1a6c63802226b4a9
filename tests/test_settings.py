# Simulation settings

from abbmatchcells import spice


def test_tolerances_sit_under_the_timing_current():
    options = spice.options()
    print(f"spice options: {options}")
    assert float(options["gmin"]) <= 1e-15
    assert float(options["abstol"]) <= 1e-16
    assert float(options["chgtol"]) <= 1e-19


def test_gear_integration():
    assert spice.options()["method"] == "gear"
