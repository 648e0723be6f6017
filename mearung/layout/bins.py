import re
from functools import lru_cache

from mearung import MearungError

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
BIN = re.compile(r"^\.model\s+(\S+)\.(\d+)\s+\w+\s*\n((?:\+.*\n){1,3})", re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)")


def _model_file(kit):
    files = [path for path in kit.model_files(kit.corner("tt")) if path.name == "models_fet.spice"]
    if not files:
        raise MearungError(f"{kit.path}: no models_fet.spice among the model files")
    return files[0]


@lru_cache(maxsize=8)
def _bins(path, device):
    text = path.read_text()
    start = None
    for match in SUBCKT.finditer(text):
        if match.group(1) == device:
            start = match.end()
            break
    if start is None:
        raise MearungError(f"{path}: no subcircuit {device}")
    end = text.find(".ends", start)
    body = text[start:end]
    inner = re.search(r"^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body, re.MULTILINE)
    if not inner:
        raise MearungError(f"{path}: subcircuit {device} has no MOS line")
    name = inner.group(1)
    found = []
    for match in BIN.finditer(text):
        if match.group(1) != name:
            continue
        values = dict((key, float(value) * 1e6) for key, value in VALUE.findall(match.group(3)))
        if len(values) != 4:
            raise MearungError(f"{path}: model {name}.{match.group(2)} has no complete bin limits")
        found.append((values["lmin"], values["lmax"], values["wmin"], values["wmax"]))
    if not found:
        raise MearungError(f"{path}: no bins for model {name} of {device}")
    return tuple(found)


def covered(kit, device, width, length):
    """True when one finger of this width and length falls inside a model bin."""
    eps = 1e-6
    for lmin, lmax, wmin, wmax in _bins(_model_file(kit), device):
        if lmin - eps <= length <= lmax + eps and wmin - eps <= width <= wmax + eps:
            return True
    return False
