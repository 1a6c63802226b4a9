# Shared test helpers

import concurrent.futures
import contextlib
import functools
import pathlib
import sys
import threading
import time

import klayout.db as kdb
import pytest

from abbmatchcells import draw, spice, tech

CASES = pathlib.Path(__file__).parent / "cases"


def spice_lines(text):
    """Subcircuit lines without comments or blank lines."""
    return [line.split() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


@pytest.fixture
def case_lines():
    def read(name):
        return spice_lines((CASES / name).read_text())
    return read


class Flat:
    """A primitive written to GDS and read back, with its layers flattened."""

    def __init__(self, primitive, path):
        draw.write_gds(primitive.layout, primitive.cell, path)
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def index(self, name):
        return self.layout.find_layer(*tech.layer(name))

    def region(self, name):
        index = self.index(name)
        if index is None:
            return kdb.Region()
        return draw.region_of(self.top, index)

    def shapes(self, name):
        """Every shape of a layer in the hierarchy: (polygon in top coordinates, cell index)."""
        found = []
        iterator = self.top.begin_shapes_rec(self.index(name))
        while not iterator.at_end():
            polygon = iterator.shape().polygon.transformed(iterator.trans())
            found.append((polygon, iterator.cell_index()))
            iterator.next()
        return found

    def label(self, text):
        index = self.index("met1_label")
        for shape in self.top.shapes(index).each():
            if shape.is_text() and shape.text.string == text:
                point = shape.text.trans.disp
                return kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        raise AssertionError(f"no met1 label {text}")


# long simulations on one pool

SHARED = {"monkeypatch", "capsys", "capsysbinary", "capfd", "capfdbinary"}


def runs_alone(item):
    """Whether a test must run while the pool is quiet, because it patches module globals or
    the environment, or reads the output streams, all of which the pool's threads share."""
    return not SHARED.isdisjoint(getattr(item, "fixturenames", ()))


def waits_on(item):
    """(module, fixture) of each pool job that a test waits on. A test module names its
    jobs in BACKGROUND, a map of a module fixture's name to a function of a folder."""
    module = getattr(item, "module", None)
    jobs = getattr(module, "BACKGROUND", {})
    return [(module.__name__, name) for name in jobs if name in item.fixturenames]


@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(items):
    # Run the tests that must run alone first, before the pool starts, because a patch of
    # spice.run or vco.run would reach the pool's runs, and the pool's progress lines would
    # reach a test's captured stderr. The tests that wait on the pool go last, so the rest
    # of the suite runs while it works.
    first = [item for item in items if runs_alone(item)]
    last = [item for item in items if not runs_alone(item) and waits_on(item)]
    middle = [item for item in items if not runs_alone(item) and not waits_on(item)]
    items[:] = first + middle + last


class Cores:
    """One ngspice run for each core, with the runs of the tests ahead of the pool's."""

    def __init__(self, count):
        self.free = count
        self.ahead = 0
        self.condition = threading.Condition()

    @contextlib.contextmanager
    def held(self, first):
        with self.condition:
            self.ahead += first
            try:
                while self.free == 0 or (not first and self.ahead):
                    self.condition.wait()
            finally:
                self.ahead -= first
            self.free -= 1
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


class Background:
    """The session's long simulations, each on a thread of its own.

    Every job that a selected test waits on starts when the first test that need not run
    alone runs, and runs beside the rest of the suite.
    """

    def __init__(self, items, factory):
        self.factory = factory
        self.jobs = {}
        for item in items:
            for key in waits_on(item):
                self.jobs.setdefault(key, item.module.BACKGROUND[key[1]])
        self.pool = None
        self.futures = {}
        self.folders = []
        self.alone = False
        self.patch = pytest.MonkeyPatch()
        self.opened = time.monotonic()

    def log(self, text):
        print(f"background, {time.monotonic() - self.opened:.0f} s: {text}", file=sys.stderr, flush=True)

    def start(self):
        if self.pool is not None or not self.jobs:
            return

        # Hand the cores to the tests' own runs before the pool's. spice.run's semaphore
        # serves its waiters about in the order they came, and a test's short run would
        # otherwise queue behind every waiting study run while the suite's serial part stalls.
        cores = Cores(spice.cores())
        run = spice.run

        @functools.wraps(run)
        def ordered_run(deck, folder, *args, **kwargs):
            place = pathlib.Path(folder).resolve()
            pooled = any(place.is_relative_to(root) for root in self.folders)
            with cores.held(not pooled):
                return run(deck, folder, *args, **kwargs)

        self.patch.setattr(spice, "run", ordered_run)

        # start every job at once
        places = {key: self.factory.mktemp(key[1]) for key in self.jobs}
        self.folders = [place.resolve() for place in places.values()]
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=len(self.jobs),
                                                          thread_name_prefix="background")
        self.log(f"starting {len(self.jobs)} jobs: {', '.join(name for _, name in self.jobs)}")
        for key, job in self.jobs.items():
            self.futures[key] = self.pool.submit(self.timed, key[1], job, places[key])

    def timed(self, name, job, folder):
        self.log(f"{name} started in {folder}")
        began = time.monotonic()
        try:
            return job(folder)
        finally:
            self.log(f"{name} ended after {time.monotonic() - began:.0f} s")

    def settle(self):
        """Wait until every job that has started has ended."""
        running = [future for future in self.futures.values() if not future.done()]
        if running:
            self.log(f"a test that runs alone waits for {len(running)} jobs")
            concurrent.futures.wait(running)

    def future(self, request):
        """The future of the job that a module fixture names, started if it was not."""
        key = (request.module.__name__, request.fixturename)
        if key not in self.jobs:
            raise KeyError(f"{key[0]} has no job {key[1]} in BACKGROUND, or no selected test waits on it")
        self.start()
        if self.alone:
            # a test that runs alone waits here until its jobs end, before its own patches
            self.settle()
        return self.futures[key]

    def result(self, request):
        return self.future(request).result()

    def close(self):
        if self.pool is not None:
            self.pool.shutdown(wait=True)
        self.patch.undo()


@pytest.fixture(scope="session")
def background(request, tmp_path_factory):
    pool = Background(request.session.items, tmp_path_factory)
    yield pool
    pool.close()


@pytest.fixture(autouse=True)
def background_order(request, background):
    # start the pool on the first test that need not run alone, and let one that must
    # run only once the pool is quiet
    if not runs_alone(request.node):
        background.start()
        yield
        return
    background.settle()
    background.alone = True
    yield
    background.alone = False
