"""Mearung sizes and lays out flash converters on open PDKs."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class MearungError(Exception):
    """An input the tool cannot use, named by file and key."""
