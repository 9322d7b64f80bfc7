import sys
from pathlib import Path

# repo root, for sevmir_meas
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
