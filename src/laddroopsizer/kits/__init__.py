import importlib

from ..errors import KitError

KNOWN = ("sky130",)


def load(name):
    """The kit object for a kit name, read from the files under $PDK_ROOT."""
    if name not in KNOWN:
        raise KitError(f"unknown kit '{name}': this tool knows {', '.join(KNOWN)}")
    module = importlib.import_module(f"{__name__}.{name}")
    return module.kit()
