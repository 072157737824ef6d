import importlib
import shutil

from .errors import ToolError

PROGRAMS = ("magic", "netgen", "klayout", "ngspice")


def require_program(name):
    path = shutil.which(name)
    if path is None:
        raise ToolError(f"{name} not found on PATH; install it before building views")
    return path


def require_module(name):
    try:
        return importlib.import_module(name)
    except ImportError as error:
        raise ToolError(f"Python module {name} is missing ({error}); run pip install {name}") from None


def require_programs(names=PROGRAMS):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise ToolError(f"not found on PATH: {', '.join(missing)}; install them before the sign-off")
    return {name: shutil.which(name) for name in names}
