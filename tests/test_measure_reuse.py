from measure import ngspice, reuse

CELLS = """\
.subckt inner a b
R1 a b 1k
.ends
.subckt outer a b
Xi a b inner
.ends
.subckt unused a b
R1 a b 2k
.ends
"""


def deck(folder, instance="outer", seed=1):
    (folder / "header.spice").write_text(f".option seed={seed}\n.temp 27\n")
    return f"""* test
.include "{folder}/header.spice"
.include "{folder}/cells.spice"
V1 a 0 1
X1 a 0 {instance}
.control
op
wrdata {folder}/out.dat v(a)
echo {ngspice.DONE}
.endc
.end
"""


def folder_with(tmp_path, name, cells=CELLS):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text(cells)
    return folder


def test_key_follows_the_reached_subcircuits_only(tmp_path):
    first = folder_with(tmp_path, "first")
    base = reuse.key(deck(first), first)
    unused = folder_with(tmp_path, "unused", CELLS.replace("R1 a b 2k", "R1 a b 3k"))
    assert reuse.key(deck(unused), unused) == base
    nested = folder_with(tmp_path, "nested", CELLS.replace("R1 a b 1k", "R1 a b 1.1k"))
    assert reuse.key(deck(nested), nested) != base


def test_key_follows_the_header_and_the_instance(tmp_path):
    folder = folder_with(tmp_path, "one")
    base = reuse.key(deck(folder), folder)
    assert reuse.key(deck(folder, seed=2), folder) != base
    assert reuse.key(deck(folder, instance="inner"), folder) != base


def test_key_without_a_readable_include_is_none(tmp_path):
    folder = tmp_path / "bare"
    folder.mkdir()
    assert reuse.key(deck(folder), folder) is None


def test_key_with_an_output_outside_the_folder_is_none(tmp_path):
    folder = folder_with(tmp_path, "one")
    text = deck(folder).replace(f"{folder}/out.dat", f"{tmp_path}/elsewhere.dat")
    assert reuse.key(text, folder) is None


def test_kept_entry_is_read_and_a_cut_one_is_not(tmp_path):
    folder = folder_with(tmp_path, "made")
    text = deck(folder)
    (folder / "out.dat").write_text("1 2\n")
    log = folder / "run1.log"
    log.write_text("RUN DONE\n")
    entry = tmp_path / "entry"
    reuse.keep(entry, folder, log, text)
    other = folder_with(tmp_path, "other")
    assert reuse.fetch(entry, other, other / "run2.log")
    assert (other / "out.dat").read_text() == "1 2\n"
    assert (other / "run2.log").read_text() == "RUN DONE\n"
    (entry / "out.dat").write_text("1")
    assert not reuse.fetch(entry, folder_with(tmp_path, "third"), tmp_path / "third.log")


def test_second_run_is_read_back(tmp_path, monkeypatch):
    monkeypatch.setattr(reuse, "STORE", tmp_path / "store")
    first, second = folder_with(tmp_path, "first"), folder_with(tmp_path, "second")
    text, minutes = ngspice.run(first, "rc", deck(first))
    again, reused = ngspice.run(second, "rc", deck(second))
    assert reused == 0.0 and again == text
    assert (second / "out.dat").read_text() == (first / "out.dat").read_text()
    assert (second / "cpu.txt").read_text().split() == ["rc", "0.00", "reused"]
