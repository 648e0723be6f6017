import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from mearung import MearungError

KIT_DIR = Path(__file__).resolve().parent / "kits"
SIGNED_CORNERS = ("tt", "ss_hot", "ff_cold")
TABLE_CORNERS = SIGNED_CORNERS + ("ss_cold", "ff_hot")    # slow and cold bounds the headroom, fast and hot the bias


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def _expand(text, where):
    if "$PDK_ROOT" in text:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MearungError(f"{where}: PDK_ROOT is not set")
        text = text.replace("$PDK_ROOT", root)
    return text


def _femtofarads(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise MearungError(f"{where}: not a capacitance in fF ({value!r})")
    return value * 1e-15


class Kit:
    def __init__(self, path):
        self.path = Path(path)
        where = str(self.path)
        try:
            doc = tomllib.loads(self.path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise MearungError(f"{where}: not valid TOML ({error})") from None
        try:
            self.name = doc["name"]
            self.nmos = doc["nmos"]
            self.pmos = doc["pmos"]
            self.resistor = doc["resistor"]
            self.resistor_width_um = float(doc["resistor_width_um"])
            self.resistor_sheet_ohm = float(doc["resistor_sheet_ohm"])
            self.resistor_cap_f_per_um = float(doc["resistor_cap_f_per_um"])
            self.lmin_um = float(doc["lmin_um"])
            self.wmin_um = float(doc["wmin_um"])
            models = doc["models"]
            self.model_root = Path(_expand(models["root"], where + " [models] root"))
            self._parameters = list(models["parameters"])
            self._models = list(models["models"])
            self.mismatch_switch = models["mismatch_switch"]
            self._corner_words = dict(models["corner_words"])
            self._rescap_words = dict(models["rescap_words"])
            self.corners = {name: Corner(name=name, **table) for name, table in doc["corner"].items()}
            self.magic_tech = Path(_expand(doc["magic"]["tech"], where + " [magic] tech"))
            self.magic_rc = Path(_expand(doc["magic"]["rc"], where + " [magic] rc"))
            self.rules = dict(doc["rules"])
            self.wiring = {name: _femtofarads(value, f"{where} [wiring] {name}")
                           for name, value in doc["wiring"].items()}
        except KeyError as error:
            raise MearungError(f"{where}: missing key {error}") from None
        except TypeError as error:
            raise MearungError(f"{where}: {error}") from None

    def corner(self, name):
        if name not in self.corners:
            raise MearungError(f"{self.path}: no corner '{name}'")
        return self.corners[name]

    def model_files(self, corner):
        words = {
            "process": corner.process,
            "res": self._corner_words[corner.res],
            "cap": self._corner_words[corner.cap],
            "rescap_res": self._rescap_words[corner.res],
            "rescap_cap": self._rescap_words[corner.cap],
        }
        files = [self.model_root / item.format(**words) for item in self._parameters + self._models]
        for path in files:
            if not path.is_file():
                raise MearungError(f"{self.path}: model file not found: {path}")
        return files

    def check_magic(self):
        for path in (self.magic_tech, self.magic_rc):
            if not path.is_file():
                raise MearungError(f"{self.path}: Magic technology file not found: {path}")

    def header(self, corner_name, mismatch=False):
        """Model lines of one corner, for the top of an ngspice deck."""
        corner = self.corner(corner_name)
        lines = [
            f".param {self.mismatch_switch}={1 if mismatch else 0} MC_PR_SWITCH=0 corner_factor=1",
            ".param process_mc_factor=1 mismatch_factor=1",
        ]
        lines += [f'.include "{path}"' for path in self.model_files(corner)]
        lines.append(f".temp {corner.temp}")
        return "\n".join(lines) + "\n"


def load_kit(name):
    path = KIT_DIR / f"{name}.toml"
    if not path.is_file():
        known = ", ".join(sorted(p.stem for p in KIT_DIR.glob("*.toml")))
        raise MearungError(f"{path}: no kit description for '{name}' (known: {known})")
    return Kit(path)
