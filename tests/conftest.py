# ==============================================================================
# conftest.py -- import path for the project's own package
# ==============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
