# ----------------------------------------------------------------------
# test_pending.py  Guard on the list of unmet figures
# ----------------------------------------------------------------------

import pytest

from sidrift import pending


def listing(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_list_holds_no_accuracy_check(root):
    assert pending.accuracy_rows(root / "signoff" / "pending") == []
    assert pending.main([str(root / "signoff" / "pending")]) == 0


@pytest.mark.parametrize("key", ["sidrift:arcs", "sidrift:arcs:sd_inv/lo_0/delay/A-Y/rise",
                                 "kit:reference", "sidrift:unseen:sd_inv", "paths:paths"])
def test_accuracy_row_fails(tmp_path, key):
    path = listing(tmp_path, f"plan:report   not built yet\n{key}   12 % over\n")
    assert pending.accuracy_rows(path) == [(2, key)]
    assert pending.main([str(path)]) == 1


def test_other_rows_pass(tmp_path):
    path = listing(tmp_path, "# comment\n\nplan:report   not built yet\nsidrift:liberty:sd_x/lo_0/present  12 %\n")
    assert pending.accuracy_rows(path) == []
    assert pending.main([str(path)]) == 0


@pytest.mark.parametrize("text", ["plan:report\n", "report   no check named\n", "a:b:c:d   too deep\n",
                                  ":arcs   no name\n"])
def test_garbled_row_fails(tmp_path, text):
    with pytest.raises(pending.PendingError):
        pending.rows(listing(tmp_path, text))
    assert pending.main([str(listing(tmp_path, text))]) == 1


def test_missing_list_fails(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 1
