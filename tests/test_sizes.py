"""Every transistor of the leaf netlists has the size that `make size` prints from its design target."""

import pytest

from kamsa import size


@pytest.fixture(scope="module")
def printed():
    return size.sizes("tt")


def test_every_netlist_device_has_a_target(printed):
    devices = size.netlist_devices()
    assert devices, "no sg13_lv device found in circuits/kamsa_*.spice"
    missing = sorted(set(devices) - set(printed))
    assert not missing, f"devices with no design target in circuits/targets.toml: {missing}"
    stale = sorted(set(printed) - set(devices))
    assert not stale, f"targets with no device in the netlists: {stale}"


def test_every_netlist_device_takes_the_printed_size(printed):
    wrong = []
    for key, (width, length, _model) in size.netlist_devices().items():
        want_w, want_l, _ratio, _how = printed[key]
        if abs(width - want_w) > 1e-6 * max(1.0, want_w) or abs(length - want_l) > 1e-9:
            wrong.append(f"{key}: netlist W={width:g} L={length:g}, printed W={want_w:g} L={want_l:g}")
    assert not wrong, "\n".join(wrong)


def test_grid_and_lookup_known_answers():
    assert size.grid(1.234) == 1.25 and size.grid(7.77) == 7.8 and size.grid(38.6) == 39.0
    table = {"gm_id_per_v": __import__("numpy").array([10.0, 20.0, 30.0, 20.0, 10.0]),
             "id_per_w_ua_um": __import__("numpy").array([0.001, 0.01, 0.1, 1.0, 4.0])}
    # strong side only: 20 /V lies at 1 uA/um there, not at the weak side's 0.01
    assert size.density(table, 20.0) == pytest.approx(1.0)
    assert size.density(table, 15.0) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        size.density(table, 35.0)
