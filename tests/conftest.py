# ------------------------------------------------------------------
# conftest.py  test paths for the ROVEX model
# ------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
