"""The figures of runs of the project itself (CI's minutes on two and eight cores, the Liberty
characterisation's CPU seconds) are held to what can be checked of them: a positive number, naming a
commit of the history. Each term fails just past its limit, and one record failing among passing ones is
found alone."""
import subprocess

import pytest

from knip import figcheck, kit, measurements as M

RECORDS = ["ci.two_cores.minutes", "ci.eight_cores.minutes", "tspc_dff.typ.liberty_cpu_s"]


def committed() -> dict:
    data = M.load()
    return {k: v for k, v in data.items() if k in RECORDS or k in [f"{r}_commit" for r in RECORDS]}


def failed(data: dict) -> set[str]:
    return {f.key for f in figcheck.run_record_findings(data) if not f.ok}


def head() -> str:
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=kit.ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def test_every_record_is_committed_and_holds():
    data = committed()
    assert sorted(k for k in data if not k.endswith("_commit")) == sorted(RECORDS)
    assert failed(data) == set()


@pytest.mark.parametrize("value, ok", [(1e-3, True), (0.0, False), (-1.0, False), (float("nan"), False),
                                       ("12", False), (None, False), (True, False)])
def test_a_record_must_be_a_positive_number(value, ok):
    data = {"ci.two_cores.minutes": value, "ci.two_cores.minutes_commit": head()}
    assert (failed(data) == set()) is ok


@pytest.mark.parametrize("commit", [None, "", "HEAD", "zzzzzzz", "012345", "0123456789abcdef0123456789abcdef01234567"])
def test_a_record_must_name_a_commit_of_the_history(commit):
    data = {"ci.two_cores.minutes": 30.0, "ci.two_cores.minutes_commit": commit}
    assert failed(data) == {"ci.two_cores.minutes", "ci.two_cores.minutes_commit"}


def test_the_head_commit_short_or_whole_is_in_the_history():
    for commit in (head(), head()[:7]):
        assert failed({"ci.two_cores.minutes": 30.0, "ci.two_cores.minutes_commit": commit}) == set()


def test_one_bad_record_among_good_ones_is_found_alone():
    data = committed()
    data["ci.eight_cores.minutes_commit"] = "0123456789abcdef0123456789abcdef01234567"
    assert failed(data) == {"ci.eight_cores.minutes", "ci.eight_cores.minutes_commit"}
    data = committed()
    data["tspc_dff.typ.liberty_cpu_s"] = 0.0
    assert failed(data) == {"tspc_dff.typ.liberty_cpu_s"}


def test_a_git_that_cannot_run_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert failed({"ci.two_cores.minutes": 30.0, "ci.two_cores.minutes_commit": "abcdef0"}) == \
        {"ci.two_cores.minutes", "ci.two_cores.minutes_commit"}
