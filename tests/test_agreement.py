"""The margin bench's offset beside the offset row's."""

import pytest

from regfile.model import agreement


def write_log(folder, corner, text):
    run = folder / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_equal_figures_agree(tmp_path, capsys):
    write_log(tmp_path, "ss", "offset_mean_mv = 0.551234\noffset_sigma_mv = 15.203456\n")
    write_log(tmp_path, "sf", "offset_mean_mv = 13.730000\noffset_sigma_mv = 19.349012\n")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      'latch_offset,"ss, sigma of 40 samples",15.203456105876937,mV,schematic\n'
                      'latch_offset,"sf, sigma of 40 samples",19.349012,mV,schematic\n'
                      "read_access,ss,2.0,ns,extracted\n")
    assert agreement.main([str(tmp_path), str(values)]) == 0
    out = capsys.readouterr().out
    assert "| ss | 15.20 | 0.55 | 15.20 | yes |" in out
    assert "| sf | 19.35 | 13.73 | 19.35 | yes |" in out


def test_a_different_sigma_fails(tmp_path, capsys):
    # A sigma 2 mV below the row's, as the old sensitivity sum gave
    write_log(tmp_path, "ss", "offset_mean_mv = 0.55\noffset_sigma_mv = 13.04\n")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nlatch_offset,ss,15.2,mV,schematic\n")
    assert agreement.main([str(tmp_path), str(values)]) == 1
    assert "| ss | 13.04 | 0.55 | 15.20 | no, -2.16 mV |" in capsys.readouterr().out


def test_without_a_signoff_run(tmp_path, capsys):
    write_log(tmp_path, "tt", "offset_mean_mv = -4.82\noffset_sigma_mv = 13.13\n")
    assert agreement.main([str(tmp_path), str(tmp_path / "missing.csv")]) == 0
    out = capsys.readouterr().out
    assert "stand alone" in out
    assert "| tt | 13.13 | -4.82 | not run | not run |" in out


def test_garbled_margin_log_fails(tmp_path):
    write_log(tmp_path, "ff", "offset_sigma = 14\noffset_mean_mv = 1.0\n")
    with pytest.raises(ValueError, match="no offset_sigma_mv"):
        agreement.model_figures(tmp_path)
    write_log(tmp_path, "fs", "offset_sigma_mv = 14.0\n")
    with pytest.raises(ValueError, match="no offset_sigma_mv|no offset_mean_mv"):
        agreement.model_figures(tmp_path)
    with pytest.raises(ValueError, match="no margin run"):
        agreement.model_figures(tmp_path / "empty")
