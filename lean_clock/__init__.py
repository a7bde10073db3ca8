"""lean-clock: flip-flop cells for IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


class FlowError(RuntimeError):
    """A build step met input it cannot use."""
