import importlib.util
from pathlib import Path

import pytest

IP = Path(__file__).resolve().parent.parent / "ip"


@pytest.mark.parametrize("generator", ["trim_dac", "stage2_feedback"])
def test_generated_netlist_matches_its_script(generator):
    spec = importlib.util.spec_from_file_location(generator, IP / f"{generator}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (IP / f"{generator}.sp").read_text() == "\n".join(module.lines())
