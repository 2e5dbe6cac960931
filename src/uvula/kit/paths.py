# ---------------------------------------------------------------------------
# paths.py: kit file locations under PDK_ROOT
# ---------------------------------------------------------------------------

import os
from pathlib import Path

KITS      = {"sky130A": "sky130_fd_sc_hd"}
EXTRACTED = "build/extracted"


class KitError(Exception):
    pass


class Kit:
    """The kit's files for one standard-cell library, read in place."""

    def __init__(self, name="sky130A", library="sky130_fd_sc_hd", root=None, extracted=None):
        if name not in KITS or KITS[name] != library:
            raise KitError(f"unknown kit {name}/{library}: this project knows only "
                           + ", ".join(f"{k}/{v}" for k, v in KITS.items()))
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.library = library
        self.root = Path(root)
        self.top = self.root / name
        # netlists that `signoff extract` writes from the kit's layouts, one per cell
        self.extracted = Path(extracted or os.environ.get("UVULA_EXTRACTED", EXTRACTED)).resolve()

    def _file(self, relative):
        path = self.top / relative
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path

    @property
    def models(self):
        return self._file("libs.tech/combined/sky130.lib.spice")

    def model_header(self, process, netlist):
        """Deck lines that load the section's files serving the device types of one netlist."""
        from .models import subset_for
        return subset_for(self, process, [netlist]).check(netlist).header()

    @property
    def schematic_netlist(self):
        return self._file(f"libs.ref/{self.library}/spice/{self.library}.spice")

    def netlist(self, cell):
        """The extracted netlist of one cell; every deck and test simulates this file."""
        path = self.extracted / f"{cell}.spice"
        if not path.is_file():
            raise KitError(f"extracted netlist missing: {path} (make extract writes it with "
                           f"`signoff extract signoff/uvula.toml {cell}`)")
        return path

    @property
    def lef(self):
        return self._file(f"libs.ref/{self.library}/lef/{self.library}.lef")

    def liberty(self, corner_name):
        return self._file(f"libs.ref/{self.library}/lib/{self.library}__{corner_name}.lib")

    def techlef(self, variant="nom"):
        return self._file(f"libs.ref/{self.library}/techlef/{self.library}__{variant}.tlef")

    @property
    def resistor_models(self):
        return self._file("libs.tech/combined/continuous/models_resistors.spice")
