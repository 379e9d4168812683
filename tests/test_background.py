"""tests/background.py: a registered session fixture is computed in a forked process
started when collection ends, only if a collected test asks for it; what it returns comes
back whole; a job that fails, raises or dies fails the tests that read it, with the
reason; its own wall and CPU are kept for the time table."""
import subprocess
import sys
import textwrap
from pathlib import Path

TESTS = Path(__file__).parent

CONFTEST = f"""
import os, sys, time
sys.path.insert(0, {str(TESTS)!r})
import pytest
import background
pytest_plugins = ["background"]

@background.job("good")
def _good(folder):
    print("hello from the job")
    (folder / "ran").write_text("1")
    return {{"pid": os.getpid(), "folder": str(folder), "n": sum(range(10 ** 6))}}

@background.job("unused")
def _unused(folder):
    open(os.environ["FS_TEST_MARK"], "w").write("started")
    return 1

@background.job("raises")
def _raises(folder):
    raise ValueError("no such thing")

@background.job("fails")
def _fails(folder):
    pytest.fail("the flow said no")

@background.job("dies")
def _dies(folder):
    os._exit(5)

for _n in ("good", "unused", "raises", "fails", "dies"):
    globals()["fx_" + _n] = pytest.fixture(scope="session", name=_n)(
        lambda request, _n=_n: background.result(request, _n))
"""

TESTS_PY = """
import os

def test_good(good):
    assert good["pid"] != os.getpid() and good["n"] == 499999500000

def test_good_again(good, request):
    bg = request.config.pluginmanager.get_plugin("fs_background")
    wall, cpu = bg.stats["good"]
    assert wall > 0 and cpu > 0

def test_raises(raises):
    pass

def test_fails(fails):
    pass

def test_dies(dies):
    pass

def test_unused_not_asked():
    pass
"""


def _run(tmp_path, *args):
    (tmp_path / "conftest.py").write_text(CONFTEST)
    (tmp_path / "test_x.py").write_text(TESTS_PY)
    env = {"PATH": "/usr/bin:/bin", "FS_TEST_MARK": str(tmp_path / "mark"),
           "HOME": str(tmp_path)}
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "-rA", f"--basetemp={tmp_path / 'bt'}", *args], cwd=tmp_path,
                          capture_output=True, text=True, env=env, timeout=600)


def test_jobs_return_fail_and_die_as_they_should(tmp_path):
    r = _run(tmp_path)
    out = r.stdout
    assert "PASSED test_x.py::test_good" in out and "PASSED test_x.py::test_good_again" in out, out
    assert "hello from the job" in out, "the job's output is not in its reader's"
    assert "ValueError: no such thing" in out, out
    assert "background job fails failed: the flow said no" in out, out
    assert "background job dies ended with exit code 5" in out, out
    assert "3 errors" in out or "3 error" in out, out
    assert not (tmp_path / "mark").exists(), "a job no collected test asked for was started"
    assert list((tmp_path / "bt").glob("background_good*/ran")), "the job's folder is not its own"


def test_a_job_not_asked_for_is_not_started_and_one_asked_for_is(tmp_path):
    r = _run(tmp_path, "-k", "unused_not_asked")
    assert r.returncode == 0 and not (tmp_path / "mark").exists(), r.stdout
    (tmp_path / "test_y.py").write_text("def test_u(unused):\n    assert unused == 1\n")
    r = _run(tmp_path, "test_y.py")
    assert r.returncode == 0 and (tmp_path / "mark").read_text() == "started", r.stdout
