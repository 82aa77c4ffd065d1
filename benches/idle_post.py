#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from logic import power  # noqa: E402

if __name__ == "__main__":
    power.main("idle")
