import sys

from watl.measure.mixer import main, mixp1db

if __name__ == "__main__":
    sys.exit(main(mixp1db))
