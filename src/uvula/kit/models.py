# ---------------------------------------------------------------------------
# models.py: the device-model subset a cell netlist needs
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .paths import KitError

_INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I)
_LIB     = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I)
_ENDL    = re.compile(r"^\s*\.endl\b", re.I)
_DEFINE  = re.compile(r"^\s*\.(subckt|model)\s+(\S+)", re.I)
_OPTION  = re.compile(r"^\s*\.options?\b", re.I)
_WORD    = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_ASSIGN  = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=")


class ModelError(KitError):
    pass


@dataclass
class ModelFile:
    """One file the section reaches, with what its own lines define and read (its includes apart)."""
    path: Path
    order: int
    blocks: dict = field(default_factory=dict)     # subcircuit name -> identifiers inside it, lower case
    params: set = field(default_factory=set)       # .param names defined outside any subcircuit
    words: set = field(default_factory=set)        # identifiers outside any subcircuit, read when loaded
    options: list = field(default_factory=list)    # .option lines, which change how every netlist reads


def _statements(text):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line)
    return joined


def _read(path, seen, files, stack):
    path = path.resolve()
    if path in seen:
        return
    if not path.is_file():
        raise ModelError(f"model file missing: {path} (named by {stack[-1] if stack else 'the section'})")
    seen.add(path)
    entry = ModelFile(path, len(files))
    files.append(entry)
    inside = None
    for line in _statements(path.read_text(errors="replace")):
        include = _INCLUDE.match(line)
        if include:
            _read(path.parent / include[1], seen, files, [*stack, path])
            continue
        lower = line.lstrip().lower()
        words = {word.lower() for word in _WORD.findall(line)}
        if lower.startswith(".subckt"):
            inside = line.split()[1].lower()
            entry.blocks[inside] = words
            continue
        if lower.startswith(".ends"):
            inside = None
            continue
        if inside is not None:
            entry.blocks[inside] |= words
            continue
        if _OPTION.match(line):
            entry.options.append(line.strip())
            continue
        if lower.startswith(".param"):
            entry.params.update(name.lower() for name in _ASSIGN.findall(line[lower.index(".param") + 6:]))
        entry.words |= words


def section(library, name):
    """The section's own .param lines and every file it reaches, in the order ngspice reads them."""
    library = Path(library)
    if not library.is_file():
        raise ModelError(f"model library missing: {library}")
    params, files, seen = [], [], set()
    inside = False
    for line in _statements(library.read_text(errors="replace")):
        opening = _LIB.match(line)
        if opening and not inside:
            inside = opening[1].lower() == name.lower()
            continue
        if not inside:
            continue
        if _ENDL.match(line):
            return params, files
        include = _INCLUDE.match(line)
        if include:
            _read(library.parent / include[1], seen, files, [library])
        elif line.lstrip().lower().startswith(".param"):
            params.append(line.strip())
        else:
            raise ModelError(f"{library}: section {name} holds a line this reader does not take: {line.strip()}")
    raise ModelError(f"{library}: no section {name}" if not params and not files else
                     f"{library}: section {name} has no .endl")


_INSTANCE = re.compile(r"^\s*x\S*\s+(.*)$", re.I)


def device_types(netlist):
    """Subcircuit names that a netlist instantiates and does not define itself, lower case."""
    text = _statements(Path(netlist).read_text(errors="replace"))
    own = {m[2].lower() for m in map(_DEFINE.match, text) if m and m[1].lower() == "subckt"}
    used = set()
    for line in text:
        match = _INSTANCE.match(line)
        if match:
            words = [w for w in match[1].split() if "=" not in w]
            if words:
                used.add(words[-1].lower())
    return used - own


@dataclass
class Subset:
    """Files of one section that serve a set of device types, with the parameters they read."""
    library: Path
    name: str
    types: frozenset
    params: list
    options: list
    files: list

    def header(self):
        lines = [f"* device models of section {self.name} of {self.library} for "
                 + ", ".join(sorted(self.types)), *self.params, *self.options]
        lines += [f'.include "{entry.path}"' for entry in self.files]
        return "\n".join(lines)

    def check(self, netlist):
        """Stops where a netlist instantiates a device type that the subset does not load."""
        outside = sorted(device_types(netlist) - self.types)
        if outside:
            raise ModelError(f"{netlist}: instantiates {', '.join(outside)}, outside the model subset "
                             f"({', '.join(sorted(self.types))}); the subset is derived from the cells' netlists")
        return self


def subset(library, name, types):
    """The files of section `name` that define `types`, and every file defining a parameter that a
    loaded line reads, to closure.

    A file's parameters are evaluated when it loads, so all of its lines outside subcircuits count;
    inside subcircuits only the chosen devices' own do. The section's .option lines come along as
    lines, because the files that hold them also hold much else."""
    params, files = section(library, name)
    types = frozenset(t.lower() for t in types)
    definers = {}
    for entry in files:
        for param in entry.params:
            definers.setdefault(param, entry)
    chosen, pending = {}, []

    def take(entry, words):
        if entry.path not in chosen:
            chosen[entry.path] = entry
            pending.append(entry.words)
        pending.append(words)

    for device in sorted(types):
        holders = [entry for entry in files if device in entry.blocks]
        if not holders:
            raise ModelError(f"device type {device} is defined by no file of section {name} of {library}")
        take(holders[0], holders[0].blocks[device])
    read = set()
    while pending:
        for word in pending.pop() - read:
            read.add(word)
            # a subcircuit may call another of the same files
            for entry in list(chosen.values()):
                if word in entry.blocks and word not in types:
                    pending.append(entry.blocks[word])
            if word in definers:
                take(definers[word], set())
    options = list(dict.fromkeys(line for entry in files for line in entry.options))
    return Subset(Path(library), name, types, params, options,
                  [entry for entry in files if entry.path in chosen])


@lru_cache(maxsize=8)
def cached_subset(library, name, types):
    return subset(library, name, types)


def subset_for(kit, process, netlists):
    """The subset of the kit's model library that the given cell netlists need."""
    types = frozenset().union(*(device_types(path) for path in netlists))
    return cached_subset(str(kit.models), process, types)
