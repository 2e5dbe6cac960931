# ---------------------------------------------------------------------------
# layers.py: per-micron R and C of the routing layers
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from uvula.kit.paths import Kit, KitError

LAYERS   = ("li1", "met1", "met2", "met3", "met4", "met5")
VARIANTS = ("nom", "min", "max")
MODELS   = {"li1":  "sky130_fd_pr__res_generic_l1",
            "met1": "sky130_fd_pr__res_generic_m1",
            "met2": "sky130_fd_pr__res_generic_m2",
            "met3": "sky130_fd_pr__res_generic_m3",
            "met4": "sky130_fd_pr__res_generic_m4",
            "met5": "sky130_fd_pr__res_generic_m5"}

LEF_TEMPERATURE = 25.0       # C, the LEF's RPERSQ is taken as the value here
PICOFARAD       = 1e-12      # F

# The Calibre-derived rules are the ones Magic's extraction of three met5 lines confirms; the .magic flavour
# gives 1.6 times Magic's coupling there. On li1 to met4 the shielded fringe of the rules is not confirmed.
RCX_FLAVOURS    = ("calibre", "magic")
RCX_FLAVOUR     = "calibre"
SHIELDED_LAYERS = ("met5",)

FIELDS = ("RPERSQ", "CPERSQDIST", "EDGECAPACITANCE", "THICKNESS", "WIDTH", "SPACING")


class LayerError(KitError):
    pass


def check_layer(name):
    if name not in LAYERS:
        raise LayerError(f"unknown layer {name!r}; known layers: {', '.join(LAYERS)}")


def check_variant(variant):
    if variant not in VARIANTS:
        raise LayerError(f"unknown variant {variant!r}; known variants: {', '.join(VARIANTS)}")


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


# ---------------------------------------------------------------------------
# kit files
# ---------------------------------------------------------------------------

def rcx_rules(kit, variant="nom", flavour=RCX_FLAVOUR):
    """The kit's OpenRCX rules of one variant and flavour."""
    check_variant(variant)
    if flavour not in RCX_FLAVOURS:
        raise LayerError(f"unknown RCX flavour {flavour!r}; known flavours: {', '.join(RCX_FLAVOURS)}")
    return kit._file(f"libs.tech/openlane/rules.openrcx.{kit.name}.{variant}.{flavour}")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LayerError(f"{path}: cannot read ({error})") from None


def stamp(path):
    """Cache key of a file, so that a rewritten file is read again."""
    path = Path(path)
    try:
        return str(path.resolve()), path.stat().st_mtime_ns
    except OSError as error:
        raise LayerError(f"{path}: cannot read ({error})") from None


# ---------------------------------------------------------------------------
# technology LEF
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Layer:
    name: str
    rpersq: float             # ohm per square
    cpersqdist: float         # pF/um^2, area capacitance to ground
    edge_capacitance: float   # pF/um, per edge
    thickness: float          # um
    width: float              # um, minimum
    spacing: float            # um, minimum for the narrowest wire on a long parallel run
    spacing_rules: tuple      # ((width above which it applies, spacing), ...) in um, same run
    source: str

    def spacing_for(self, width):
        """Minimum edge-to-edge spacing (um) next to a wire of this width on a long parallel run."""
        spacing = self.spacing
        for above, value in self.spacing_rules:
            if width > above:
                spacing = max(spacing, value)
        return spacing


def lef_statements(path, text):
    """Yield (layer, line, tokens) of every ';'-ended statement inside a LAYER block."""
    layer = opened = None
    tokens, start = [], None
    for at, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        header = re.fullmatch(r"LAYER\s+(\S+)", line)
        if layer is None:
            if header:
                layer, opened = header[1], at
            continue
        if header:
            raise LayerError(f"{path} line {at}: LAYER {header[1]} starts inside LAYER {layer} "
                             f"(opened at line {opened}, no END {layer})")
        if re.fullmatch(rf"END\s+{re.escape(layer)}", line):
            if tokens:
                raise LayerError(f"{path} line {start}: statement not closed by ';' before END {layer}")
            layer = None
            continue
        for token in line.replace(";", " ; ").split():
            if token == ";":
                yield layer, start, tokens
                tokens, start = [], None
            else:
                if not tokens:
                    start = at
                tokens.append(token)
    if layer is not None:
        raise LayerError(f"{path}: LAYER {layer} opened at line {opened} has no END {layer}")
    if tokens:
        raise LayerError(f"{path} line {start}: statement not closed by ';'")


def spacing_table(path, line, tokens):
    """((width above, spacing at the longest parallel run), ...) of a SPACINGTABLE PARALLELRUNLENGTH."""
    if len(tokens) < 2 or tokens[1] != "PARALLELRUNLENGTH" or "WIDTH" not in tokens:
        raise LayerError(f"{path} line {line}: cannot parse SPACINGTABLE")
    first = tokens.index("WIDTH")
    lengths = [number(token) for token in tokens[2:first]]
    rows = []
    index = first
    while index < len(tokens):
        values = [number(token) for token in tokens[index + 1:index + 2 + len(lengths)]]
        if (tokens[index] != "WIDTH" or not lengths or None in lengths or len(values) != len(lengths) + 1
                or None in values):
            raise LayerError(f"{path} line {line}: cannot parse SPACINGTABLE")
        rows.append((values[0], values[-1]))
        index += 2 + len(lengths)
    return rows


def read_layers(path):
    """Layer records of li1 and met1 to met5 from one technology LEF."""
    return _read_layers(*stamp(path))


@lru_cache(maxsize=8)
def _read_layers(path, _mtime):
    text = read_text(path)
    found = {name: {} for name in LAYERS}

    def keep(layer, field, line, value):
        if field in found[layer]:
            raise LayerError(f"{path} line {line}: LAYER {layer} gives {field} again "
                             f"(first at line {found[layer][field][0]})")
        found[layer][field] = (line, value)

    def single(layer, field, line, tokens, size):
        value = number(tokens[-1]) if len(tokens) == size else None
        if value is None:
            raise LayerError(f"{path} line {line}: cannot parse {field} of LAYER {layer}: {' '.join(tokens)}")
        keep(layer, field, line, value)

    for layer, line, tokens in lef_statements(path, text):
        if layer not in found:
            continue
        keyword = tokens[0]
        if number(keyword) is not None:
            raise LayerError(f"{path} line {line}: cannot parse statement in LAYER {layer}: {' '.join(tokens)}")
        if keyword == "RESISTANCE" and tokens[1:2] == ["RPERSQ"]:
            single(layer, "RPERSQ", line, tokens, 3)
        elif keyword == "CAPACITANCE" and tokens[1:2] == ["CPERSQDIST"]:
            single(layer, "CPERSQDIST", line, tokens, 3)
        elif keyword in ("RESISTANCE", "CAPACITANCE"):
            raise LayerError(f"{path} line {line}: cannot parse {keyword} of LAYER {layer}: {' '.join(tokens)}")
        elif keyword in ("EDGECAPACITANCE", "THICKNESS", "WIDTH"):
            single(layer, keyword, line, tokens, 2)
        elif keyword == "SPACING":
            value = number(tokens[1]) if len(tokens) > 1 else None
            if value is None:
                raise LayerError(f"{path} line {line}: cannot parse SPACING of LAYER {layer}: {' '.join(tokens)}")
            # plain SPACING is the minimum; RANGE, ENDOFLINE and other forms are rules of their own
            if len(tokens) == 2:
                keep(layer, "SPACING", line, [(0.0, value)])
        elif keyword == "SPACINGTABLE":
            keep(layer, "SPACINGTABLE", line, spacing_table(path, line, tokens))

    layers = {}
    for name, fields in found.items():
        if "SPACING" in fields and "SPACINGTABLE" in fields:
            raise LayerError(f"{path} line {fields['SPACINGTABLE'][0]}: LAYER {name} gives both SPACING "
                             f"(line {fields['SPACING'][0]}) and SPACINGTABLE")
        if "SPACINGTABLE" in fields:
            fields["SPACING"] = fields.pop("SPACINGTABLE")
        for field in FIELDS:
            if field not in fields:
                raise LayerError(f"{path}: LAYER {name} has no {field}")
        rules = fields["SPACING"][1]
        layers[name] = Layer(name=name,
                             rpersq=fields["RPERSQ"][1],
                             cpersqdist=fields["CPERSQDIST"][1],
                             edge_capacitance=fields["EDGECAPACITANCE"][1],
                             thickness=fields["THICKNESS"][1],
                             width=fields["WIDTH"][1],
                             spacing=rules[0][1],
                             spacing_rules=tuple(rules),
                             source=str(path))
    return layers


def layer(name, variant="nom", kit=None):
    """One layer's LEF record from the kit's technology LEF of that variant."""
    check_layer(name)
    check_variant(variant)
    kit = kit or Kit()
    return read_layers(kit.techlef(variant))[name]


# ---------------------------------------------------------------------------
# temperature
# ---------------------------------------------------------------------------

def spice_lines(text):
    """(line number, text) of each logical SPICE line, '+' continuations joined."""
    joined = []
    for at, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([at, line])
    return joined


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\"[^\"]*\"|'[^']*'|[^\s=]+)")


def read_coefficients(path, model):
    """(tc1, tc2, tref) of one resistor .model, resolving {name} references to .param values."""
    return _read_coefficients(*stamp(path), model.lower())


@lru_cache(maxsize=16)
def _read_coefficients(path, _mtime, model):
    params, found = {}, None
    for line, text in spice_lines(read_text(path)):
        lowered = text.lower()
        if lowered.startswith(".param"):
            for name, value in ASSIGNMENT.findall(lowered[len(".param"):]):
                params[name] = (line, value)
        elif re.match(rf"\.model\s+{re.escape(model)}\s", lowered):
            found = (line, dict((name, value) for name, value in ASSIGNMENT.findall(lowered)))
    if found is None:
        raise LayerError(f"{path}: no .model {model}")
    line, fields = found

    def resolve(key, value, depth=0):
        reference = re.fullmatch(r"\{\s*(\w+)\s*\}", value)
        if reference and depth < 4 and reference[1] in params:
            return resolve(key, params[reference[1]][1], depth + 1)
        result = number(value)
        if result is None:
            raise LayerError(f"{path} line {line}: cannot read {key} = {value} of .model {model}")
        return result

    values = []
    for key in ("tc1", "tc2", "tref"):
        if key not in fields:
            raise LayerError(f"{path} line {line}: .model {model} has no {key}")
        values.append(resolve(key, fields[key]))
    return tuple(values)


def coefficients(name, kit=None):
    """(tc1 in 1/K, tc2 in 1/K^2, tref in C) of the kit's generic resistor of one layer."""
    check_layer(name)
    kit = kit or Kit()
    return read_coefficients(kit.resistor_models, MODELS[name])


def temperature_factor(name, temperature, kit=None):
    """Resistance at `temperature` (C) over resistance at 25 C, from the kit's resistor model.

    The model's own tref (30 C) only places the polynomial. The LEF's RPERSQ is taken as the 25 C
    value, so the factor is the model's value at T over its value at 25 C."""
    tc1, tc2, tref = coefficients(name, kit)

    def polynomial(t):
        return 1.0 + tc1 * (t - tref) + tc2 * (t - tref) ** 2

    return polynomial(temperature) / polynomial(LEF_TEMPERATURE)


# ---------------------------------------------------------------------------
# per-micron values
# ---------------------------------------------------------------------------

def check_width(record, width):
    if not width >= record.width:
        raise LayerError(f"{record.name}: width {width} um is below the minimum of {record.width} um "
                         f"({record.source})")


def resistance(name, width, temperature=LEF_TEMPERATURE, variant="nom", kit=None):
    """Series resistance (ohm/um) of a wire of `width` um at `temperature` C."""
    kit = kit or Kit()
    record = layer(name, variant, kit)
    check_width(record, width)
    return record.rpersq / width * temperature_factor(name, temperature, kit)


def ground_capacitance(name, width, variant="nom", kit=None, neighbours=0, spacing=None):
    """Capacitance to ground (F/um) of a wire of `width` um: the area term plus one fringe per side, the LEF's
    edge value on an open side and the RCX rules' shielded fringe at `spacing` um on each of `neighbours` sides
    that have a parallel neighbour."""
    record = layer(name, variant, kit)
    check_width(record, width)
    if neighbours not in (0, 1, 2):
        raise LayerError(f"{name}: a wire has 0, 1 or 2 neighbours, not {neighbours!r}")
    shielded = 0.0
    if neighbours:
        if spacing is None:
            raise LayerError(f"{name}: a wire with neighbours needs their spacing")
        shielded = shielded_fringe(name, spacing, variant, kit=kit)
    return (record.cpersqdist * width + (2 - neighbours) * record.edge_capacitance) * PICOFARAD + neighbours * shielded


def loop_resistance(name, width, return_name, return_width, temperature=LEF_TEMPERATURE, variant="nom",
                    kit=None):
    """Series resistance (ohm/um) of the signal and its return bar, each on its own layer and width."""
    kit = kit or Kit()
    return (resistance(name, width, temperature, variant, kit)
            + resistance(return_name, return_width, temperature, variant, kit))


# ---------------------------------------------------------------------------
# coupling from the RCX rules
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class RcxTable:
    metal: int                # 1 is li1, 6 is met5
    context: str              # "OVER 0", "UNDER 3", ...
    width: float              # um
    rows: np.ndarray          # distance (um), coupling, fringe, resistance
    line: int


def read_rcx(path):
    """Every DIST table of an OpenRCX rules file, by (metal, context)."""
    return _read_rcx(*stamp(path))


@lru_cache(maxsize=8)
def _read_rcx(path, _mtime):
    lines = read_text(path).splitlines()
    tables, header, index = {}, None, 0
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        metal = re.fullmatch(r"Metal\s+(\d+)\s+(.+)", line)
        if metal:
            header = (int(metal[1]), " ".join(metal[2].split()))
            continue
        if not line.startswith("DIST"):
            continue
        start = index
        size = re.fullmatch(r"DIST\s+count\s+(\d+)\s+width\s+(\S+)", line)
        if size is None or number(size[2]) is None:
            raise LayerError(f"{path} line {start}: cannot parse {line!r}")
        if header is None:
            raise LayerError(f"{path} line {start}: DIST table without a Metal header")
        rows = []
        for _ in range(int(size[1])):
            values = [number(token) for token in lines[index].split()] if index < len(lines) else []
            index += 1
            if len(values) != 4 or None in values:
                raise LayerError(f"{path} line {index}: cannot parse DIST row of Metal {header[0]} {header[1]}")
            rows.append(values)
        if index >= len(lines) or lines[index].strip() != "END DIST":
            raise LayerError(f"{path} line {index + 1}: expected END DIST after {size[1]} rows "
                             f"of Metal {header[0]} {header[1]}")
        index += 1
        if header in tables:
            raise LayerError(f"{path} line {start}: second table for Metal {header[0]} {header[1]}")
        tables[header] = RcxTable(header[0], header[1], float(size[2]), np.array(rows).reshape(-1, 4), start)
        header = None
    return tables


def rcx_rows(name, spacing, variant="nom", below=None, kit=None, flavour=RCX_FLAVOUR):
    """Distance, coupling, fringe and resistance of the RCX rules at edge spacing `spacing` um, interpolated.

    Taken from table "Metal N OVER k" (N counts li1 as 1 and met5 as 6, k is the plane below: 0 for the
    substrate, else the layer `below`). Each "DIST count K width W" table holds K rows of four numbers, read by
    OpenRCX as distance, coupling, fringe and resistance, and was checked against the file itself as follows.
    The first column starts at the layer's minimum spacing from the LEF and grows, and the second falls with
    it, as coupling does. At the last row the second column is 0 and the third jumps to the isolated wire's
    value. The capacitance columns are pF per um, the LEF's unit. The rules give one width per layer, its
    minimum, so a wider wire takes the same value. The last row, whose coupling is 0, stands for the isolated
    wire and is not part of the range: spacing is interpolated linearly between rows from the first to the
    last row with coupling, and refused outside them."""
    record = layer(name, variant, kit)
    kit = kit or Kit()
    metal = LAYERS.index(name) + 1
    if below is None:
        context = "OVER 0"
    else:
        check_layer(below)
        context = f"OVER {LAYERS.index(below) + 1}"
    path = rcx_rules(kit, variant, flavour)
    tables = read_rcx(path)
    if (metal, context) not in tables:
        raise LayerError(f"{path}: no table Metal {metal} {context} for {name}")
    table = tables[(metal, context)]
    if abs(table.width - record.width) > 1e-9:
        raise LayerError(f"{path} line {table.line}: Metal {metal} width {table.width} um is not "
                         f"{name}'s minimum width {record.width} um")

    # rows with coupling, then the isolated wire's row
    count = int(np.argmin(table.rows[:, 1] > 0.0)) if np.any(table.rows[:, 1] <= 0.0) else len(table.rows)
    coupled = table.rows[:count]
    if count < 2 or np.any(table.rows[count:, 1] > 0.0) or np.any(np.diff(table.rows[:, 0]) <= 0.0):
        raise LayerError(f"{path} line {table.line}: Metal {metal} {context} is not a table of coupling "
                         f"against increasing distance")
    low, high = coupled[0, 0], coupled[-1, 0]
    if not low <= spacing <= high:
        raise LayerError(f"{name}: spacing {spacing} um is outside the RCX table's {low} to {high} um ({path})")
    row = np.array([np.interp(spacing, coupled[:, 0], coupled[:, k]) for k in range(4)])
    return row, table, path


def coupling_capacitance(name, spacing, variant="nom", below=None, kit=None, flavour=RCX_FLAVOUR):
    """Coupling capacitance (F/um) to a parallel neighbour on the same layer at edge spacing `spacing` um, the
    second column of the RCX rules (see rcx_rows)."""
    row, _, _ = rcx_rows(name, spacing, variant, below, kit, flavour)
    return float(row[1]) * PICOFARAD


def shielded_fringe(name, spacing, variant="nom", below=None, kit=None, flavour=RCX_FLAVOUR):
    """Fringe capacitance to ground (F/um) on one side of a wire whose neighbour stands at `spacing` um.

    The third column of the Calibre-derived rules holds the area term of the table's width plus the fringe of
    one side at that distance, so the fringe is that column less CPERSQDIST times the table's width. Magic's
    extraction of met5 lines of 1.6 um decomposes the same way (area 10.1, shielded fringe 5.0 aF/um at 1.6 um
    spacing). On met3 and met4 this reading gives several times Magic's shielded fringe, so only the layers of
    SHIELDED_LAYERS are served. The fringe must lie between zero and the LEF's open edge value."""
    check_layer(name)
    if name not in SHIELDED_LAYERS:
        raise LayerError(f"{name}: the RCX rules' shielded fringe is confirmed against Magic on "
                         f"{', '.join(SHIELDED_LAYERS)} only")
    record = layer(name, variant, kit)
    row, table, path = rcx_rows(name, spacing, variant, below, kit, flavour)
    fringe = float(row[2]) - record.cpersqdist * table.width
    if not 0.0 < fringe <= record.edge_capacitance:
        raise LayerError(f"{path} line {table.line}: fringe {row[2]:g} pF/um at {spacing} um less the area term "
                         f"{record.cpersqdist * table.width:g} pF/um is not between 0 and the LEF's edge value "
                         f"{record.edge_capacitance:g} pF/um")
    return fringe * PICOFARAD
