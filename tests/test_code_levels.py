"""Code bits that the loop bench drives into the analog top"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_decks as loop  # noqa: E402


def test_code_bits_follow_the_dco_ports():
    assert loop.CODE_BITS == ([f"acq_seg[{i}]" for i in range(6, -1, -1)] + [f"acq_bin[{i}]" for i in range(2, -1, -1)]
                              + [f"trk_seg[{i}]" for i in range(6, -1, -1)] + [f"trk_bin[{i}]" for i in range(4, -1, -1)])


@pytest.mark.parametrize("acquisition, tracking, segments, binary", [
    (32, 128, [0, 0, 0, 1, 1, 1, 1], [0, 0, 0, 0, 0]),
    (17, 189, [0, 0, 1, 1, 1, 1, 1], [1, 1, 1, 0, 1]),
    (0, 31, [0, 0, 0, 0, 0, 0, 0], [1, 1, 1, 1, 1]),
    (63, 255, [1, 1, 1, 1, 1, 1, 1], [1, 1, 1, 1, 1]),
])
def test_tracking_code_levels(acquisition, tracking, segments, binary):
    levels = loop.code_levels(acquisition, tracking)
    assert len(levels) == len(loop.CODE_BITS)
    assert levels[:10] == loop.acquisition_bits(acquisition)
    assert levels[10:17] == segments
    assert levels[17:] == binary


def test_tracking_levels_count_the_code():
    for tracking in range(256):
        levels = loop.code_levels(0, tracking)
        assert 32 * sum(levels[10:17]) + int("".join(map(str, levels[17:])), 2) == tracking
