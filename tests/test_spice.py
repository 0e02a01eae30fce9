# -----------------------------------------------------------------------------
# test_spice.py    printed-figure parsing and header edits
# -----------------------------------------------------------------------------

import pytest

from isebuf import spice

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
supply_3            =  1.823400e-04 from=  2.000000e-06 to=  3.000000e-06
output_3            =  9.712000e-05 from=  2.000000e-06 to=  3.000000e-06
pm_deg = 6.1250000000e+01
"""

HEADER = """.lib /kit/cornerMOSlv.lib mos_ss
.option seed=1 reltol=1e-4
.temp 105
.param vdd=1.08
.param vload=0.25
"""


def test_known_figures():
    values = spice.figures(LOG, ["supply_3", "output_3", "pm_deg"])
    assert values == {"supply_3": pytest.approx(182.34e-6), "output_3": pytest.approx(97.12e-6),
                      "pm_deg": pytest.approx(61.25)}


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError, match="no value"):
        spice.figures(LOG, ["supply_4"])


@pytest.mark.parametrize("garbled", ["pm_deg = nan", "pm_deg = 6.1e+01x", "pm_deg = inf"])
def test_garbled_figure_fails(garbled):
    with pytest.raises(spice.SimulationError):
        spice.figures(garbled, ["pm_deg"])


def test_header_keeps_process_and_replaces_conditions():
    text = spice.corner_header(HEADER, temp=27, vdd=1.2)
    assert "mos_ss" in text and ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 105" not in text and "vdd=1.08" not in text and ".param vload=0.25" in text


def test_header_without_temperature_fails():
    with pytest.raises(spice.SimulationError):
        spice.corner_header(".param vdd=1.08\n", temp=27, vdd=1.2)
