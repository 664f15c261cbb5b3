from .caparray import caparray
from .errors import BadArgument, NotWritten
from .mirror import mirror
from .pair import pair
from .primitive import Primitive, load
from .resarray import resarray
from .ring import ring

__all__ = ["BadArgument", "NotWritten", "Primitive", "caparray", "load", "mirror", "pair", "resarray", "ring"]
