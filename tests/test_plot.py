import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "xschem"))

import plot  # noqa: E402

STYLE = """<style type="text/css">
.l1{
  fill: #0055ee;
  stroke: #0055ee;
  stroke-width: 0.9;
}
.l4{
  fill: #88dd00;
  stroke: #88dd00;
}
</style>
"""


def test_each_element_takes_its_own_layer():
    svg = STYLE + '<path class="l1" d="M0 0L1 1"/>\n<circle class="l4" cx="2" cy="2" r="1"/>\n'
    flat = plot.inline_classes(svg)
    assert '<path fill="#0055ee" stroke="#0055ee" stroke-width="0.9" d="M0 0L1 1"/>' in flat
    assert '<circle fill="#88dd00" stroke="#88dd00" cx="2" cy="2" r="1"/>' in flat
    assert 'class="l' not in flat


def test_unknown_layer_fails():
    with pytest.raises(ValueError):
        plot.inline_classes(STYLE + '<path class="l7" d="M0 0L1 1"/>\n')


def test_svg_without_styles_fails():
    with pytest.raises(ValueError):
        plot.inline_classes('<path class="l1" d="M0 0L1 1"/>\n')
