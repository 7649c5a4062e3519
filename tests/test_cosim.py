# ==============================================================================
# test_cosim.py  -  choice of the Icarus compiler for ngspice's d_cosim
# ==============================================================================

import stat

import pytest

from tsense import cosim


def fake_iverilog(folder, version):
    """An iverilog in folder that prints the given version for -V."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "iverilog"
    script.write_text(f"#!/bin/sh\necho 'Icarus Verilog version {version} (stable) ()'\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script


def fake_ngspice(root, runtime):
    """An ngspice in root/bin with a libvvp.so naming runtime beside it."""
    (root / "bin").mkdir(parents=True)
    (root / "bin" / "ngspice").write_text("#!/bin/sh\n")
    (root / "bin" / "ngspice").chmod(0o755)
    (root / "lib" / "ngspice").mkdir(parents=True)
    (root / "lib" / "ngspice" / "libvvp.so").write_bytes(b"\x7fELF\x00" + runtime + b"\x00more\x00")


def test_runtime_version_read_from_library(tmp_path):
    library = tmp_path / "libvvp.so"
    library.write_bytes(b"\x00runtime\x0013.0 (stable)\x00x\x0013.0 (stable)\x00")
    assert cosim.runtime_version(library) == "13.0"


def test_runtime_version_with_two_versions_fails(tmp_path):
    library = tmp_path / "libvvp.so"
    library.write_bytes(b"\x0012.0 (stable)\x00\x0013.0 (devel)\x00")
    with pytest.raises(RuntimeError, match="2 Icarus versions"):
        cosim.runtime_version(library)


def test_runtime_version_without_library_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no Icarus runtime"):
        cosim.runtime_version(tmp_path / "libvvp.so")


def test_icarus_skips_an_earlier_compiler_of_another_version(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "local", b"13.0 (stable)")
    old = fake_iverilog(tmp_path / "usr", "12.0")
    new = fake_iverilog(tmp_path / "local" / "bin", "13.0")
    monkeypatch.setenv("PATH", f"{old.parent}:{new.parent}")
    assert cosim.icarus() == new


def test_icarus_takes_the_first_match_on_path(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "local", b"13.0 (stable)")
    first = fake_iverilog(tmp_path / "a", "13.0")
    fake_iverilog(tmp_path / "b", "13.0")
    monkeypatch.setenv("PATH", f"{first.parent}:{tmp_path / 'b'}:{tmp_path / 'local' / 'bin'}")
    assert cosim.icarus() == first


def test_icarus_without_a_match_fails_naming_what_it_found(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "local", b"13.0 (stable)")
    old = fake_iverilog(tmp_path / "usr", "12.0")
    monkeypatch.setenv("PATH", f"{old.parent}:{tmp_path / 'local' / 'bin'}")
    with pytest.raises(RuntimeError, match=r"runtime 13\.0 \(found .*usr/iverilog\)"):
        cosim.icarus()


def test_icarus_without_ngspice_fails(tmp_path, monkeypatch):
    fake_iverilog(tmp_path / "usr", "13.0")
    monkeypatch.setenv("PATH", str(tmp_path / "usr"))
    with pytest.raises(RuntimeError, match="ngspice is not on PATH"):
        cosim.icarus()
