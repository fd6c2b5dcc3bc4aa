#!/usr/bin/env python3
"""Writes tests/cases/peak_truncated/rf.txt: a peak run that stopped at 15 ns of its 24."""
from pathlib import Path

import numpy as np

F0 = 2.4e9

time = np.arange(0, 15e-9, 50e-12)
columns = {
    "time": time,
    "vout": np.cos(2 * np.pi * F0 * time),
    "pdc": np.full_like(time, 0.05),
    "pin": np.full_like(time, 0.001),
    "vdg_p": 4.0 * (0.5 + 0.5 * np.sin(2 * np.pi * F0 * time)),
    "vdg_n": 4.0 * (0.5 - 0.5 * np.sin(2 * np.pi * F0 * time)),
    "vds_p": np.full_like(time, 1.2),
    "vds_n": np.full_like(time, 1.2),
}
rows = np.column_stack(list(columns.values()))
text = " ".join(columns) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n"
(Path(__file__).parent / "peak_truncated" / "rf.txt").write_text(text)
