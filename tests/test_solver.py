# KLU against Sparse on the VCO stand-in

import concurrent.futures

import pytest

from abbmatchcells import spice
from abbmatchcells.bench import compare, standin, vco

CONDITION = "ff"
LIMIT = 0.001


def run(folder, matrix):
    """Period in ms at VCON 0.5 VDD and CPU seconds of the mc bench with one solver."""
    points = vco.run_condition("mc", CONDITION, folder / matrix, netlist=standin.STANDIN, matrix=matrix)
    return points[0]["period_ms"], spice.read_cpu(folder / matrix / "mc.cpu")


def test_klu_against_sparse(tmp_path):
    try:
        standin.read_netlist(standin.STANDIN)
    except standin.StandinError as error:
        pytest.fail(str(error))

    # spice.run also fails a run whose log names a solver other than the one forced
    print(f"mc at {CONDITION} on {standin.STANDIN}, KLU and Sparse side by side", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        klu, sparse = pool.map(lambda matrix: run(tmp_path, matrix), ("klu", "sparse"))
    change = compare.change(klu[0], sparse[0])
    print(f"KLU: period {klu[0]:.4f} ms, {klu[1]:.1f} CPU s")
    print(f"Sparse: period {sparse[0]:.4f} ms, {sparse[1]:.1f} CPU s")
    print(f"change {change * 100:.4f} % (limit {LIMIT * 100:g} %)")
    assert compare.within(klu[0], sparse[0], LIMIT), \
        f"KLU and Sparse differ by {change * 100:.4f} %, not under {LIMIT * 100:g} %"
