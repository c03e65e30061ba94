"""Types out the known-answer input files in this folder, in the format that the benches write."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent


def sweep(path, lsb, zero, deviations, note, codes=128):
    # deviations in endpoint LSB, zero at both ends, so the answers are exact by construction
    offsets = np.zeros(128)
    for code, value in deviations.items():
        offsets[code] = value
    start = zero - 64 * lsb
    current = start + lsb * (np.arange(128) + offsets)
    rows = [f"# {note}", " v-sweep         i(vmeter)      "]
    rows += [f" {code:.8e} {value: .8e} " for code, value in zip(range(codes), current)]
    (HERE / path).write_text("\n".join(rows) + "\n")


def wave(path, times, note):
    time = np.arange(0, times["stop"] + 1e-15, times["sample"])
    signal = np.full_like(time, times["start"])
    up = time >= times["rise"]
    signal[up] = times["high"] + (times["start"] - times["high"]) * np.exp(-(time[up] - times["rise"]) / times["tau_up"])
    down = time >= times["fall"]
    level = signal[np.searchsorted(time, times["fall"]) - 1]
    signal[down] = times["start"] + (level - times["start"]) * np.exp(-(time[down] - times["fall"]) / times["tau_down"])
    rows = [f"# {note}", " time            i(vmeter)      "]
    rows += [f" {t:.8e} {value: .8e} " for t, value in zip(time, signal)]
    (HERE / path).write_text("\n".join(rows) + "\n")


sweep("sweep_low_known.txt", 1.02e-6, 0.2e-6, {40: 0.45, 90: -0.3},
      "low range: endpoint LSB 1.02 uA; INL +0.45 at code 40 and -0.3 at 90; worst DNL 0.45; I(64) 0.2 uA")
sweep("sweep_high_known.txt", 4.9e-6, -2.0e-6, {100: -0.35, 20: 0.1},
      "high range: endpoint LSB 4.9 uA; INL -0.35 at code 100 and +0.1 at 20; worst DNL 0.35; I(64) -2.0 uA")
sweep("sweep_short.txt", 1e-6, 0.0, {}, "ideal low range with code 127 missing", codes=127)

steps = dict(sample=5e-9, stop=2.1e-6, start=-320e-6, high=315e-6, rise=100e-9, fall=1.1e-6,
             tau_up=40e-9, tau_down=25e-9)
wave("settle_wave_known.txt", steps,
     "-320 uA to 315 uA at 100 ns with tau 40 ns (221.49 ns to 2.5 uA), back at 1.1 us with tau 25 ns (138.43 ns)")
steps["stop"] = 0.6e-6
wave("settle_wave_truncated.txt", steps, "the known waveform cut at 600 ns")
