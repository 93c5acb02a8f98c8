# ----------------------------------------------------------------------------
# sky130.py
# Adapter for sky130_fd_sc_hd on the combined models
# ----------------------------------------------------------------------------

from pathlib import Path

from dovet.errors import KitError
from dovet.kits.base import Kit

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}

SECTIONS = ("tt", "ss", "ff", "sf", "fs")


class Sky130(Kit):
    name    = "sky130_fd_sc_hd"
    short   = "sky130"

    @property
    def kit_folder(self) -> Path:
        return self.pdk_root / "sky130A"

    @property
    def model_library(self) -> Path:
        if self._model_library:
            return self._model_library
        return self.kit_folder / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def netlist(self) -> Path:
        return self.kit_folder / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

    @property
    def header_liberty(self) -> Path:
        return self.kit_folder / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

    def shipped_liberty(self, corner: str) -> Path:
        return self.kit_folder / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"

    def model_lines(self, section: str) -> list[str]:
        if section not in SECTIONS:
            raise KitError(f"kit {self.name}: unknown model section '{section}'")
        return [f'.lib "{self.model_library}" {section}']

    def option_lines(self) -> list[str]:
        # the netlist gives device sizes in micrometres with a 'u' suffix on metres
        return [".option scale=1e-6"]

    def supply_level(self, pin: str) -> str:
        if pin not in SUPPLIES:
            raise KitError(f"kit {self.name}: '{pin}' is not a supply or well pin")
        return SUPPLIES[pin]

    def pg_type(self, pin: str) -> str:
        return {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}[pin]

    def related_supplies(self, cell) -> tuple[str, str]:
        return "VPWR", "VGND"
