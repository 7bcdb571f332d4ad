# Test set-up
import sys
from pathlib import Path

# Import the generator package from the tree
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "klayout" / "python"))

# Import the schematic's sizing rules, which need no hdl21
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "schematic"))
