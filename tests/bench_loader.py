import importlib.util
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load_bench(name):
    """A command bench from benches/, loaded as a module without running its main."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
