# Test set-up
import sys
from pathlib import Path

# Put the study scripts on the path so tests can import their measures
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies"))
