from pathlib import Path

# REPOSITORY
ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
DESIGNS = ROOT / "designs"
SIGNOFF = ROOT / "signoff"
LIMITS = SIGNOFF / "ldo18.limits.toml"
CONFIG = SIGNOFF / "ldo18.toml"
PENDING = SIGNOFF / "pending"
EXTRACTED = ROOT / "build" / "extracted"  # signoff extract writes the flat netlists here
