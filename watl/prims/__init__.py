from .caparray import caparray
from .compose import Composite, Instance
from .errors import BadArgument, NotWritten
from .mirror import mirror
from .pair import pair
from .primitive import Port, Primitive, load
from .resarray import resarray
from .ring import ring

__all__ = ["BadArgument", "Composite", "Instance", "NotWritten", "Port", "Primitive", "caparray", "load", "mirror",
           "pair", "resarray", "ring"]
