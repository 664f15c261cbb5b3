import sys

from watl.measure.bias import biasdc
from watl.measure.mixer import main

if __name__ == "__main__":
    sys.exit(main(biasdc))
