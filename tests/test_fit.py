import pytest

from tiltrim import blocks, model, sim

# The mirror run at ff with wcs passives, -40 C, that landed in a false
# operating point, against the flat current of the 27 C run.
FALSE_COLD = (152.9e-9, 93.5e-9, 59.8e-9)
FLAT = (154.8e-9, 154.8e-9, 154.8e-9)
R_NOMINAL = blocks.VREF / (8 * 154.8e-9)


def test_flat_current_passes():
    assert model.check_mirror("27 C", FLAT, R_NOMINAL) == pytest.approx(0.0, abs=1e-12)


def test_sloped_current_is_refused():
    with pytest.raises(model.FitError, match="moves by"):
        model.check_mirror("-40 C", FALSE_COLD, R_NOMINAL)


def test_large_mirror_error_is_refused():
    with pytest.raises(model.FitError, match="mirror error"):
        model.check_mirror("-40 C", tuple(0.9 * current for current in FLAT), R_NOMINAL)


def test_false_loop_point_is_refused():
    working = {"nr": 0.2985, "pg": 0.716, "g5": 0.381, "g6": 0.385}
    blocks.check_loop(working, 1.2, "working")
    with pytest.raises(sim.SimulationError, match="NR at 0.117 V.*g5"):
        blocks.check_loop(dict(working, nr=0.117, g5=0.0013), 1.2, "false")
