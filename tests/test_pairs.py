# =============================================================================
# test_pairs.py
# Cells present in both kits
# =============================================================================

import pytest

from stasync.models.pairs import pairs

HD = 'library ("hd") {\n    cell ("sky130_fd_sc_hd__madeup_1") {\n    }\n    cell ("sky130_fd_sc_hd__dfxtp_1") {\n    }\n}\n'
HDLL = 'library ("hdll") {\n    cell ("sky130_fd_sc_hdll__dfxtp_1") {\n    }\n}\n'


def test_made_up_cell_missing_from_one_kit():
    rows = dict(pairs(["madeup_1", "dfxtp_1"], {"sky130_fd_sc_hd": HD, "sky130_fd_sc_hdll": HDLL}))
    assert rows["madeup_1"] == {"sky130_fd_sc_hd": True, "sky130_fd_sc_hdll": False}
    assert rows["dfxtp_1"] == {"sky130_fd_sc_hd": True, "sky130_fd_sc_hdll": True}


def test_kits_name_the_missing_pairs():
    from stasync import kit
    texts = {library: kit.liberty_text(kit.liberty_path(library, "tt_025C_1v80"))
             for library in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")}
    rows = dict(pairs(["dfxtp_1", "dfrtp_1", "sdfrtp_1", "dlxtp_1", "dfrtp_4"], texts))
    missing = sorted(name for name, found in rows.items() if not all(found.values()))
    assert missing == ["dfxtp_1", "dlxtp_1"]
    assert rows["dfxtp_1"]["sky130_fd_sc_hd"] and not rows["dfxtp_1"]["sky130_fd_sc_hdll"]


def test_empty_or_garbled_input_fails():
    with pytest.raises(ValueError, match="no cells"):
        pairs([], {"sky130_fd_sc_hd": HD})
    with pytest.raises(ValueError, match="names no cell"):
        pairs(["dfxtp_1"], {"sky130_fd_sc_hd": HD, "sky130_fd_sc_hdll": "garbled ((("})
