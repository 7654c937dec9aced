"""One subcircuit of a SPICE netlist, read as the layout sees it.

Only X instances are read. An instance named X<DEVICE>_<n> is finger n of the device
<DEVICE>, which is how dhora.sizing writes a multi-finger device, and every finger of a
device must agree on nets, model and parameters.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

FINGER = re.compile(r"^X(.+)_(\d+)$", re.IGNORECASE)
NAME = re.compile(r"^[A-Za-z0-9_.\[\]<>:#!|/-]+$")


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple[str, ...]
    model: str
    params: dict[str, float]
    line: int


@dataclass(frozen=True)
class Device:
    """A schematic device: one instance, or the fingers X<name>_1 to X<name>_<fingers>."""

    name: str
    nets: tuple[str, ...]
    model: str
    params: dict[str, float]
    instances: tuple[str, ...]

    @property
    def fingers(self) -> int:
        return len(self.instances)

    @property
    def w(self) -> float | None:
        return self.params.get("w")

    @property
    def l(self) -> float | None:
        return self.params.get("l")


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    instances: dict[str, Instance] = field(default_factory=dict)
    devices: dict[str, Device] = field(default_factory=dict)
    path: Path | None = None


def _logical_lines(text, where):
    """(line number, text) of each statement, continuations joined and comments dropped."""
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise SchematicError(f"{where}:{number}: continuation '+' with no line before it")
            first, previous = statements[-1]
            statements[-1] = (first, f"{previous} {line[1:].strip()}")
            continue
        statements.append((number, line))
    return statements


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SchematicError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise SchematicError(f"{what} is {text!r}, not a finite number")
    return value


def _words(statement, where):
    """Words of a statement, with 'key = value' closed up to 'key=value'."""
    words = re.sub(r"\s*=\s*", "=", statement).split()
    for word in words:
        if word.count("=") > 1 or word.startswith("=") or word.endswith("="):
            raise SchematicError(f"{where}: cannot read {word!r}")
    return words


def _params(words, where, name):
    params = {}
    for word in words:
        key, value = word.split("=")
        key = key.lower()
        if not re.match(r"^[a-z_]\w*$", key):
            raise SchematicError(f"{where}: {name} has a parameter named {key!r}")
        if key in params:
            raise SchematicError(f"{where}: {name} gives {key} twice")
        params[key] = _number(value, f"{where}: {name} parameter {key}")
    return params


def _instance(words, where, number):
    name = words[0]
    plain = [n for n, word in enumerate(words) if "=" not in word]
    if plain[0] != 0 or plain[-1] < 2:
        raise SchematicError(f"{where}: {name} needs a name, nets and a model")
    for n in plain:
        if not NAME.match(words[n]):
            raise SchematicError(f"{where}: cannot read {words[n]!r} in {name}")
    model_at = plain[-1]
    if any("=" in word for word in words[1:model_at]):
        raise SchematicError(f"{where}: {name} has a parameter before its model")
    return Instance(name, tuple(words[1:model_at]), words[model_at],
                    _params(words[model_at + 1:], where, name), number)


def _devices(instances, where):
    """Group the instances into devices, fingers X<name>_1..n into one."""
    grouped = {}
    for instance in instances.values():
        match = FINGER.match(instance.name)
        if match:
            key, finger = match.group(1), int(match.group(2))
        else:
            key, finger = instance.name[1:], None
        grouped.setdefault(key.lower(), (key, []))[1].append((finger, instance))

    devices = {}
    for key, fingers in grouped.values():
        first = fingers[0][1]
        if len(fingers) > 1 and any(finger is None for finger, _ in fingers):
            names = ", ".join(instance.name for _, instance in fingers)
            raise SchematicError(f"{where}: {names} mix a single device with fingers of {key}")
        numbers = sorted(finger for finger, _ in fingers if finger is not None)
        if numbers and numbers != list(range(1, len(numbers) + 1)):
            raise SchematicError(f"{where}: fingers of {key} are numbered {', '.join(map(str, numbers))}, "
                                 f"not 1 to {len(numbers)}")
        for _, instance in fingers[1:]:
            for what in ("nets", "model", "params"):
                if getattr(instance, what) != getattr(first, what):
                    raise SchematicError(f"{where}:{instance.line}: {instance.name} differs from {first.name} "
                                         f"in its {what}, though both are fingers of {key}")
        ordered = sorted(fingers, key=lambda item: item[0] or 0)
        devices[key] = Device(key, first.nets, first.model, dict(first.params),
                              tuple(instance.name for _, instance in ordered))
    return devices


def read_subckt(path, name) -> Subckt:
    """The subcircuit `name` of the netlist at path, with its instances and devices.

    Statements outside that subcircuit are skipped unread, apart from .subckt and .ends.
    """
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"netlist {path} does not exist")

    header = None
    open_name = None
    reading = False
    instances = {}
    seen = set()
    for number, statement in _logical_lines(path.read_text(), path):
        where = f"{path}:{number}"
        first = statement.split()[0].lower()

        # subcircuit bounds
        if first == ".subckt":
            if open_name is not None:
                raise SchematicError(f"{where}: .subckt inside subcircuit {open_name}")
            words = statement.split()
            if len(words) < 2 or "=" in words[1]:
                raise SchematicError(f"{where}: .subckt without a name")
            open_name = words[1]
            if open_name.lower() == name.lower():
                if header is not None:
                    raise SchematicError(f"{where}: subcircuit {name} is defined again")
                ports = tuple(word for word in _words(statement, where)[2:] if "=" not in word)
                if len({port.lower() for port in ports}) != len(ports):
                    raise SchematicError(f"{where}: subcircuit {open_name} repeats a port")
                header = (open_name, ports)
                reading = True
            continue
        if first.startswith(".ends"):
            if open_name is None:
                raise SchematicError(f"{where}: .ends with no .subckt open")
            open_name = None
            reading = False
            continue
        if not reading:
            continue

        # instances
        if not first.startswith("x"):
            raise SchematicError(f"{where}: cannot read {statement!r}; only X instances are read in {name}")
        instance = _instance(_words(statement, where), where, number)
        if instance.name.lower() in seen:
            raise SchematicError(f"{where}: instance {instance.name} is repeated")
        seen.add(instance.name.lower())
        instances[instance.name] = instance

    if header is None:
        raise SchematicError(f"netlist {path} has no subcircuit {name}")
    if open_name is not None:
        raise SchematicError(f"netlist {path}: subcircuit {open_name} has no .ends")
    if not instances:
        raise SchematicError(f"netlist {path}: subcircuit {name} has no instances")
    return Subckt(header[0], header[1], instances, _devices(instances, path), path)
