#!/usr/bin/env python3
"""Synthetic measurement cases"""

import math
from pathlib import Path

here = Path(__file__).parent


# Write a PTAT plus CTAT sweep whose sum is 0.6 V - 4e-7 V/C^2 (T - 27)^2
def ptat_ctat():
    rows = []
    for temperature in range(-40, 126, 5):
        ptat = 0.3 * (temperature + 273.15) / 300.15
        ctat = 0.3 - 0.3 * (temperature - 27) / 300.15 - 4e-7 * (temperature - 27) ** 2
        rows.append(f"{temperature:.1f} {ptat + ctat:.12e}")
    if "27.0" not in " ".join(rows):
        rows.append(f"27.0 {0.6:.12e}")
    (here / "tc_ptat_ctat.txt").write_text("\n".join(rows) + "\n")


# Write a one-pole rejection of 60 dB with its pole at 1 kHz, beside a flat 30 dB on the rail
def one_pole():
    rows = []
    for step in range(0, 41):
        frequency = 10 ** (1 + step * 0.15)
        gain = 1e-3 / complex(1, frequency / 1e3)
        rail = 10 ** (-30 / 20)
        rows.append(f"{frequency:.8e} {gain.real:.8e} {gain.imag:.8e} {frequency:.8e} {rail:.8e} 0")
    (here / "psrr_one_pole.txt").write_text("\n".join(rows) + "\n")


# Write a 0.6 V step that starts 10 us into the run and settles with a 5 us time constant
def exponential():
    rows = []
    for step in range(0, 1001):
        time = step * 1e-7
        volts = 0.0 if time < 10e-6 else 0.6 * (1 - math.exp(-(time - 10e-6) / 5e-6))
        rows.append(f"{time:.8e} {volts:.8e}")
    (here / "settle_exponential.txt").write_text("\n".join(rows) + "\n")


ptat_ctat()
one_pole()
exponential()
print("wrote tc_ptat_ctat.txt, psrr_one_pole.txt, settle_exponential.txt")
