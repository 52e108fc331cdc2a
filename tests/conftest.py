import pytest


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The command-bench variables with empty header and cells files, and no duty or input frequency set."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_DUTY_PCT", raising=False)
    monkeypatch.delenv("SIGNOFF_FIN_MHZ", raising=False)
    return tmp_path
