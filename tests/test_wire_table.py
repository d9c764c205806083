import pytest

from sim import wire_table


def write(path, text):
    path.write_text(text)
    return path


def test_margin_to_the_nearer_limit():
    assert wire_table.margin(23.0, (10, None)) == pytest.approx(13.0)
    assert wire_table.margin(9.0, (None, 10)) == pytest.approx(1.0)
    assert wire_table.margin(-7.7, (-12.5, 12.5)) == pytest.approx(4.8)
    assert wire_table.margin(9.4, (-12.5, 12.5)) == pytest.approx(3.1)
    assert wire_table.margin(11.0, (None, 10)) == pytest.approx(-1.0)
    assert wire_table.margin(None, (10, None)) is None
    assert wire_table.margin(3.0, None) is None


def test_large_move_against_a_tenth_of_the_margin():
    assert wire_table.large(-1.5, 10.0)
    assert wire_table.large(1.5, 10.0)
    assert not wire_table.large(0.9, 10.0)
    assert not wire_table.large(-0.9, 10.0)
    assert wire_table.large(0.1, -1.0)
    assert not wire_table.large(None, 10.0)
    assert not wire_table.large(0.0, 0.0)


def test_table_rows_margins_and_moves(tmp_path):
    limits = write(tmp_path / "limits.toml", '[[spec]]\nname = "band_margin"\nfigure = "ring.band_margin_pct"\nmin = 10\n'
                                             '[[spec]]\nname = "jitter"\nfigure = "model.jitter_ps"\nmax = 4\n')
    before = write(tmp_path / "a.csv", "item,where,value,unit\nband_margin,ss,21.25,%\njitter,tt,2.0,ps\n")
    after = write(tmp_path / "b.csv", "item,where,value,unit\nband_margin,ss,17.25,%\njitter,tt,2.1,ps\n")
    text = wire_table.table(limits, before, after)
    rows = {cells[0]: cells[1:] for cells in (row.split("\n     - ") for row in text.split("   * - ")[1:])}
    assert [cell.strip() for cell in rows["band_margin"]] == ["ss", "%", "21.25", "11.25", "17.25", "7.25", "-4", "yes"]
    assert [cell.strip() for cell in rows["jitter"]] == ["tt", "ps", "2", "2", "2.1", "1.9", "0.1", ""]


def test_missing_figure_reads_not_run(tmp_path):
    limits = write(tmp_path / "limits.toml", '[[spec]]\nname = "duty_low"\nfigure = "duty.duty_min_pct"\nmin = 45\n')
    before = write(tmp_path / "a.csv", "item,where,value,unit\nduty_low,tt,,%\n")
    after = write(tmp_path / "b.csv", "item,where,value,unit\nduty_low,tt,48.5,%\n")
    cells = wire_table.table(limits, before, after).split("* - duty_low")[1].split("\n")
    assert "not run" in cells[3] and "48.5" in cells[5]


def test_garbled_and_missing_inputs_fail(tmp_path):
    limits = write(tmp_path / "limits.toml", '[[spec]]\nname = "jitter"\nfigure = "model.jitter_ps"\nmax = 4\n')
    good = write(tmp_path / "good.csv", "item,where,value,unit\njitter,tt,2.0,ps\n")
    garbled = write(tmp_path / "garbled.csv", "item,where,value,unit\njitter,tt,two,ps\n")
    header = write(tmp_path / "header.csv", "row,where,value\njitter,tt,2.0\n")
    empty = write(tmp_path / "empty.csv", "item,where,value,unit\n")
    for bad in (garbled, header, empty):
        with pytest.raises(wire_table.TableError):
            wire_table.table(limits, good, bad)
    with pytest.raises(FileNotFoundError):
        wire_table.table(limits, good, tmp_path / "absent.csv")
    with pytest.raises(wire_table.TableError):
        wire_table.collect(limits, [tmp_path / "no_run"])


def test_collect_reads_rows_and_printed_figures(tmp_path):
    limits = write(tmp_path / "limits.toml", '[[spec]]\nname = "duty_low"\nfigure = "duty.duty_min_pct"\nmin = 45\n')
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    write(run / "spec" / "values.csv", "row,where,value,unit,netlist\njitter,tt,2.3,ps,schematic\n")
    other = tmp_path / "other"
    (other / "spec" / "duty" / "tt").mkdir(parents=True)
    write(other / "spec" / "duty" / "tt" / "command.log", "duty_min_pct = 47.25\nduty_systematic_pct = 49.9\n")
    (other / "spec" / "pump" / "ss").mkdir(parents=True)
    write(other / "spec" / "pump" / "ss" / "command.log", "reset_width_ps = eighty\n")
    with pytest.raises(wire_table.TableError):
        wire_table.collect(limits, [run, other])
    write(other / "spec" / "pump" / "ss" / "command.log", "reset_width_ps = 87.8\n")
    rows = {(row["item"], row["where"]): row["value"] for row in wire_table.collect(limits, [run, other])}
    assert rows[("jitter", "tt")] == 2.3
    assert rows[("duty_low", "tt")] == 47.25
    assert rows[("duty_low", "ss")] is None
    assert rows[("pump.reset_width_ps", "ss")] == 87.8
    assert rows[("duty.duty_systematic_pct", "tt")] == 49.9


def test_project_rows_from_a_second_file(tmp_path):
    locked = write(tmp_path / "limits.toml", '[[spec]]\nname = "jitter"\nfigure = "model.jitter_ps"\nmax = 4\n')
    project = write(tmp_path / "project.toml", '[[spec]]\nname = "pump_matching"\nfigure = "pump.up_dn_sigma_pct"\nmax = 3\n')
    assert wire_table.limits([locked, project]) == {"jitter": (None, 4), "pump_matching": (None, 3)}


def test_collect_from_one_folder_a_bench_at_another_load(tmp_path):
    limits = write(tmp_path / "limits.toml", '[[spec]]\nname = "duty_low"\nfigure = "duty.duty_min_pct"\nmin = 45\n')
    ring = tmp_path / "ring_tt"
    (ring / "spec").mkdir(parents=True)
    write(ring / "spec" / "values.csv", "row,where,value,unit,netlist\n"
          "band_margin,tt cwire=1.5e-16,26.5,%,schematic\nband_margin_box,tt cwire=1.5e-16 temp=-40 vdd=0.665,24,%,schematic\n")
    duty = tmp_path / "duty_ss"
    (duty / "spec" / "duty" / "ss_cwire_1.5e-16").mkdir(parents=True)
    write(duty / "spec" / "duty" / "ss_cwire_1.5e-16" / "command.log", "duty_min_pct = 48.5\n")
    rows = {(row["item"], row["where"]): row["value"] for row in wire_table.collect([limits], [ring, duty])}
    assert rows[("band_margin", "tt")] == 26.5
    assert rows[("band_margin_box", "tt temp=-40 vdd=0.665")] == 24
    assert rows[("duty_low", "ss")] == 48.5
    assert rows[("duty_low", "tt")] is None
    with pytest.raises(wire_table.TableError):
        wire_table.collect([limits], [tmp_path / "nothing_here"])
    write(ring / "spec" / "values.csv", "row,where,value,unit,netlist\nband_margin,tt,twenty,%,schematic\n")
    with pytest.raises(wire_table.TableError):
        wire_table.collect([limits], [ring, duty])
