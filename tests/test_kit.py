"""kascal.kit: a missing PDK_ROOT or kit is a clear error; the PCells load."""
import pytest

from kascal import kit


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.load_pcells()


def test_kit_not_there():
    with pytest.raises(kit.KitError, match="'nokit' is not installed"):
        kit.kit_root("nokit")
    with pytest.raises(kit.KitError, match="'nokit' is not installed"):
        kit.load_pcells("nokit")


def test_pdk_root_elsewhere(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed"):
        kit.kit_root()


def test_pcells_load():
    lib = kit.load_pcells()
    assert "cmim" in lib.layout().pcell_names()
    layout = kit.new_layout()
    assert layout.dbu == pytest.approx(0.001)


def test_grid():
    assert kit.um(12.0) == 12000
    with pytest.raises(ValueError, match="grid"):
        kit.um(12.001)


def test_pcells_load_in_parallel_processes():
    # the kit's PCell library shares fixed temporary file names between processes (kit.load_pcells)
    import subprocess
    import sys

    code = "from kascal import kit; kit.new_layout(); print('ok')"
    procs = [subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
             for _ in range(8)]
    outs = [p.communicate()[0].decode() for p in procs]
    assert [p.returncode for p in procs] == [0] * 8, outs
