import pytest

from beige.spicerun import figures
from tests.test_dacs import RUN_FOLDER, run_condition

# IREF is highest at ff_cold (0.742 V), and the source must still hold it with VDD at its lowest
PIN_HIGH = 0.74
VDD_LOW = 1.14
CONDITIONS = {
    "tt": ("tt", {}),
    "ss_cold": ("ss_cold", {}),
    "ss_hot": ("ss_hot", {}),
    "ff_cold": ("ff_cold", {}),
    "sf_hot": ("sf_hot", {}),
    "ff_hot": ("ff_cold", {"temp": 125}),
    "fs_cold": ("ss_cold", {"process": "fs"}),
    "fs_hot": ("sf_hot", {"process": "fs"}),
}


def source_point(name):
    corner, overrides = CONDITIONS[name]
    body = f"""
vddref vddref 0 {VDD_LOW}
ireference ref 0 50u
xreference out ref vddref reference_mirror
vout out 0 {PIN_HIGH}
.control
op
let headroom_v = @n.xreference.xout.nsg13_lv_pmos[vds] - @n.xreference.xout.nsg13_lv_pmos[vdss]
let current_a = i(vout)
print headroom_v current_a
.endc
"""
    stdout = run_condition(body, RUN_FOLDER / "reference_source" / name, corner, dict(overrides, vdd=VDD_LOW))
    return figures(stdout, ["headroom_v", "current_a"])


@pytest.mark.parametrize("name", sorted(CONDITIONS))
def test_reference_mirror_stays_saturated_at_the_highest_pin_level(name):
    point = source_point(name)
    assert point["headroom_v"] >= 0.1, f"{name}: VDS exceeds Vdsat by {point['headroom_v']:.3f} V"
    assert point["current_a"] == pytest.approx(50e-6, rel=0.03)
