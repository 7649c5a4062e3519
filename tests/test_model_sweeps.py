# ==============================================================================
# test_model_sweeps.py  -  known answers for the model's long sweeps
# ==============================================================================

import json
import math
import random
import shutil
from pathlib import Path

import pytest

from tsense import measure, model_sweeps

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PARAMS = {
    "eta": 1.53, "eta_tc": 2e-4, "k1": 3.8, "n23": 105.0, "vos": 0.018, "curv": -9e-8,
    "iunit": 27e-9, "iunit_tc": 1.5e-4, "ifs": 42e-9, "idump": 8e-9, "boffset": 4e-4,
}


# ------------------------------------------------------------------------------
# Schematic devices and sigmas
# ------------------------------------------------------------------------------

def test_devices_of_the_core():
    core = model_sweeps.devices(ROOT / "xschem" / "ts_core.sch")
    assert core["MA1"] == ("nfet_01v8", 40.0, 2.36)
    assert core["MF1"] == ("pfet_01v8", 2.0, 4.0)


def test_devices_need_a_device(tmp_path):
    path = tmp_path / "empty.sch"
    path.write_text("v {xschem version=3.4.5 file_version=1.2}\n")
    with pytest.raises(ValueError):
        model_sweeps.devices(path)


def test_pelgrom_sigma():
    assert model_sweeps.vth_sigma_v(("nfet_01v8", 4.0, 4.0)) == pytest.approx(0.84e-3)
    assert model_sweeps.vth_sigma_v(("pfet_01v8", 2.0, 8.0)) == pytest.approx(1.465e-3)
    with pytest.raises(ValueError):
        model_sweeps.vth_sigma_v(("nokit_fet", 4.0, 4.0))


def test_design_reads_binary_dac():
    sigmas = model_sweeps.design()
    assert [len(bit) for bit in sigmas["bits"]] == [1, 2, 4, 8, 16, 32]
    assert len(sigmas["dump"]) == 12
    pair1 = math.hypot(*sigmas["pairs"][0])
    assert pair1 == pytest.approx(3.36e-3 * math.sqrt(1 / (40 * 2.36) + 1 / (144 * 2)), rel=1e-6)


def test_design_rejects_a_short_bit(tmp_path):
    for name in ("ts_core.sch", "ts_buf.sch"):
        shutil.copy(ROOT / "xschem" / name, tmp_path / name)
    lines = (ROOT / "xschem" / "ts_dac.sch").read_text().splitlines(keepends=True)
    (tmp_path / "ts_dac.sch").write_text("".join(line for line in lines if "name=MU4_15 " not in line))
    with pytest.raises(ValueError):
        model_sweeps.design(tmp_path)


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def zero_sigmas():
    return {"pairs": [(0.0, 0.0)] * 3, "feeds": [0.0] * 3, "heads": [0.0] * 2,
            "bits": [[0.0] * 2 ** bit for bit in range(6)], "dump": [0.0] * 12, "half": 0.0, "buffer": 0.0}


def test_draw_without_mismatch_keeps_the_fit():
    sample, buffer, offset = model_sweeps.draw(PARAMS, zero_sigmas(), 25.0, 0.0, random.Random(1))
    for name in ("eta", "k1", "n23", "vos", "iunit", "ifs", "idump"):
        assert sample[name] == pytest.approx(PARAMS[name]), name
    assert [sample[f"w{bit}"] for bit in range(6)] == pytest.approx([1, 2, 4, 8, 16, 32])
    assert sample["whalf"] == pytest.approx(0.5)
    assert (buffer, offset) == (0.0, 0.0)


def test_draw_is_seeded():
    sigmas = model_sweeps.design()
    first = model_sweeps.draw(PARAMS, sigmas, 25.0, 4e-4, random.Random(7))
    second = model_sweeps.draw(PARAMS, sigmas, 25.0, 4e-4, random.Random(7))
    assert first == second


def test_feed_2_mismatch_moves_pair_2():
    # feed 2 low by 1 %: A2 carries I2 + I3, B2 carries I2, so N2 rises by about 0.5 %
    sigmas = zero_sigmas()
    sigmas["feeds"] = [0.0, 1.0, 0.0]

    class Fixed:
        def gauss(self, mean, sigma):
            return mean + sigma * 0.01 / 25.0

    sample, _, _ = model_sweeps.draw(PARAMS, sigmas, 25.0, 0.0, Fixed())
    low = math.exp(-0.01)
    assert sample["n23"] / PARAMS["n23"] == pytest.approx((low + 1) / low / 2)
    assert sample["n23"] > PARAMS["n23"]


# ------------------------------------------------------------------------------
# Trim and linearity
# ------------------------------------------------------------------------------

def sensor(gain_per_code=0.003, error=1.0):
    """out = T (1 + (code - 40) g) / error scale, in volts, over TEMPS_C."""
    return [[(temp + measure.KELVIN) * 1e-3 * (1 + (code - 40) * gain_per_code) * error for code in range(measure.CODES)]
            for temp in model_sweeps.TEMPS_C]


def test_trim_lands_on_the_nearest_code():
    outs = sensor(error=1.0 / 1.0121)
    at_35 = outs[model_sweeps.TEMPS_C.index(35.0)]
    result = model_sweeps.trim(outs, at_35, 0.0)
    assert result["best"] == 44
    assert result["picked"] in (43, 44)
    assert abs(result["error_c"]) < 0.5
    assert result["untrimmed_c"] == pytest.approx((1 / 1.0121 - 1) * (70 + measure.KELVIN), abs=1e-6)


def test_trim_follows_the_comparator_offset():
    outs = sensor()
    at_35 = outs[model_sweeps.TEMPS_C.index(35.0)]
    high = model_sweeps.trim(outs, at_35, +3e-3)
    low = model_sweeps.trim(outs, at_35, -3e-3)
    assert high["picked"] > low["picked"]
    assert high["error_cmp_c"] > 0 > low["error_cmp_c"]


def test_linearity_of_a_ramp():
    outs = [0.29 + 0.0006 * code for code in range(measure.CODES)]
    figures = model_sweeps.linearity(outs)
    assert figures["lsb_min_c"] == pytest.approx(0.6)
    assert figures["lsb_max_c"] == pytest.approx(0.6)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["monotonic"]


@pytest.mark.parametrize("swap", [(10, 11), (50, 51)])
def test_linearity_finds_a_fold(swap):
    outs = [0.29 + 0.0006 * code for code in range(measure.CODES)]
    outs[swap[0]], outs[swap[1]] = outs[swap[1]], outs[swap[0]]
    figures = model_sweeps.linearity(outs)
    assert not figures["monotonic"]
    assert figures["lsb_min_c"] == pytest.approx(-0.6)
    assert figures["dnl_lsb"] == pytest.approx(2.0)


def test_linearity_needs_every_code():
    with pytest.raises(ValueError):
        model_sweeps.linearity([0.3] * 63)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_comparator_offsets():
    assert model_sweeps.comparator_offsets(CASES / "model_cmp") == pytest.approx([-0.6745e-3, 0.3255e-3])


@pytest.mark.parametrize("folder", ["model_cmp_garbled", "absent"])
def test_comparator_offsets_garbled_or_missing(folder):
    with pytest.raises(ValueError):
        model_sweeps.comparator_offsets(CASES / folder)


def test_fit_record_needs_its_keys(tmp_path):
    path = tmp_path / "model_fit.json"
    path.write_text(json.dumps({"params": PARAMS, "vdd": 1.8, "corner": "tt"}))
    with pytest.raises(ValueError):
        model_sweeps.read_fit(path)
    path.write_text("{")
    with pytest.raises(ValueError):
        model_sweeps.read_fit(path)
