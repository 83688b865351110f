import pytest

from pappixelcolumn import ngspice

LOG = """Note: Starting dynamic gmin stepping
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
RESULT production_colb_refl 0.00292
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
Doing analysis at TEMP = 70.000000 and TNOM = 27.000000
"""


def test_analysis_temperatures_in_order():
    assert ngspice.analysis_temperatures(LOG) == [27.0, 0.0, 70.0]


def test_log_without_analysis_raises():
    with pytest.raises(ngspice.SimulationError):
        ngspice.analysis_temperatures("RESULT gain 42\n")


def test_garbled_temperature_raises():
    with pytest.raises(ngspice.SimulationError):
        ngspice.analysis_temperatures("Doing analysis at TEMP = hot and TNOM = 27.000000\n")


def test_results_collects_in_order_and_rejects_garbled():
    assert ngspice.results("RESULT gain 41.5\nRESULT gain 42.5\n", ["gain"]) == {"gain": [41.5, 42.5]}
    with pytest.raises(ngspice.SimulationError):
        ngspice.results("RESULT gain nan-ish\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.results("RESULT gain 41.5\n", ["offset"])
