from .estimate import estimate
from .loop import LoopError

__all__ = ["estimate", "LoopError"]
