"""Settling bench log reading."""

import pytest

import measure
import settling

LOG = """No. of Data Rows : 4354
transfer_start      =  3.122199e-07
start_b             =  -2.774461e-02
final_b             =  7.292209e-02
step_mv = 100.667
start_vd_mv = -27.7446
settle_signed_pct = 0.279963
late_signed_pct = -2.50102
final_drift_pct = -0.327218
cs_start_mv = 74.2513
transfer_left_pct = 0.0580114
settle_error_pct = 0.279963
Note: Simulation executed from .control section
"""


def test_figures_come_from_the_echoed_lines():
    print("eight figures of a settling log, not the measures' own lines")
    figures = settling.read_figures(LOG)
    assert list(figures) == list(settling.FIGURES)
    assert float(figures["settle_error_pct"]) == pytest.approx(0.279963)
    assert float(figures["late_signed_pct"]) == pytest.approx(-2.50102)
    assert float(figures["transfer_left_pct"]) == pytest.approx(0.0580114)
    assert "start_b" not in figures


def test_failed_measure_fails():
    print("a measure that found no crossing")
    log = LOG.replace("No. of Data Rows : 4354\n",
                      "No. of Data Rows : 4354\n meas tran transfer_end when v(ref)=0.9 rise=1 td=315n failed!\n")
    with pytest.raises(measure.MeasureError, match="transfer_end"):
        settling.read_figures(log)


def test_missing_or_garbled_figure_fails():
    print("a log without settle_error_pct, and steps that are empty, garbled or not a number")
    with pytest.raises(measure.MeasureError, match="settle_error_pct"):
        settling.read_figures(LOG.replace("settle_error_pct = 0.279963\n", ""))
    with pytest.raises(measure.MeasureError, match="step_mv"):
        settling.read_figures(LOG.replace("step_mv = 100.667", "step_mv = "))
    with pytest.raises(measure.MeasureError, match="step_mv"):
        settling.read_figures(LOG.replace("step_mv = 100.667", "step_mv = nan-"))
    with pytest.raises(measure.MeasureError, match="step_mv"):
        settling.read_figures(LOG.replace("step_mv = 100.667", "step_mv = nan"))
