"""Runs a post script's main as signoff would, and reads back its figures."""


def run_post(main, pattern, folder, vdd, monkeypatch, capsys):
    """Exit code, the printed figures by name, and what went to stderr."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    code = main([str(pattern)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err
