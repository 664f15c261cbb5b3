import sys

from watl.measure.mixer import main, mixconv

if __name__ == "__main__":
    sys.exit(main(mixconv))
