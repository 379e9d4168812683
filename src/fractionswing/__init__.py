"""fractionswing: double-height differential split-level (DSL) cells for SKY130."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
