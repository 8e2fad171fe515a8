# Holdout cases

These files are test inputs of the holdout bench's post script in `tests/test_benches.py`. The model's numbers resemble the nominal sweep, but every value in it is different, so a swapped list or index changes the result. Its knots lie on sweep and probe points only, as the fit places them. The run log has the layout of ngspice's `.meas` printout, and its figures are round numbers so that the expected errors can be worked out exactly.
