"""Writes the specification test cases in this folder, each one edit away from specs/flash5.toml."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
BASE = (HERE.parents[2] / "specs" / "flash5.toml").read_text()

EDITS = {
    "missing_budget_key.toml": ("power_mw = 5.0                   # whole converter, every corner\n", ""),
    "wrong_type.toml": ("resolution = 5", 'resolution = "five"'),
    "bad_encoder.toml": ('encoder = "and2" ', 'encoder = "and4" '),
    "shares_not_one.toml": ("preamp = 0.70", "preamp = 0.80"),
    "garbled.toml": ("[budget]", "[budget"),
    "tight_power.toml": ("power_mw = 5.0 ", "power_mw = 3.0 "),
    "supply_outside_range.toml": ("supply_v = 1.8\n", "supply_v = 2.0\n"),
}

for name, (old, new) in EDITS.items():
    if old not in BASE:
        raise SystemExit(f"{name}: '{old.strip()}' is no longer in specs/flash5.toml")
    text = BASE.replace(old, new, 1)
    (HERE / name).write_text("# Test case, generated from specs/flash5.toml by one edit\n" + text)
