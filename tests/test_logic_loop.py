import pytest

from benches.logic_loop import LoopError, code_of, expected_codes, judge, loop_result

LOG = """No. of Data Rows : 62812
done 1.95125E-06
settled 1.8 1.8 0 0 0 1.8
last 1.8 1.8 0 0 0 1.8
"""


def test_code_of_reads_t0_as_lsb():
    assert code_of([1.8, 0, 0, 0, 0, 0], 1.8) == 1
    assert code_of([0, 0, 0, 0, 0, 1.8], 1.8) == 32
    assert code_of([1.62, 1.62, 0, 0, 0, 1.62], 1.62) == 35


def test_code_of_rejects_a_level_between_the_rails():
    with pytest.raises(LoopError):
        code_of([0.9, 0, 0, 0, 0, 0], 1.8)


def test_loop_result_reads_done_and_both_codes():
    done, code, later = loop_result(LOG, 1.8)
    assert done == pytest.approx(1.95125e-6)
    assert code == later == 35


def test_loop_result_fails_on_a_truncated_or_garbled_log():
    with pytest.raises(LoopError):
        loop_result(LOG.replace("last 1.8 1.8 0 0 0 1.8\n", ""), 1.8)
    with pytest.raises(LoopError):
        loop_result(LOG.replace("done 1.95125E-06", "done $&tdone"), 1.8)
    with pytest.raises(LoopError):
        loop_result(LOG.replace("settled 1.8 1.8 0 0 0 1.8", "settled 1.8 1.8 0 0 0"), 1.8)


def amplitudes(balance):
    """Q over I falls with code, crossing 0 dB at the setting balance (half leg on, code + 0.5)."""
    found = {}
    for code in range(64):
        for half in (0, 1):
            setting = code + 0.5 * half
            found[(code, half, 868000000)] = (1.0, 10 ** (0.1 * (balance - setting) / 20))
    return found


def test_expected_code_is_the_setting_nearest_balance():
    assert expected_codes(amplitudes(20.6), [868e6]) == {868e6: 20}
    assert expected_codes(amplitudes(20.4), [868e6]) == {868e6: 20}
    assert expected_codes(amplitudes(21.1), [868e6]) == {868e6: 21}


def test_expected_code_fails_without_every_code():
    found = amplitudes(20.6)
    del found[(63, 1, 868000000)]
    with pytest.raises(LoopError):
        expected_codes(found, [868e6])


def test_judge_allows_one_step_and_no_more():
    assert judge("case", 1.951e-6, 21, 21, 20) == []
    assert judge("case", 1.951e-6, 19, 19, 20) == []
    assert len(judge("case", 1.951e-6, 22, 22, 20)) == 1
    assert len(judge("case", 1.951e-6, 18, 18, 20)) == 1


def test_judge_counts_a_late_or_missing_done_and_a_moving_code():
    assert len(judge("case", 2.001e-6, 20, 20, 20)) == 1
    assert len(judge("case", 1.0, 20, 20, 20)) == 1
    assert len(judge("case", float("nan"), 20, 20, 20)) == 1
    assert len(judge("case", 1.951e-6, 20, 21, 20)) == 1
