#!/usr/bin/env python3
"""Tester wire waveforms"""

from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"
PERIOD = 1e-6
EDGE = 5e-9
LEVELS = {0: "0", 1: "{vtester}"}

SELECT = {"off": 0, "vref": 1, "half": 2, "veb": 3}

# Word sequences: (start time, trim override, trim code, mux select)
SEQUENCES = {
    "testmode": [
        (71e-6, 0, 16, "vref"),
        (1090e-6, 0, 16, "off"),
        (1300e-6, 0, 16, "veb"),
        (1620e-6, 0, 16, "off"),
        (1640e-6, 0, 16, "half"),
    ],
    "teststep": [
        (71e-6, 1, 20, "vref"),
    ],
}

# Shift the first word once VRR_OK is up at every corner. At 41 us the controller was still in reset at
# ss_cold, -40 C, and the word was lost.
TEN_RISE = {"testmode": 70e-6, "teststep": 70e-6}


def word_bits(override, code, select):
    word = (override << 7) | (code << 2) | SELECT[select]
    return [(word >> bit) & 1 for bit in range(7, -1, -1)]


def pwl(points):
    """PWL text from (time, level) steps, each step taking one edge."""
    text, level = ["0 0"], 0
    for time, new in points:
        if new != level:
            text.append(f"{time:.9g} {LEVELS[level]}")
            text.append(f"{time + EDGE:.9g} {LEVELS[new]}")
            level = new
    return " ".join(text)


def wires(sequence):
    clock, data = [], []
    for start, override, code, select in sequence:
        # Change TDI on the falling edge, half a period ahead of each rising edge
        for slot, bit in enumerate(word_bits(override, code, select)):
            data.append((start + slot * PERIOD, bit))
            clock.append((start + slot * PERIOD + PERIOD / 2, 1))
            clock.append((start + (slot + 1) * PERIOD, 0))
    return pwl(clock), pwl(data)


def write(name, sequence):
    clock, data = wires(sequence)
    lines = [
        f"* Pregap tester wires for the {name} bench",
        "* Written by scripts/tester_words.py; edit the word list there, not here.",
        "",
        "* raise TEN while TCK is low",
        f"Vten ten_drive 0 PWL({pwl([(TEN_RISE[name], 1)])})",
        f"Vtck tck_drive 0 PWL({clock})",
        f"Vtdi tdi_drive 0 PWL({data})",
        "",
        "* drive through the channel resistance",
        "Rten ten_drive TEN 1k",
        "Rtck tck_drive TCK 1k",
        "Rtdi tdi_drive TDI 1k",
        "",
    ]
    path = BENCHES / f"{name}_wires.spice"
    path.write_text("\n".join(lines))
    print(f"wrote {path.name}: {len(sequence)} words")


for bench, words in SEQUENCES.items():
    write(bench, words)
