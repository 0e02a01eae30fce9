# -----------------------------------------------------------------------------
# conftest.py    pytest path to the isebuf package
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

# Plain pytest puts tests/ on the path, not the repository root.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
