from pathlib import Path

import numpy as np


def write_wrdata(path, scale_name, scale, vectors):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [scale]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
