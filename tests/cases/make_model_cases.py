# ==============================================================================
# make_model_cases.py -- characterisation files of a known linear stage
# ==============================================================================
"""Writes model/known/*.txt in the wrdata layout that the model decks give.

Every block is frequency-flat and lossless where a test does not need loss:
the gates see half the source EMF through tap 0 and exactly 13.5 dB and
27 dB less through taps 1 and 2, an enabled array has 50 mS and 1 mS of
output conductance, a disabled one none and 3 mS, and the load 5 mS. Each DC
curve is an exact odd polynomial: i = 0.05 vi - 0.02 vi^3 + 0.001 vo vi^2 for
the enabled array, i = 0.003 vo - 0.002 vo^3 for the disabled one and
i = 0.01 vo - 0.004 vo^3 for the load. Run from the project root:
    python3 tests/cases/make_model_cases.py
"""

from pathlib import Path

import numpy as np

CASES     = Path(__file__).resolve().parent / "model" / "known"
FREQUENCY = (1.9e9, 2.0e9, 2.1e9)
STATES    = {1: {"gm": 0.05, "y": 1e-3}, 0: {"gm": 0.0, "y": 3e-3}}
LOAD_S    = 5e-3
TAPS      = (0, 1, 2)


def write(name, columns):
    """columns: list of (name, values); complex values take two columns."""
    header, table = [], []
    for title, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [title, title]
            table += [values.real, values.imag]
        else:
            header.append(title)
            table.append(values)
    rows = [" ".join(header)]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(*table)]
    (CASES / name).write_text("\n".join(rows) + "\n")


def main():
    CASES.mkdir(parents=True, exist_ok=True)
    frequency = np.array(FREQUENCY)
    ones, zeros = np.ones(3, dtype=complex), np.zeros(3, dtype=complex)

    for tap in TAPS:
        gate = 0.5 * 10 ** (-13.5 * tap / 20) * ones
        write(f"input_transfer_tap{tap}.txt", [("frequency", frequency), ("vgate", gate), ("vpin", 0.5 * ones)])
    for state, values in STATES.items():
        write(f"array_drive_state{state}.txt",
              [("frequency", frequency), ("vg", ones), ("vo", zeros), ("io", values["gm"] * ones)])
        write(f"array_output_state{state}.txt",
              [("frequency", frequency), ("vg", zeros), ("vo", ones), ("io", values["y"] * ones)])
        write(f"array_noise_state{state}.txt", [("frequency", frequency), ("onoise_spectrum", [2e-9] * 3)])
    write("load_output.txt", [("frequency", frequency), ("vo", ones), ("io", LOAD_S * ones)])
    write("load_noise.txt", [("frequency", frequency), ("onoise_spectrum", [2e-9] * 3)])
    write("input_noise.txt", [("frequency", frequency), ("onoise_spectrum", [1e-9] * 3)])

    gate, output = np.meshgrid(np.linspace(-0.3, 0.3, 13), np.linspace(-1, 1, 17))
    gate, output = gate.ravel(), output.ravel()
    currents = {1: 0.05 * gate - 0.02 * gate ** 3 + 0.001 * output * gate ** 2,
                0: 0.003 * output - 0.002 * output ** 3}
    for state, current in currents.items():
        write(f"array_dc_state{state}.txt", [("v-sweep", gate), ("vi", gate), ("vo", output), ("io", current)])
    swing = np.linspace(-1, 1, 41)
    write("load_dc.txt", [("v-sweep", swing), ("vo", swing), ("io", 0.01 * swing - 0.004 * swing ** 3)])


if __name__ == "__main__":
    main()
