"""Test set-up"""

import sys
from pathlib import Path

# Import the package from the working tree
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
