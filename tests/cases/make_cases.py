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


# Write integrated noise plots whose sources have known shares: core resistors 17, pnps 4, OTA 9, bias 1 and
# the rest 0.25 parts in 31.25 of the power, listed in ngspice's order, reversed, and with one value missing
def noise_sources():
    sources = [
        ("onoise_total.m.xdut.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt", 3e-6),
        ("onoise_total.m.xdut.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt.1overf", 2e-6),
        ("onoise_total.m.xdut.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt.id", math.sqrt(5) * 1e-6),
        ("onoise_total_q.xdut.xcore.x25.qsky130_fd_pr__pnp_05v5_w3p40l3p40", 2e-6),
        ("onoise_total_q.xdut.xcore.x25.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic", 2e-6),
        ("onoise_total_rthermal_xcore_xr2a1", 4e-6),
        ("onoise_total_rthermal_xcore_xr2a1_thermal", 4e-6),
        ("onoise_total_r.xdut.xcore.x3.x0.rend1", 1e-6),
        ("onoise_total.m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8", 1e-6),
        ("onoise_total_rsupply", 0.5e-6),
        ("inoise_total", 4.0e3),
        ("onoise_total", math.sqrt(31.25) * 1e-6),
        ("vn_uvrms", math.sqrt(31.25)),
    ]
    for name, order, drop in [("noise_sources.txt", sources, None), ("noise_sources_reversed.txt", sources[::-1], None),
                              ("noise_sources_short.txt", sources, 3)]:
        lines = ["Title: * synthetic noise case", "Plotname: Integrated Noise", "Flags: real",
                 f"No. Variables: {len(order)}", "No. Points: 1", "Variables:"]
        lines += [f"\t{index}\tv({vector})\tvoltage" for index, (vector, _) in enumerate(order)]
        values = [f"{value:.15e}" for index, (_, value) in enumerate(order) if index != drop]
        lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
        (here / name).write_text("\n".join(lines) + "\n")


ptat_ctat()
one_pole()
exponential()
noise_sources()
print("wrote tc_ptat_ctat.txt, psrr_one_pole.txt, settle_exponential.txt, noise_sources*.txt")
