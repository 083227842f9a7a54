import numpy as np
import pytest

import sar

STEP_MV = 0.35


def test_first_trial_is_the_start_code():
    _, _, visited = sar.trim(0.0, STEP_MV)
    assert visited[0] == sar.START_CODE == 0b100000
    assert len(visited) == 6


def test_residual_within_half_step():
    for offset_mv in np.linspace(-31 * STEP_MV, 31 * STEP_MV, 1241):
        _, residual, _ = sar.trim(offset_mv, STEP_MV)
        assert abs(residual) <= STEP_MV / 2 + 1e-12, offset_mv


def test_truncating_search_leaves_up_to_a_step():
    offsets = np.linspace(-31 * STEP_MV, 31 * STEP_MV, 1241)
    residuals = [sar.trim(v, STEP_MV, half_step=False)[1] for v in offsets]
    assert max(abs(r) for r in residuals) > 0.9 * STEP_MV
    assert min(residuals) >= -1e-12


def test_higher_offset_gives_higher_code():
    codes = [sar.trim(v, STEP_MV)[0] for v in (-9.0, -3.1, 0.2, 5.2, 9.0)]
    assert codes == sorted(codes)
    assert codes[0] < 32 <= codes[2] < codes[-1]
