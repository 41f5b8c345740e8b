import importlib.util
import sys
from pathlib import Path


def load(name: str, path: Path):
    """A script that is not in a package (docs/calc, tests/cases) as a module; it is registered under
    `name` first, since dataclasses look their module up by name."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module
