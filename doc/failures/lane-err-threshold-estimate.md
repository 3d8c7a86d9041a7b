# lane: err[7:0] judged against an estimated slicer E threshold

The first lane run on trained codes (tt, margin 61, outside sign-off, 2026-12-20) reported 4 err errors in 66 compared samples while every data bit was right.

## Cause

The bench took slicer E's threshold as the margin code times the margin DAC's step, which characterisation measures at ±16 codes (2.19 mV a code at tt): 133.6 mV at code 61. The DAC's step grows towards its end, and the threshold that characterisation's bisection finds at code 61 is 148.0 mV. Samples between the two, more than 10 mV above the estimate, were expected to give err = 1 and gave 0.

## Fix

The lane bench measures slicer E's threshold at its trained trim and margin codes with the same bisection (`python -m model.characterise --threshold e,TRIM,MARGIN`, about 7 CPU s) and compares err[7:0] against that. The same run's data then gave 0 err errors. The model still uses one step per code for training, so the margin code it adapts to is an estimate of the data level and not the level itself.
