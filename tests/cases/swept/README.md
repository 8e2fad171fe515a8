# Swept cases

`datasheet.json` is a test input of the swept bench's post script in `tests/test_benches.py`. It has the shape of `build/datasheet/CORNER/datasheet.json` for a run that exited 1: a point that did not settle, a peer comparison that missed its limit, and both entries in `failures`. Its ok point at 0.9 V lies within 0.02% of the frequency in the swept run log, so only the recorded failures can make the bench refuse it.
