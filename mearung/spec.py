import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from mearung import ROOT, MearungError

ENCODER_FORMS = ("and2", "and3")


@dataclass(frozen=True)
class KitSpec:
    name: str
    supply_v: float
    supply_min_v: float
    supply_max_v: float
    full_scale_vpp: float
    nmos: str
    pmos: str
    ladder_resistor: str
    load_resistor: str


@dataclass(frozen=True)
class Spec:
    path: Path
    name: str
    resolution: int
    sample_rate_hz: float
    encoder: str
    clock_duty: float
    budget: dict
    offset_share: dict
    power_share: dict
    kits: dict = field(default_factory=dict)

    @property
    def levels(self):
        return 2 ** self.resolution

    @property
    def half_period_s(self):
        return self.clock_duty / self.sample_rate_hz

    def kit(self, name):
        if name not in self.kits:
            known = ", ".join(sorted(self.kits))
            raise MearungError(f"{self.path}: unknown kit '{name}' (known: {known})")
        return self.kits[name]

    def lsb_v(self, kit):
        return self.kit(kit).full_scale_vpp / self.levels


def _take(table, key, kind, where):
    if key not in table:
        raise MearungError(f"{where}: missing key '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise MearungError(
            f"{where}: key '{key}' must be {kind.__name__}, not {type(value).__name__}")
    return value


def _table(doc, key, where):
    value = _take(doc, key, dict, where)
    return value, f"{where}[{key}]"


def _fractions(table, where):
    shares = {}
    for key, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MearungError(f"{where}: key '{key}' must be a number")
        shares[key] = float(value)
    total = sum(shares.values())
    if abs(total - 1.0) > 1e-6:
        raise MearungError(f"{where}: shares add up to {total:.4g}, not 1")
    return shares


def load_spec(path=None):
    path = Path(path) if path else ROOT / "specs" / "flash5.toml"
    if not path.is_file():
        raise MearungError(f"{path}: specification file not found")
    try:
        doc = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MearungError(f"{path}: not valid TOML ({error})") from None

    where = str(path)
    converter, cwhere = _table(doc, "converter", where)
    budget, bwhere = _table(doc, "budget", where)
    kits_table, kwhere = _table(doc, "kit", where)

    numbers = {}
    for key in ("power_mw", "offset_sigma_lsb", "kickback_plan_lsb", "kickback_limit_lsb",
                "kickback_settle_lsb", "regeneration_fraction", "preamp_tau_fraction",
                "prediction_tolerance", "offset_prediction_tolerance"):
        numbers[key] = _take(budget, key, float, bwhere)
        if numbers[key] <= 0:
            raise MearungError(f"{bwhere}: key '{key}' must be positive")

    # A spread written here would be read by nothing, as the tails take their currents from the bias generator
    if "bias_spread" in budget:
        raise MearungError(f"{bwhere}: key 'bias_spread' is no longer read; the tail currents come from the bias "
                           "generator's prediction")
    offset_share = _fractions(*_table(budget, "offset_share", bwhere))
    power_share = _fractions(*_table(budget, "power_share", bwhere))

    encoder = _take(converter, "encoder", str, cwhere)
    if encoder not in ENCODER_FORMS:
        raise MearungError(f"{cwhere}: key 'encoder' must be one of {', '.join(ENCODER_FORMS)}")
    resolution = _take(converter, "resolution", int, cwhere)
    if not 2 <= resolution <= 8:
        raise MearungError(f"{cwhere}: key 'resolution' must lie between 2 and 8")

    kits = {}
    for name, table in kits_table.items():
        kwhere_one = f"{kwhere}[{name}]"
        if not isinstance(table, dict):
            raise MearungError(f"{kwhere_one}: must be a table")
        values = {key: _take(table, key, float, kwhere_one)
                  for key in ("supply_v", "supply_min_v", "supply_max_v", "full_scale_vpp")}
        names = {key: _take(table, key, str, kwhere_one)
                 for key in ("nmos", "pmos", "ladder_resistor", "load_resistor")}
        if not values["supply_min_v"] <= values["supply_v"] <= values["supply_max_v"]:
            raise MearungError(f"{kwhere_one}: supply_v must lie between supply_min_v and supply_max_v")
        kits[name] = KitSpec(name=name, **values, **names)

    return Spec(
        path=path,
        name=_take(converter, "name", str, cwhere),
        resolution=resolution,
        sample_rate_hz=_take(converter, "sample_rate_hz", float, cwhere),
        encoder=encoder,
        clock_duty=_take(converter, "clock_duty", float, cwhere),
        budget=numbers,
        offset_share=offset_share,
        power_share=power_share,
        kits=kits,
    )
