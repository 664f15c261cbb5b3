"""SG13G2 layout primitives."""
