"""Corners and rows of the specification."""

import tomllib
from pathlib import Path

from .kit import Corner

CONFIGURATION = "signoff/frontend.toml"


class SpecificationError(Exception):
    pass


def _load(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise SpecificationError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{path}: not TOML ({error})") from None


class Specification:
    """The project's configuration with its included limits."""

    def __init__(self, root):
        root = Path(root)
        configuration = _load(root / CONFIGURATION)
        tables = [configuration]
        include = configuration.get("include")
        if include:
            tables.append(_load(root / include))
        self.corners = []
        self.rows = {}
        for table in tables:
            for entry in table.get("corner", []):
                self.corners.append(self._corner(entry))
            for entry in table.get("spec", []):
                if "name" not in entry:
                    raise SpecificationError(f"a row has no name: {entry}")
                self.rows[entry["name"]] = entry
        if not self.corners:
            raise SpecificationError(f"{root / CONFIGURATION}: no corners")

    @staticmethod
    def _corner(entry):
        try:
            name, process, temp = entry["name"], entry["process"], entry["temp"]
        except KeyError as error:
            raise SpecificationError(f"corner {entry.get('name', '?')} has no {error.args[0]}") from None
        if isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise SpecificationError(f"corner {name} has temp = {temp!r}")
        return Corner(name, process, float(temp), entry.get("res"), entry.get("cap"))

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecificationError(f"no corner {name}")

    def bound(self, row, side):
        entry = self.rows.get(row)
        if entry is None:
            raise SpecificationError(f"no row {row}")
        value = entry.get(side)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecificationError(f"row {row} has no numeric {side}")
        return float(value)
