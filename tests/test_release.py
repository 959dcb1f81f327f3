import pytest

import synthetic
from hyalinecharge import release
from hyalinecharge.measure import MeasurementError

PARAMS = {"i_in": 4e-6, "t_release": 3e-6, "t_stop": 17e-6, "csrc": 9e-12}


def write(tmp_path, data):
    path = tmp_path / "release.dat"
    synthetic.write_wrdata(path, data, names=release.SIGNALS)
    return path


def make(charge=1e-12, iin_reset=synthetic.VCM, **kwargs):
    return synthetic.run(charge, [(0, 4e-6)], c_node=9.1e-12, t_stop=17e-6, t_release=3e-6,
                         hold_reset=True, iin_reset=iin_reset, **kwargs)


@pytest.mark.parametrize("charge", [0.96e-12, 1.0e-12, 1.04e-12])
def test_known_charge_from_the_release(tmp_path, charge):
    figures = release.analyse(write(tmp_path, make(charge)), PARAMS)
    assert figures["q_release_pc"] == pytest.approx(charge * 1e12, rel=2e-3)
    assert figures["n_release"] >= 40
    assert figures["cf_pf"] == pytest.approx(2.0, rel=0.01)


def test_charge_dumped_at_the_release_shows(tmp_path):
    # Cs left 0.5 V below vcm by reset takes 4.5 pC from the summing node at the release,
    # which about 50 counts must make up
    clean = release.analyse(write(tmp_path, make()), PARAMS)
    dumped = release.analyse(write(tmp_path, make(iin_reset=synthetic.VCM - 0.5)), PARAMS)
    assert clean["q_release_pc"] == pytest.approx(1.0, rel=2e-3)
    assert clean["q_release_pc"] - dumped["q_release_pc"] > 0.05


def test_no_release_gives_no_figure(tmp_path):
    data = make()
    data["en"][:] = 0.0
    with pytest.raises(MeasurementError, match="in_en"):
        release.analyse(write(tmp_path, data), PARAMS)


def test_truncated_run_gives_no_figure(tmp_path):
    with pytest.raises(MeasurementError, match="trace ends"):
        release.analyse(write(tmp_path, make()), dict(PARAMS, t_stop=18e-6))


def test_missing_parameter(tmp_path):
    params = dict(PARAMS)
    del params["i_in"]
    with pytest.raises(MeasurementError, match="i_in"):
        release.analyse(write(tmp_path, make()), params)
