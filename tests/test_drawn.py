"""Hand runs take a drawn cell from its extraction only when WHIPCORD_DRAWN names it."""

from whipcord import ngspice


def test_schematic_unless_named(monkeypatch):
    monkeypatch.delenv("WHIPCORD_DRAWN", raising=False)
    assert ngspice.cell_netlist("ctle") == ngspice.ROOT / "build/netlist/ctle.spice"


def test_named_cells_extracted_others_schematic(monkeypatch):
    monkeypatch.setenv("WHIPCORD_DRAWN", "ctle, replica")
    assert ngspice.drawn() == ["ctle", "replica"]
    assert ngspice.cell_netlist("ctle") == ngspice.ROOT / "build/extracted/ctle.spice"
    assert ngspice.cell_netlist("replica") == ngspice.ROOT / "build/extracted/replica.spice"
    assert ngspice.cell_netlist("bias") == ngspice.ROOT / "build/netlist/bias.spice"


def test_missing_extraction_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("WHIPCORD_DRAWN", "nocell")
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    (tmp_path / "build/netlist").mkdir(parents=True)
    (tmp_path / "build/netlist/nocell.spice").write_text(".subckt nocell a b\n.ends\n")
    try:
        ngspice.Bench("probe", ["nocell"], folder=tmp_path / "run")
    except SystemExit as stop:
        assert "build/extracted/nocell.spice" in str(stop)
    else:
        raise AssertionError("a missing extraction must stop the bench")


def test_eye_title_names_the_netlist(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("lane_bench", ngspice.ROOT / "benches/lane.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    extracted = tmp_path / "a.spice"
    extracted.write_text("* ctle, extracted by Magic\n.subckt ctle a b\n.ends\n.subckt bias a\n.ends\n")
    schematic = tmp_path / "b.spice"
    schematic.write_text("** sch_path: ctle.sch\n.subckt ctle a b\n.ends\n")
    assert bench.netlist_source(extracted) == "CTLE extracted, other blocks schematic"
    assert bench.netlist_source(schematic) == "schematic"
