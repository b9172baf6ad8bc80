import sys
from pathlib import Path

# the project's packages, measure and model, wherever pytest is started from
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
