import pytest

from mantle.command import answered

USAGE = "usage: probe [A] [B]"


@pytest.mark.parametrize("argv", [["-h"], ["--help"]])
def test_help_exits_0_with_the_usage(argv, capsys):
    assert answered(argv, USAGE, least=0, most=1) == 0
    assert capsys.readouterr().out.strip() == USAGE


@pytest.mark.parametrize("argv, least, most, status", [
    ([], 0, 1, None), (["a"], 0, 1, None), (["a", "b"], 0, 1, 2),
    (["a"], 2, None, 2), (["a", "b"], 2, None, None), (["a", "b", "c"], 2, None, None),
    (["a", "-x"], 0, None, 2), (["--bogus"], 0, 1, 2),
])
def test_counts_just_inside_and_just_past_each_bound_and_options(argv, least, most, status, capsys):
    assert answered(argv, USAGE, least=least, most=most) == status
    assert (USAGE in capsys.readouterr().err) is (status == 2)
