from watl.sim.runner import Deck, Result, SimError, corner_libs, read_wrdata, run, run_many, spiceinit, version

__all__ = ["Deck", "Result", "SimError", "corner_libs", "read_wrdata", "run", "run_many", "spiceinit", "version"]
