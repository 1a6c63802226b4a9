# Sizing loop: two workers of one study against a throwaway PostgreSQL cluster

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import optuna
import pytest

from abbmatchcells import spice
from conftest import CASES

TRIALS = 2
TIMEOUT = 120


# usual places of system programs, for a PATH without the sbin folders
SYSTEM_FOLDERS = ("/usr/local/sbin", "/usr/local/bin", "/usr/sbin", "/usr/bin", "/sbin", "/bin")


def find_tool(name, folders=SYSTEM_FOLDERS):
    """A program from PATH, else from the folders in turn; a missing one fails the test in one line."""
    path = shutil.which(name) or shutil.which(name, path=os.pathsep.join(str(folder) for folder in folders))
    if not path:
        pytest.fail(f"{name} is not on PATH or in {', '.join(str(folder) for folder in folders)}",
                    pytrace=False)
    return path


def postgres_tools():
    """initdb and pg_ctl, which Debian keeps in a versioned folder off PATH."""
    versions = sorted(pathlib.Path("/usr/lib/postgresql").glob("*/bin"), reverse=True)
    return {name: find_tool(name, (*versions, *SYSTEM_FOLDERS)) for name in ("initdb", "pg_ctl")}


@pytest.fixture
def cluster():
    """A cluster on a Unix socket in a temporary folder, run as the postgres user when
    the tests run as root, and stopped and removed afterwards."""
    tools = postgres_tools()
    folder = pathlib.Path(tempfile.mkdtemp(prefix="abbmatchcells-pg-"))
    prefix = []
    if os.geteuid() == 0:
        shutil.chown(folder, "postgres", "postgres")
        prefix = [find_tool("runuser"), "-u", "postgres", "--"]
    data, log = folder / "data", folder / "server.log"

    def as_owner(*command):
        return subprocess.run(prefix + list(command), capture_output=True, text=True, timeout=TIMEOUT)

    result = as_owner(tools["initdb"], "-D", str(data), "-U", "postgres", "--auth=trust", "--no-sync")
    assert result.returncode == 0, result.stderr
    options = f"-k {folder} -c listen_addresses='' -c fsync=off"
    result = as_owner(tools["pg_ctl"], "-D", str(data), "-o", options, "-l", str(log), "-w", "start")
    assert result.returncode == 0, result.stderr + (log.read_text() if log.exists() else "")
    try:
        yield f"postgresql+psycopg2://postgres@/postgres?host={folder}"
    finally:
        as_owner(tools["pg_ctl"], "-D", str(data), "-m", "immediate", "-w", "stop")
        shutil.rmtree(folder, ignore_errors=True)


def test_tools_are_found_off_path(monkeypatch, tmp_path):
    program = tmp_path / "sbin" / "abbmatchcells-missing-tool"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert find_tool("abbmatchcells-missing-tool", (tmp_path / "bin", program.parent)) == str(program)


def test_a_missing_tool_fails_in_one_line(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception) as failure:
        find_tool("abbmatchcells-missing-tool", (tmp_path / "sbin",))
    message = str(failure.value)
    print(message)
    assert message == f"abbmatchcells-missing-tool is not on PATH or in {tmp_path / 'sbin'}"


def sizing(*arguments, folder):
    command = [sys.executable, "-m", "abbmatchcells.sizing", "--sizes", str(CASES / "vco_sizes_before_sizing.toml"),
               "--folder", str(folder), "--steps", "area", "--workers", "1", *arguments]
    return subprocess.Popen(command, cwd=spice.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_two_workers_write_to_one_study(cluster, tmp_path):
    creator = sizing("--storage", cluster, "--study", "shared", "--create", folder=tmp_path)
    output = creator.communicate(timeout=TIMEOUT)[0]
    assert creator.returncode == 0, output

    # both workers start before either is waited on
    workers = [sizing("--storage", cluster, "--study", "shared", "--worker", str(index), "--trials", str(TRIALS),
                      folder=tmp_path / f"worker{index}") for index in range(2)]
    outputs = [worker.communicate(timeout=TIMEOUT)[0] for worker in workers]
    for worker, output in zip(workers, outputs):
        assert worker.returncode == 0, output

    study = optuna.load_study(study_name="shared", storage=cluster)
    assert len(study.trials) == 2 * TRIALS
    writers = {trial.user_attrs.get("worker") for trial in study.trials}
    assert len(writers) == 2, writers
    # a trial whose sizes can't be drawn fails, and none is left running
    assert all(trial.state.is_finished() for trial in study.trials)
    assert sum(1 for trial in study.trials if trial.user_attrs.get("base")) == 1


def test_a_refused_storage_url_fails(tmp_path):
    worker = sizing("--storage", "nodb://nowhere", "--study", "shared", "--create", folder=tmp_path)
    output = worker.communicate(timeout=TIMEOUT)[0]
    assert worker.returncode != 0
    assert "sizing:" in output
