from pathlib import Path

import pytest

from pappixelcolumn import ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "tests" / "cases" / "sequencer_cosim.sp").read_text()
SEQUENCER = ROOT / "build" / "rtl" / "seq.vvp"
CLOCK_PERIOD = 1 / 1.4848e6


def test_sequencer_runs_from_a_folder_with_capitals(tmp_path):
    assert SEQUENCER.exists(), "build the sequencer first (make rtl)"
    folder = tmp_path / "Projects" / "PixelColumn"
    output = ngspice.run(DECK, folder, "cosim", inputs=[SEQUENCER])
    found = ngspice.results(output, ["pch_high", "prst_level"])
    # the reset synchroniser takes two rising edges after RST_N rises at 1 us,
    # and PCH rises with the third, which starts slot 0
    first_edge = 0.5 * CLOCK_PERIOD + CLOCK_PERIOD
    assert found["pch_high"][0] == pytest.approx(first_edge + 2 * CLOCK_PERIOD, abs=0.1 * CLOCK_PERIOD)
    assert found["prst_level"][0] > 1.7  # pixel reset held through the first frame


def test_lower_cased_path_fails(tmp_path):
    assert SEQUENCER.exists(), "build the sequencer first (make rtl)"
    folder = tmp_path / "Projects" / "PixelColumn"
    folder.mkdir(parents=True)
    (folder / "seq.vvp").write_bytes(SEQUENCER.read_bytes())
    deck = DECK.replace('sim_args=["seq.vvp"]', f'sim_args=["{folder / "seq.vvp"}"]')
    with pytest.raises(ngspice.SimulationError, match="Unable to open input file|co-simulator"):
        ngspice.run(deck, folder, "cosim")


def test_missing_sequencer_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DECK, tmp_path / "Run", "cosim")
