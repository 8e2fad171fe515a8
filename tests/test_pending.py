import pytest

from urchin_ring import pending

GATE = "vco:spec:frequency_unseen"


def test_no_accuracy_gate_stands_on_the_pending_list():
    assert pending.standing(pending.PENDING.read_text()) == []


@pytest.mark.parametrize("row", ["vco:spec:frequency_unseen", "vco:spec:*", "vco:spec:frequency_*", "v*:spec:frequency_unseen",
                                 "vco:spec", "vco-base:spec:frequency_unseen"])
def test_rows_that_cover_a_gate(row):
    assert pending.standing(f"urchin:vdd_sweep  not built\n{row}  not built yet\n", [GATE]) == [(row, GATE)]


@pytest.mark.parametrize("row", ["vco:spec:frequency_swept", "vco:models:frequency_unseen", "cells_plain:spec:frequency_unseen",
                                 "vcox:spec:frequency_unseen", "urchin:frequency_unseen"])
def test_rows_that_do_not_cover_a_gate(row):
    assert pending.standing(f"{row}  other work\n", [GATE]) == []


@pytest.mark.parametrize("text", ["vco:spec:frequency_unseen\n", "frequency_unseen  no check named\n", "vco::x  empty check\n",
                                  "a:b:c:d  four parts\n"])
def test_garbled_row_fails(text):
    with pytest.raises(pending.PendingError):
        pending.standing(text, [GATE])
