import pytest


def test_cells_take_the_drawn_core_extracted_only_where_it_is_built(tmp_path):
    from oshcyc import convert, kit
    config = tmp_path / "config.toml"
    config.write_text('''[library]
cells = ["bias", "mdac_core"]
[[cell]]
name = "mdac_core"
extracted = "build/none/mdac_core.spice"
schematic = ["spice/mdac_core.sp", "spice/opamp.sp"]
''')
    files, extracted = convert.cell_files(config)
    assert files == [kit.ROOT / "spice" / "bias.sp", kit.ROOT / "spice" / "mdac_core.sp",
                     kit.ROOT / "spice" / "opamp.sp"]
    assert extracted == []

    built = tmp_path / "mdac_core.spice"
    built.write_text(".subckt mdac_core a\n.ends\n")
    config.write_text(config.read_text().replace("build/none/mdac_core.spice", str(built)))
    files, extracted = convert.cell_files(config)
    assert files == [kit.ROOT / "spice" / "bias.sp", built] and extracted == ["mdac_core"]


def test_cells_of_the_sign_off_configuration_hold_the_core():
    from oshcyc import convert
    files, _ = convert.cell_files()
    names = [path.name for path in files]
    assert "mdac_core.spice" in names or "mdac_core.sp" in names
    assert "comparator.sp" in names and "clock_phases.sp" in names


def test_cells_of_a_configuration_without_a_library_fail(tmp_path):
    from oshcyc import convert
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "mdac_core"\n')
    with pytest.raises(KeyError):
        convert.cell_files(config)
