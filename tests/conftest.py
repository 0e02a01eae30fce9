# -----------------------------------------------------------------------------
# conftest.py    pytest path to the isebuf package
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

# One BLAS thread, like every other worker on the machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# Plain pytest puts tests/ on the path, not the repository root.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
