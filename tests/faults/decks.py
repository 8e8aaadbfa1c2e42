"""DELIBERATE TEST BUGS in a bench's deck: each takes the text of a deck a bench wrote and returns
a damaged copy that a test runs in its place.

  ref_held_at_vdd   the column read's REF tied to VDD (a dummy column that never discharges).
                    Caught by: the column read's margin check on a stored 0 (tests/test_34)."""
from __future__ import annotations

import re


def ref_held_at_vdd(deck: str) -> str:
    """Deliberate test bug: REF tied to VDD by a 0 V source beside the sense amp. Caught by: the
    column read's margin check on a stored 0 (its DL sags by coupling and kickback, REF does not)."""
    out, n = re.subn(r"^(XSA dl ref sae q qb vdd 0 gd_senseamp)$", r"\1\nVREFHELD ref vdd 0", deck, count=1, flags=re.M)
    if n != 1:
        raise AssertionError("deliberate test bug: no sense amp on ref in the deck")
    return out
