"""Test signal writers"""

import numpy as np


def write_pairs(path, scale, *columns):
    with open(path, "w") as handle:
        for k, point in enumerate(scale):
            handle.write(" ".join(f"{point:.12e} {column[k]:.12e}" for column in columns) + "\n")
