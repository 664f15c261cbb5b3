from .errors import BadArgument
from .pair import pair
from .primitive import Primitive, load
from .ring import ring

__all__ = ["BadArgument", "Primitive", "load", "pair", "ring"]
