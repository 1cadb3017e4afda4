"""Measurement code on synthetic sweeps"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def run(capsys, *words):
    code = measure.main([str(word) for word in words])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in out.splitlines())}


# Box TC

def test_tc_of_ptat_plus_ctat(capsys):
    # 0.6 V - 4e-7 (T - 27)^2 over -40 to 125 C: the box is 4e-7 * 98^2 / (0.6 * 165)
    code, out, _ = run(capsys, "tc", CASES / "tc_ptat_ctat.txt")
    assert code == 0
    assert figures(out)["tc_ppm"] == pytest.approx(4e-7 * 98**2 / (0.6 * 165) * 1e6, rel=1e-4)


def test_tc_same_in_both_orders():
    temperatures = [-40, 0, 27, 80, 125]
    volts = [0.5990, 0.6004, 0.6000, 0.5996, 0.5980]
    forward = measure.box_tc_ppm(temperatures, volts)
    backward = measure.box_tc_ppm(temperatures[::-1], volts[::-1])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx((0.6004 - 0.5980) / (0.6 * 165) * 1e6)


def test_tc_takes_the_worst_pair_wherever_it_lies():
    rising = measure.box_tc_ppm([-40, 27, 125], [0.598, 0.600, 0.603])
    falling = measure.box_tc_ppm([-40, 27, 125], [0.603, 0.600, 0.598])
    assert rising == pytest.approx(falling) == pytest.approx(0.005 / (0.6 * 165) * 1e6)


def test_tc_nominal_is_taken_at_27_c():
    # A factor of 2 on the nominal voltage would halve or double the figure
    assert measure.box_tc_ppm([-40, 27, 125], [1.0, 1.2, 1.1]) == pytest.approx(0.2 / (1.2 * 165) * 1e6)


@pytest.mark.parametrize("case", ["tc_garbled.txt", "tc_short_row.txt", "no_such_file.txt"])
def test_tc_refuses_bad_input(capsys, case):
    code, out, err = run(capsys, "tc", CASES / case)
    assert code == 1
    assert out == ""
    assert "Error" in err


def test_tc_refuses_one_point_and_repeated_temperature():
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([27], [0.6])
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([27, 27, 125], [0.6, 0.6, 0.59])


# Supply rejection

def test_psrr_of_one_pole(capsys):
    code, out, _ = run(capsys, "psrr", CASES / "psrr_one_pole.txt", "--vectors", 2, "--at", 1e4, 1e6,
                       "--ratio", 0, 1, "--names", "vref_10k", "vref_1m", "vrr_10k", "vrr_1m", "core_10k", "core_1m")
    assert code == 0
    found = figures(out)
    assert found["vref_10k"] == pytest.approx(60 + 10 * math.log10(101), abs=0.01)
    assert found["vref_1m"] == pytest.approx(60 + 10 * math.log10(1 + 1e6), abs=0.05)
    assert found["vrr_10k"] == pytest.approx(30, abs=1e-6)
    assert found["core_10k"] == pytest.approx(found["vref_10k"] - 30, abs=1e-6)


def test_psrr_sign_is_rejection_not_gain():
    assert measure.rejection_db([1e3, 1e5], [0.01, 0.01], 1e4) == pytest.approx(40)
    assert measure.rejection_db([1e3, 1e5], [10, 10], 1e4) == pytest.approx(-20)


def test_psrr_refuses_frequency_outside_sweep_and_bad_columns(capsys):
    with pytest.raises(measure.MeasureError):
        measure.rejection_db([1e3, 1e5], [0.01, 0.01], 1e6)
    code, _, err = run(capsys, "psrr", CASES / "psrr_one_pole.txt", "--vectors", 1, "--at", 1e4, "--names", "x")
    assert code == 1 and "columns" in err


# Settling

def test_settle_of_exponential(capsys):
    # The step starts at 10 us with tau 5 us: 1% is reached 5 us * ln 100 later
    code, out, _ = run(capsys, "settle", CASES / "settle_exponential.txt", "--tolerance", 0.01)
    assert code == 0
    assert figures(out)["settle_us"] == pytest.approx(10 + 5 * math.log(100), abs=0.05)


def test_settle_counts_from_start():
    times = [0, 1, 2, 3, 4, 5]
    volts = [0, 0.5, 0.59, 0.6, 0.6, 0.6]
    assert measure.settle_time(times, volts, 0.01, start=1) == pytest.approx(measure.settle_time(times, volts, 0.01) - 1)


def test_settle_takes_the_last_entry_after_ringing():
    times = [0, 1, 2, 3, 4, 5, 6]
    over = [0, 0.6, 0.7, 0.6, 0.6, 0.6, 0.6]
    under = [0, 0.6, 0.5, 0.6, 0.6, 0.6, 0.6]
    assert measure.settle_time(times, over, 0.01) == pytest.approx(measure.settle_time(times, under, 0.01))
    assert 2 < measure.settle_time(times, over, 0.01) <= 3


def test_settle_refuses_unsettled_and_disordered_waveforms():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 1, 2], [0, 0.3, 0.6], 0.01, final=0.5)
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 2, 1], [0, 0.6, 0.6], 0.01)


# Noise shares

def test_noise_shares_of_known_sources(capsys):
    code, out, _ = run(capsys, "noise-shares", CASES / "noise_sources.txt")
    assert code == 0
    found = figures(out)
    # Shares of power, not of rms volts: the OTA's 3 uV in 5.59 uV is 28.8%, not 53.7%
    assert found["noise_core_resistors_pct"] == pytest.approx(100 * 17 / 31.25, rel=1e-3)
    assert found["noise_core_pnps_pct"] == pytest.approx(100 * 4 / 31.25, rel=1e-3)
    assert found["noise_ota_pct"] == pytest.approx(100 * 9 / 31.25, rel=1e-3)
    assert found["noise_bias_pct"] == pytest.approx(100 * 1 / 31.25, rel=1e-3)
    assert found["noise_other_pct"] == pytest.approx(100 * 0.25 / 31.25, rel=1e-3)
    assert found["noise_core_mos_pct"] == 0
    assert sum(found.values()) == pytest.approx(100)


def test_noise_shares_same_in_both_orders():
    forward = measure.noise_shares(measure.read_ascii_raw(CASES / "noise_sources.txt"))
    backward = measure.noise_shares(measure.read_ascii_raw(CASES / "noise_sources_reversed.txt"))
    assert forward == pytest.approx(backward)


def test_noise_groups_by_block_and_element():
    assert measure.noise_group("m.xdut.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt") == ("xota", "m")
    assert measure.noise_group("q.xdut.xcore.x25.qsky130_fd_pr__pnp_05v5_w3p40l3p40") == ("xcore", "q")
    assert measure.noise_group("rthermal_xcore_xr2a1") == ("xcore", "r")
    assert measure.noise_group("rsupply") == ("other", "r")


def test_noise_shares_refuse_missing_values_and_a_wrong_total(capsys, tmp_path):
    code, out, err = run(capsys, "noise-shares", CASES / "noise_sources_short.txt")
    assert code == 1 and out == "" and "values" in err
    code, _, err = run(capsys, "noise-shares", CASES / "no_such_file.txt")
    assert code == 1 and "no such file" in err
    text = (CASES / "noise_sources.txt").read_text().splitlines()
    at = text.index("Values:") + 12
    text[at] = "\t1.0e-05"
    wrong = tmp_path / "wrong_total.txt"
    wrong.write_text("\n".join(text) + "\n")
    code, _, err = run(capsys, "noise-shares", wrong)
    assert code == 1 and "add up" in err
