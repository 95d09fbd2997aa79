# ----------------------------------------------------------------------
# test_pending.py  Guard on the list of unmet figures
# ----------------------------------------------------------------------

import pytest

from sidrift import pending


def listing(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_list_holds_no_accuracy_check(root, capsys):
    assert pending.accuracy_rows(root / "signoff" / "pending") == []
    assert pending.main([str(root / "signoff" / "pending")]) == 0
    count = len(pending.rows(root / "signoff" / "pending"))
    assert capsys.readouterr().out == f"pending: {count} rows, no accuracy check among them\n"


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


@pytest.mark.parametrize("key", ["sidrift:ARCS", "sidrift:Arcs:sd_inv/lo_0", "kit:Reference", "sidrift:UNSEEN",
                                 "plan:pAtHs"])
def test_accuracy_row_in_other_case_fails(tmp_path, key):
    path = listing(tmp_path, f"plan:report   not built yet\n{key}   12 % over\n")
    assert pending.accuracy_rows(path) == [(2, key)]
    assert pending.main([str(path)]) == 1


@pytest.mark.parametrize("key", ["sidrift:arc", "sidrift:arcss", "sidrift:ARCSX", "kit:references",
                                 "sidrift:sd_inv:arcs"])
def test_check_name_just_past_an_accuracy_check_passes(tmp_path, key):
    path = listing(tmp_path, f"{key}   not built yet\n")
    assert pending.accuracy_rows(path) == []
    assert pending.main([str(path)]) == 0


def test_last_row_with_its_newline_passes(tmp_path):
    path = listing(tmp_path, "plan:report   not built yet\n")
    assert [(number, parts) for number, parts, _ in pending.rows(path)] == [(1, ["plan", "report"])]
    assert pending.main([str(path)]) == 0


@pytest.mark.parametrize("text", ["plan:report   not built yet", "plan:report   not built yet\nplan:pbti   no",
                                  "plan:report   not built yet\nplan:pb", "plan:report   not built yet\n   ",
                                  "plan:report   not built yet\n# comment", "plan:report   not built yet\n\n "])
def test_list_cut_short_fails(tmp_path, text):
    path = listing(tmp_path, text)
    with pytest.raises(pending.PendingError, match="no newline"):
        pending.rows(path)
    assert pending.main([str(path)]) == 1


@pytest.mark.parametrize("text", ["plan:report   not built yet\nsidrift:liberty\n",
                                  "plan:report   not built yet\nsidrift:liberty   \n",
                                  "plan:report   not built yet\nsidrift:\n"])
def test_row_cut_before_its_reason_fails(tmp_path, text):
    path = listing(tmp_path, text)
    with pytest.raises(pending.PendingError, match=r"pending:2: (a row needs a key and a reason|key)"):
        pending.rows(path)
    assert pending.main([str(path)]) == 1


def test_reason_of_one_character_passes(tmp_path):
    path = listing(tmp_path, "plan:report   not built yet\nsidrift:liberty x\n")
    assert pending.rows(path)[-1] == (2, ["sidrift", "liberty"], "x")
    assert pending.main([str(path)]) == 0


@pytest.mark.parametrize("data, line, offset", [
    (b"\xffplan:report   not built yet\n", 1, 0),
    (b"plan:report   not built yet\nplan:pbti   no \xff\xfe\n", 2, 43),
    (b"plan:report   not built yet\nplan:pbti   caf\xc3\n", 2, 43),
])
def test_bytes_that_are_not_utf8_fail(tmp_path, capsys, data, line, offset):
    path = tmp_path / "pending"
    path.write_bytes(data)
    with pytest.raises(pending.PendingError, match=rf"pending:{line}: byte 0x[0-9a-f]{{2}} at file offset {offset} "):
        pending.rows(path)
    assert pending.main([str(path)]) == 1
    assert f"pending:{line}: byte" in capsys.readouterr().err


def test_utf8_reason_passes(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes("plan:report   \u00b5s figures not built yet\n".encode())
    assert pending.main([str(path)]) == 0
