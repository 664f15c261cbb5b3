import sys

from watl.measure.mixer import main
from watl.measure.startup import startup

if __name__ == "__main__":
    sys.exit(main(startup))
