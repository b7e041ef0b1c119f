import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The benches import each other by bare name
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))
