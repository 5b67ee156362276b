# First run of make model-params

The model bench compares its read with the model on the committed parameter file of its corner,
and fails when that file does not exist. The first `make model-params` therefore failed at every
corner, and the generator stopped before it copied any parameters.

The fix lets the generator copy a corner's parameters when the bench reached the model's read
against the macro's and its only error is the missing committed file. Any other error still stops
it. The bench itself still fails without the committed file, so CI can never pass on a corner
whose parameters were not generated.
