import os
import time

import pytest

from measure.runtime import TimingError, benches, markdown


def make_run(root, bench, name, seconds):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    log = folder / "run.log"
    log.write_text("done\n")
    now = time.time()
    os.utime(log, (now + seconds, now + seconds))
    return folder


def test_known_run_times(tmp_path):
    make_run(tmp_path, "rw", "tt", 90)
    make_run(tmp_path, "rw", "ss", 240)
    table = benches(tmp_path)
    assert sorted(round(value) for value in table["rw"]) == [90, 240]
    text = markdown(table)
    assert "| rw | 2 | 5.5 | 4.00 | 2.00 |" in text


def test_run_without_command_file_fails(tmp_path):
    folder = make_run(tmp_path, "march", "tt", 60)
    (folder / "run.log.cmd").unlink()
    with pytest.raises(TimingError, match="no command file"):
        benches(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(TimingError, match="no run folders"):
        benches(tmp_path / "absent")
