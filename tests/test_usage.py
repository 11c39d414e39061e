from gieflashselect import usage


def test_usage_prints_the_cpu_of_the_deck(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert usage.main() != 0
    (tmp_path / usage.USAGE).write_text("Transient analysis time = 201.25\n")
    assert usage.main() == 0
    assert capsys.readouterr().out.strip() == "cpu_s = 201.2"
