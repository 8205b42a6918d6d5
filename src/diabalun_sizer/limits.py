"""Locked specification: corners and rows."""

import tomllib
from dataclasses import dataclass
from pathlib import Path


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
    path = Path(path)
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    if "corner" not in data or "spec" not in data:
        raise ValueError(f"{path}: no [[corner]] or [[spec]] table")
    corners = [read_corner(entry) for entry in data["corner"]]
    rows = [read_row(entry) for entry in data["spec"]]
    return Specification(corners=corners, rows=rows)
