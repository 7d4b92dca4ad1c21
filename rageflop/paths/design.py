"""Designs of the path check and the libraries they are mapped onto."""
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    top: str

    @property
    def folder(self):
        return ROOT / "designs" / self.name

    @property
    def verilog(self):
        return self.folder / f"{self.name}.v"

    @property
    def script(self):
        return self.folder / "synth.tcl"

    @property
    def sdc(self):
        return self.folder / f"{self.name}.sdc"

    def build(self, build, corner):
        return Path(build) / "designs" / self.name / corner


DESIGNS = {name: Design(name, name) for name in ("counter8", "shift4")}


def design(name):
    if name not in DESIGNS:
        raise PathError(f"design {name} is not defined (known: {', '.join(DESIGNS)})")
    return DESIGNS[name]


def library_path(build, corner):
    path = Path(build) / "lib" / f"{corner}.lib"
    if not path.is_file():
        raise PathError(f"library {path} is missing")
    return path

