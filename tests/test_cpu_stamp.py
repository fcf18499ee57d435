import os
import time

import pytest

from tinquell import cpu_stamp


def burn(seconds):
    end = time.process_time() + seconds
    while time.process_time() < end:
        pass


def test_own_process_stat():
    before = cpu_stamp.process_stat(os.getpid())[2]
    burn(0.3)
    name, parent, seconds = cpu_stamp.process_stat(os.getpid())
    assert name.startswith("python") or name.startswith("pytest")
    assert parent == os.getppid()
    assert seconds - before == pytest.approx(0.3, abs=0.1)


def test_no_ngspice_above_fails():
    with pytest.raises(LookupError):
        cpu_stamp.ngspice_seconds()


def test_main_outside_ngspice_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cpu_stamp.main() == 1
    assert not (tmp_path / cpu_stamp.FILE).exists()
    assert "no ngspice process" in capsys.readouterr().err


def test_command_stamp_holds_own_cpu(tmp_path):
    burn(0.5)
    seconds = cpu_stamp.write_command_stamp(tmp_path)
    text = (tmp_path / cpu_stamp.FILE).read_text()
    assert text.startswith("command_cpu_s ")
    assert float(text.split()[1]) == pytest.approx(seconds, abs=0.01)
    assert seconds >= 0.5
