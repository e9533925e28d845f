# ----------------------------------------------------------------------------
# test_decks.py  deck assembly and ngspice runs of the command benches
# ----------------------------------------------------------------------------

import pytest

from upmixer import decks


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A bench folder with nested includes, a cell netlist, a header and a run folder."""
    write(tmp_path / "benches" / "bench.sp", [
        "bench: a deck for the assembler",
        "* before",
        '.include "parts.inc"',
        "* after",
        ".subckt core a b",
        "Rcore a b 1k",
        ".ends core",
        ".SUBCKT Helper a b",
        "Rhelper a b 2k",
        ".ends",
        "x1 n1 0 core",
        ".end",
    ])
    write(tmp_path / "benches" / "parts.inc", ["* parts", ".include sub/more.inc", "R9 n1 0 9k"])
    write(tmp_path / "benches" / "sub" / "more.inc", ["R8 n1 0 8k"])
    write(tmp_path / "cells" / "netlist.sp", [".SUBCKT CORE a b", "Rdrawn a b 1.1k", ".ENDS", ".subckt other x y", ".ends"])
    write(tmp_path / "cells" / "header.inc", ["* corner header"])
    (tmp_path / "run").mkdir()
    monkeypatch.chdir(tmp_path)
    # ngspice on one thread, whatever the shell sets
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    return tmp_path


def assemble(project, parameters=None, deck="benches/bench.sp"):
    return decks.assemble(project / deck, "cells/header.inc", "cells/netlist.sp", project / "run", parameters)


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def test_assemble_known_deck(project):
    path = assemble(project, {"speed": 2, "mode": "fast"})
    assert path == project / "run" / "bench.sp"
    assert path.read_text().splitlines() == [
        "bench: a deck for the assembler",
        f".include {project / 'cells' / 'header.inc'}",
        f".include {project / 'cells' / 'netlist.sp'}",
        "* before",
        "* parts",
        "R8 n1 0 8k",
        "R9 n1 0 9k",
        "* after",
        ".SUBCKT Helper a b",
        "Rhelper a b 2k",
        ".ends",
        "x1 n1 0 core",
        ".param speed = 2",
        ".param mode = fast",
        ".end",
    ]


def test_assemble_without_parameters_keeps_end_last(project):
    lines = assemble(project).read_text().splitlines()
    assert lines[-2:] == ["x1 n1 0 core", ".end"]
    assert not any(line.startswith(".param") for line in lines)


def test_deck_without_end_fails(project):
    path = project / "benches" / "bench.sp"
    path.write_text(path.read_text().replace(".end\n", ""))
    with pytest.raises(decks.DeckError, match="0 .end lines"):
        assemble(project)


def test_deck_with_two_ends_fails(project):
    # an included file that ends like a deck
    write(project / "benches" / "sub" / "more.inc", ["R8 n1 0 8k", ".end"])
    with pytest.raises(decks.DeckError, match="2 .end lines"):
        assemble(project)


def test_missing_include_fails(project):
    (project / "benches" / "sub" / "more.inc").unlink()
    with pytest.raises(decks.DeckError, match="more.inc"):
        assemble(project)


def test_include_cycle_fails(project):
    write(project / "benches" / "sub" / "more.inc", ['.include "../parts.inc"'])
    with pytest.raises(decks.DeckError, match="includes itself"):
        assemble(project)


def test_netlist_without_subcircuit_fails(project):
    write(project / "cells" / "netlist.sp", ["* no cells", "R1 a 0 1k"])
    with pytest.raises(decks.DeckError, match="defines no subcircuit"):
        assemble(project)


def test_missing_netlist_fails(project):
    (project / "cells" / "netlist.sp").unlink()
    with pytest.raises(decks.DeckError):
        assemble(project)


def test_missing_deck_fails(project):
    with pytest.raises(decks.DeckError):
        assemble(project, deck="benches/absent.sp")


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def test_rejected_deck_fails(project):
    deck = write(project / "run" / "broken.sp", ["broken: a resistor without nodes", "R1 a", ".end"])
    with pytest.raises(decks.DeckError, match="broken.sp failed"):
        decks.run(deck, project / "run")
    assert (project / "run" / "broken.log").is_file()


def test_control_error_fails(project):
    # ngspice exits with status 0 here, so only the log shows the error
    deck = write(project / "run" / "control.sp", [
        "control: a vector that is not there",
        "V1 a 0 1",
        "R1 a 0 1k",
        ".control",
        "op",
        "let doubled = v(absent) * 2",
        "quit",
        ".endc",
        ".end",
    ])
    with pytest.raises(decks.DeckError, match="Error"):
        decks.run(deck, project / "run")


def test_parameter_override_reaches_ngspice(project):
    write(project / "benches" / "bench.sp", [
        "override: a late parameter",
        ".param level = 1",
        ".csparam level = {level}",
        "V1 a 0 {level}",
        "R1 a 0 1k",
        ".control",
        "op",
        "print v(a)",
        "if level > 1",
        "  echo override taken",
        "end",
        "quit",
        ".endc",
        ".end",
    ])
    log = decks.run(assemble(project, {"level": 2}), project / "run")
    assert "override taken" in log
    assert "v(a) = 2.000000e+00" in log


def test_missing_simulator_fails(project, monkeypatch):
    monkeypatch.setenv("PATH", str(project / "run"))
    deck = write(project / "run" / "plain.sp", ["plain: one resistor", "V1 a 0 1", "R1 a 0 1k", ".op", ".end"])
    with pytest.raises(decks.DeckError):
        decks.run(deck, project / "run")
