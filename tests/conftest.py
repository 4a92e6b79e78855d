"""Test setup."""

import sys
from pathlib import Path

# Put the repository root on the import path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
