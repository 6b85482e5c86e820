import shutil

PACKAGES = {"liberty": "liberty-parser"}     # module: its package on PyPI, where the names differ


class UdtwinError(Exception):
    """An input, tool or run that a command cannot use: the message says which and why."""


def missing_package(e: ModuleNotFoundError) -> str:
    module = (e.name or str(e)).split(".")[0]
    return (f"udtwin: the Python package {PACKAGES.get(module, module)} cannot be imported ({e}); "
            f"run `make install` (python3 -m pip install \".[test]\")")


def need_tools(*tools: str) -> None:
    missing = [t for t in tools if shutil.which(t) is None]
    if missing:
        raise UdtwinError(f"not on PATH: {', '.join(missing)}; `make install` names the tools the project needs")
