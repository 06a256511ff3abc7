"""kascal.figures.read: the `name = number` lines of a bench log."""
import pytest

from kascal import figures


def test_reads_the_named_figures_only():
    text = "Circuit: x\nc1_ff = 1753.78\nother = 1x\n  c2_ff = -2e-3  \n"
    assert figures.read(text, ["c2_ff", "c1_ff"]) == {"c2_ff": -2e-3, "c1_ff": 1753.78}


@pytest.mark.parametrize("text", [
    "c1_ff = 1\n",                      # c2_ff missing
    "c1_ff = 1\nc2_ff = 17x3.2\n",      # unreadable
    "c1_ff = 1\nc2_ff = nan\n",         # not finite
    "c1_ff = 1\nc2_ff = -inf\n",
    "c1_ff = 1\nc2_ff = 2\nc2_ff = 2\n",  # printed twice
    "",
])
def test_missing_garbled_or_doubled_figure_fails(text):
    with pytest.raises(ValueError):
        figures.read(text, ["c1_ff", "c2_ff"])
