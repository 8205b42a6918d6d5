"""Locked specification: corners and rows."""

import hashlib
import json
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    stretch: bool = False
    samples: int = 0


@dataclass
class Specification:
    corners: list
    rows: list

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(f"no corner {name!r} in the specification")


def read_corner(entry):
    return Corner(
        name=entry["name"],
        process=entry["process"],
        vdd=float(entry["vdd"]),
        temp=float(entry["temp"]),
        res=entry.get("res", "typ"),
        cap=entry.get("cap", "typ"),
    )


def read_row(entry):
    return Row(
        name=entry["name"],
        figure=entry["figure"],
        min=entry.get("min"),
        max=entry.get("max"),
        unit=entry.get("unit", ""),
        stretch=bool(entry.get("stretch", False)),
        samples=int(entry.get("samples", 0)),
    )


def load(path):
    return load_file(path)


def load_file(path):
    path = Path(path)
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    if "corner" not in data or "spec" not in data:
        raise ValueError(f"{path}: no [[corner]] or [[spec]] table")
    corners = [read_corner(entry) for entry in data["corner"]]
    rows = [read_row(entry) for entry in data["spec"]]
    return Specification(corners=corners, rows=rows)


# the specification that a sizer judges

ROOT = Path(__file__).resolve().parents[2]
LOCKED = ROOT / "signoff" / "cscd.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
LOAD = ROOT / "loads" / "mixer_rf_pair.yaml"
DEFAULT_F0 = 5.8e9
SUPPLY_FIGURE = "op.idd_ma"
LOAD_TOLERANCE = 0.01

# the supply-sensitivity bench runs at these shares of the nominal supply
LINE_SHARES = (0.9, 1.1)


class SpecError(ValueError):
    pass


@dataclass
class Judged:
    """A limits file with the sizer's flags applied, and where each part came from."""
    limits: Path
    limits_sha256: str
    nominal_vdd: float
    vdd: float
    f0: float
    idd_max_ma: float | None
    corners: list
    crossings: list
    rows: list
    sources: dict
    load: Path
    load_sha256: str
    load_f0: float

    @property
    def conditions(self):
        return self.corners + self.crossings

    @property
    def locked_names(self):
        return [corner.name for corner in self.corners]

    @property
    def line_supplies(self):
        return tuple(round(share * self.vdd, 9) for share in LINE_SHARES)

    def corner(self, name):
        for corner in self.conditions:
            if corner.name == name:
                return corner
        raise KeyError(f"no condition {name!r} in the judged specification")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise KeyError(f"no row {name!r} in the judged specification")

    def supply_limit_ma(self):
        found = [row.max for row in self.rows if row.figure == SUPPLY_FIGURE and row.max is not None]
        if not found:
            raise SpecError(f"{self.limits}: no supply-current row")
        return min(found)

    def record(self):
        """What a sizing records of the specification it was sized for."""
        return {
            "limits": _relative(self.limits), "limits_sha256": self.limits_sha256,
            "f0_hz": self.f0, "vdd_v": self.vdd, "idd_max_ma": self.idd_max_ma,
            "load": _relative(self.load), "load_sha256": self.load_sha256,
            "conditions": {corner.name: corner.vdd for corner in self.conditions},
            "digest": self.digest(),
        }

    def digest(self):
        """SHA-256 of the judged table: limits file, each condition's supply, the rows, f0 and load."""
        # the flags enter through what they change, so flags equal to the locked values give the locked digest
        content = {
            "limits_sha256": self.limits_sha256, "f0_hz": self.f0, "load_sha256": self.load_sha256,
            "conditions": [[corner.name, corner.process, corner.vdd, corner.temp, corner.res, corner.cap]
                           for corner in self.conditions],
            "rows": [[row.name, row.figure, row.min, row.max, row.samples, row.stretch] for row in self.rows],
        }
        return hashlib.sha256(json.dumps(content, sort_keys=True).encode()).hexdigest()

    def table(self):
        """Markdown tables of the judged conditions and rows, each with its source."""
        lines = [f"The sizer judged {_relative(self.limits)} (sha256 {self.limits_sha256[:12]}) at "
                 f"f0 = {self.f0 / 1e9:g} GHz ({self.sources['f0']}) with the load {_relative(self.load)} "
                 f"(its equivalent at {self.load_f0 / 1e9:g} GHz). Specification digest {self.digest()[:16]}.",
                 "", "| Condition | Process | VDD (V) | Temperature (C) | Resistors | Capacitors | Source |",
                 "|---|---|---|---|---|---|---|"]
        for corner in self.conditions:
            lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {corner.res} | "
                         f"{corner.cap} | {self.sources['vdd']} |")
        lines += ["", "| Row | Figure | Limit | Source |", "|---|---|---|---|"]
        for row in self.rows:
            limit = (f"{row.min:g} to {row.max:g}" if row.min is not None and row.max is not None
                     else f"at least {row.min:g}" if row.min is not None
                     else f"at most {row.max:g}" if row.max is not None else "none")
            extra = (" (stretch)" if row.stretch else "") + (f", {row.samples} samples" if row.samples else "")
            unit = f" {row.unit}" if limit != "none" and row.unit else ""
            lines.append(f"| {row.name} | {row.figure} | {limit}{unit}{extra} | {self.sources[row.name]} |")
        return "\n".join(lines) + "\n"


def _relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def _digest_of(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: {what} is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def load_frequency(path):
    """Frequency at which a load description holds its equivalent shunt R and C."""
    try:
        data = yaml.safe_load(Path(path).read_text())
        return float(data["equivalent"]["frequency_hz"])
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise SpecError(f"{path}: not a load description with an equivalent at one frequency ({error})") from error


def judge(limits=LOCKED, f0=None, vdd=None, idd_max_ma=None, load=LOAD, crossings=CROSSINGS):
    """The limits file with the flags applied: f0 for every ac, noise and p1db run, the nominal supply with
    every condition keeping its ratio to the locked nominal, and the supply-current rows' limit."""
    limits, load = Path(limits), Path(load)
    limits_sha256 = _digest_of(limits, "limits file")
    try:
        specification = load_file(limits)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SpecError(f"{limits}: not a limits file ({error})") from error
    try:
        with Path(crossings).open("rb") as handle:
            extra = [read_corner(entry) for entry in tomllib.load(handle).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SpecError(f"{crossings}: no crossings ({error})") from error
    try:
        nominal = specification.corner("tt").vdd
    except KeyError as error:
        raise SpecError(f"{limits}: no tt corner to scale the supply from") from error

    # scale every supply by the nominal one
    if vdd is not None and not vdd > 0:
        raise SpecError(f"--vdd must be positive, not {vdd:g} V")
    if f0 is not None and not f0 > 0:
        raise SpecError(f"--f0 must be positive, not {f0:g} Hz")
    if idd_max_ma is not None and not idd_max_ma > 0:
        raise SpecError(f"--idd-max must be positive, not {idd_max_ma:g} mA")
    scale = 1.0 if vdd is None else vdd / nominal

    def scaled(corner):
        return Corner(corner.name, corner.process, round(corner.vdd * scale, 9), corner.temp, corner.res, corner.cap)

    sources = {"vdd": _relative(limits) if vdd is None else f"--vdd {vdd:g}, at each condition's share of "
                                                                 f"{nominal:g} V",
               "f0": "the benches' default" if f0 is None else f"--f0 {f0:g}"}

    # replace the supply-current limit
    rows = []
    for row in specification.rows:
        if idd_max_ma is not None and row.figure == SUPPLY_FIGURE and row.max is not None:
            row = Row(row.name, row.figure, row.min, idd_max_ma, row.unit, row.stretch, row.samples)
            sources[row.name] = f"--idd-max {idd_max_ma:g}m"
        else:
            sources[row.name] = _relative(limits)
        rows.append(row)
    return Judged(limits=limits, limits_sha256=limits_sha256, nominal_vdd=nominal, vdd=nominal * scale,
                  f0=DEFAULT_F0 if f0 is None else float(f0), idd_max_ma=idd_max_ma,
                  corners=[scaled(corner) for corner in specification.corners],
                  crossings=[scaled(corner) for corner in extra], rows=rows, sources=sources,
                  load=load, load_sha256=_digest_of(load, "load description"), load_f0=load_frequency(load))


def check_load(judged):
    """A load whose equivalent lies more than 1 percent from f0 is refused, with the command that writes one."""
    if abs(judged.load_f0 - judged.f0) > LOAD_TOLERANCE * judged.f0:
        raise SpecError(f"{_relative(judged.load)} holds its equivalent at {judged.load_f0 / 1e9:g} GHz, more than "
                        f"1 percent from f0 = {judged.f0 / 1e9:g} GHz; write one at f0 with `python3 loads/make_load.py "
                        f"{_relative(judged.load)} --equivalent-at {judged.f0:g} --describe build/loads/"
                        f"{Path(judged.load).stem}_{judged.f0 / 1e9:g}GHz.yaml`")


def locked(load=LOAD):
    """The specification that sign-off judges: the locked limits file, its supplies and f0, and the load."""
    return judge(LOCKED, load=load)


def recorded(path):
    """The specification that a sizing records, or an error when it records none."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise SpecError(f"{path}: cannot read the sizing ({error})") from error
    record = data.get("specification") if isinstance(data, dict) else None
    if not isinstance(record, dict) or not isinstance(record.get("digest"), str):
        raise SpecError(f"{path}: the sizing records no specification that it was sized for")
    return record


def describe_record(record):
    limit = record.get("idd_max_ma")
    return (f"{record.get('limits')} at f0 = {float(record.get('f0_hz', 0)) / 1e9:g} GHz, VDD {record.get('vdd_v')} V, "
            f"supply limit {'of the limits file' if limit is None else f'{limit:g} mA'}, load {record.get('load')} "
            f"(specification {record['digest'][:16]})")


def require_locked(path, load=LOAD):
    """A sizing may be laid out, signed off or adopted only if it was sized for the locked specification."""
    record = recorded(path)
    expected = locked(load).digest()
    if record["digest"] != expected:
        raise SpecError(f"{path} was sized for {describe_record(record)}, not for the locked specification "
                        f"{expected[:16]}; size it again for the locked one before you lay it out or adopt it")
    return record
