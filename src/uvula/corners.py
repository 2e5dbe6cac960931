# ---------------------------------------------------------------------------
# corners.py: process, voltage and temperature corners
# ---------------------------------------------------------------------------

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_table: str | None     # kit Liberty of the same corner, if the kit ships one


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.80, 25.0, "tt_025C_1v80"),
    "tt_125C_1v80": Corner("tt_125C_1v80", "tt", 1.80, 125.0, None),
}

# header attributes and index grids always come from this kit table
HEADER_TABLE = "tt_025C_1v80"


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None
