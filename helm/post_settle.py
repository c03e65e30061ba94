"""Settling times of the settle bench from the waveform and the final values that its deck wrote."""

import sys
from pathlib import Path

from helm import measure, post

# half an LSB of the high range
BAND = 2.5e-6
NAMES = ("settle_ns", "settle_down_ns")


def figures(folder):
    wave = measure.read_table(Path(folder) / "settle_wave.txt", 2)
    steps = measure.read_table(Path(folder) / "settle_steps.txt", 3)
    if len(steps) != len(NAMES):
        raise ValueError(f"settle_steps.txt: {len(steps)} steps, expected {len(NAMES)}")
    found = {}
    for name, (edge, final, window_end) in zip(NAMES, steps):
        try:
            seconds = measure.settling_time(wave[:, 0], wave[:, 1], edge, final, BAND, window_end)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
        found[name] = seconds * 1e9
    return found


if __name__ == "__main__":
    sys.exit(post.run("post_settle", figures))
