# ----------------------------------------------------------------------------
# __init__.py
# Kit adapters by name
# ----------------------------------------------------------------------------

from dovet.errors import KitError
from dovet.kits.base import CellInfo, Header, Kit, PinInfo, read_header
from dovet.kits.sky130 import Sky130

ADAPTERS = {Sky130.name: Sky130}


def get_kit(name: str, **settings) -> Kit:
    if name not in ADAPTERS:
        known = ", ".join(sorted(ADAPTERS))
        raise KitError(f"unknown kit '{name}' (known kits: {known})")
    return ADAPTERS[name](**settings)


__all__ = ["CellInfo", "Header", "Kit", "PinInfo", "get_kit", "read_header"]
