"""Long session fixtures computed beside the tests (issue 21: run independent flows side
by side on the cores the process has).

A fixture registered here with @job(name) is computed in a forked process started when
collection ends, if a collected test asks for it; the fixture itself then only waits for
that process and reads back what it returned. While the tests before it run (many of
them on one core: a routing, a bench, a generator search), the process keeps the other
core busy. The work is the fixture's own, unchanged: the same flow, the same inputs.

What crosses back is pickled. A job that fails (pytest.fail, an exception, a crash or a
kill) fails every test that asks for the fixture, with the reason. The process's CPU
(its own and its children's) reaches this process's children count when it is joined,
so tests/timing.py counts it in the setup of the first test that reads the fixture; the
time table lists each job's own wall and CPU seconds too. A run stopped early stops the
jobs still running.

PYTEST_DONT_REWRITE: tests/conftest.py imports this module to register its jobs before
pytest reads its pytest_plugins, too late for assertion rewriting (it asserts nothing)."""
from __future__ import annotations

import multiprocessing as mp
import os
import pickle
import resource
import sys
import time
import traceback
from pathlib import Path

import pytest

JOBS: dict[str, object] = {}     # fixture name -> function(folder) -> value


def job(name: str):
    """Register fn(folder) as the background computation of session fixture `name`."""
    def deco(fn):
        JOBS[name] = fn
        return fn
    return deco


def _child(fn, folder: Path) -> None:
    """In the forked process: run fn, write (kind, value, wall, cpu) and leave at once
    (os._exit: none of pytest's exit handlers may run twice)."""
    code = 0
    try:
        os.setpgid(0, 0)      # its own process group: a run stopped early stops its tools too
        out = os.open(folder / "output.txt", os.O_WRONLY | os.O_CREAT | os.O_TRUNC, 0o644)
        os.dup2(out, 1)
        os.dup2(out, 2)
        sys.stdout = os.fdopen(1, "w", buffering=1, closefd=False)
        sys.stderr = os.fdopen(2, "w", buffering=1, closefd=False)
        t0 = time.monotonic()
        try:
            res = ("ok", fn(folder))
        except pytest.fail.Exception as e:
            res = ("fail", str(e))
        except BaseException as e:                          # noqa: BLE001 - reported
            res = ("fail", "".join(traceback.format_exception(e)))
        s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime
        data = pickle.dumps(res + (time.monotonic() - t0, cpu))
        tmp = folder / "result.pickle.part"
        tmp.write_bytes(data)
        tmp.replace(folder / "result.pickle")
    except BaseException:                                   # noqa: BLE001 - exit code says it
        traceback.print_exc()
        code = 3
    finally:
        try:
            sys.stdout.flush()
            sys.stderr.flush()
        finally:
            os._exit(code)


class Background:
    def __init__(self, config):
        self.config = config
        self.procs: dict[str, tuple] = {}
        self.stats: dict[str, tuple[float, float]] = {}     # name -> (wall s, CPU s)

    @pytest.hookimpl(trylast=True)
    def pytest_collection_finish(self, session):
        wanted = {n for it in session.items for n in getattr(it, "fixturenames", ())}
        todo = [n for n in JOBS if n in wanted]
        if not todo:
            return
        factory = self.config._tmp_path_factory
        ctx = mp.get_context("fork")
        sys.stdout.flush()
        sys.stderr.flush()
        for n in todo:
            folder = factory.mktemp(f"background_{n}")
            p = ctx.Process(target=_child, args=(JOBS[n], folder), name=f"fs-{n}", daemon=False)
            p.start()
            self.procs[n] = (p, folder)

    def result(self, name: str):
        if name not in self.procs:
            pytest.fail(f"background job {name} was not started (no collected test asked "
                        f"for it when collection ended)")
        p, folder = self.procs[name]
        p.join()
        log = folder / "output.txt"
        if log.is_file():
            sys.stdout.write(log.read_text(errors="replace"))   # into this test's output
        f = folder / "result.pickle"
        if p.exitcode != 0 or not f.is_file():
            pytest.fail(f"background job {name} ended with exit code {p.exitcode} and no "
                        f"result (its output: {log})")
        kind, value, wall, cpu = pickle.loads(f.read_bytes())
        self.stats[name] = (wall, cpu)
        if kind != "ok":
            pytest.fail(f"background job {name} failed: {value}")
        return value

    def pytest_sessionfinish(self, session):
        import signal
        for p, _ in self.procs.values():
            if p.is_alive():
                try:
                    os.killpg(p.pid, signal.SIGTERM)
                except OSError:
                    p.terminate()
                p.join()


def result(request, name: str):
    """What background job `name` returned (waits for it); the fixture's whole body."""
    bg = request.config.pluginmanager.get_plugin("fs_background")
    return bg.result(name)


def pytest_configure(config):
    config.pluginmanager.register(Background(config), "fs_background")
