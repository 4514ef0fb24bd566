# ----------------------------------------------------------------------------
# conftest.py            Project root on the import path
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# pytest puts tests/ on the path, not the root that holds eladda
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
