# Holdout cases

These inputs of the holdout bench's post script are written here by hand. The model's numbers resemble the nominal sweep, but every value in it is different, so a swapped list or index changes the result. The run log has the layout of ngspice's `.meas` printout, and its figures are round numbers for hand calculation.
