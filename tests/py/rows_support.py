import importlib.util
import sys

from generator import ROOT

CASES = ROOT / "tests" / "cases"
RESULTS = ROOT / "build" / "jv_rows" / "results" / "sky130hs" / "jv_rows" / "base"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module
