"""The model's offset beside the offset row's."""

import pytest

from regfile.model import agreement


def write_log(folder, corner, text):
    run = folder / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_ratio_of_each_corner(tmp_path, capsys):
    write_log(tmp_path, "ss", "offset_mean_mv = 0.55\noffset_sigma_mv = 13.04\n")
    write_log(tmp_path, "sf", "offset_mean_mv = 13.73\noffset_sigma_mv = 15.83\n")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nlatch_offset,ss,15.2,mV,schematic\n"
                      "latch_offset,sf,19.3,mV,schematic\nread_access,ss,2.0,ns,extracted\n")
    assert agreement.main([str(tmp_path), str(values)]) == 0
    out = capsys.readouterr().out
    assert "| ss | 13.04 | 0.55 | 15.20 | 0.86 |" in out
    assert "| sf | 15.83 | 13.73 | 19.30 | 0.82 |" in out


def test_without_a_signoff_run(tmp_path, capsys):
    write_log(tmp_path, "tt", "offset_mean_mv = -4.82\noffset_sigma_mv = 13.13\n")
    assert agreement.main([str(tmp_path), str(tmp_path / "missing.csv")]) == 0
    out = capsys.readouterr().out
    assert "stand alone" in out
    assert "| tt | 13.13 | -4.82 | not run | not run |" in out


def test_garbled_model_log_fails(tmp_path):
    write_log(tmp_path, "ff", "offset_sigma = 14\n")
    with pytest.raises(ValueError, match="no offset_sigma_mv"):
        agreement.model_figures(tmp_path)
    with pytest.raises(ValueError, match="no model run"):
        agreement.model_figures(tmp_path / "empty")
