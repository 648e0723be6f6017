"""Mearung sizes and lays out flash converters on open PDKs."""

import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class MearungError(Exception):
    """An input the tool cannot use, named by file and key."""


def read_json(path, what):
    """Read a JSON file the flow wrote, naming the file when it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise MearungError(f"{path}: {what} not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MearungError(f"{path}: not valid JSON ({error})") from None
