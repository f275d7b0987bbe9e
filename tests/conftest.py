import pytest


@pytest.fixture
def fake_pdk(tmp_path, monkeypatch):
    """PDK_ROOT at a folder that holds the three ASAP7 model cards as one-line stand-ins."""
    pdk = tmp_path / "pdk"
    card = pdk / "asap7" / "models" / "ngspice"
    card.mkdir(parents=True)
    for name in ("7nm_TT.pm", "7nm_SS.pm", "7nm_FF.pm"):
        (card / name).write_text("* card\n")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    return pdk
