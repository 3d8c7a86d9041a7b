# Lane codes

The lane bench runs with fixed codes until the controller finds them on the model. They live in `benches/lane_codes.toml` and were chosen at tt by the sweeps below, each made by `benches/lane_sweep.py` (one lane run per point, 224 UI, eye height at the DFE summer output as the figure of merit). Every figure here is from the schematic at tt, on the lanes described under each sweep, and none of these lanes is the final one.

The sweeps were run in order: sampling phase, then pole and mix, then tap, and once more the phase after the clock buffer and deserialiser were on transistors, because the clock buffer's delay moves the sampling instant.

## Sampling phase, first pass

CTLE, DFE summers and slicers on transistors; clock buffer, deserialiser, divider, trim and margin DACs behavioural. Pole 1, mix 4, tap 8.

| phase_ps | bit_errors | bits_checked | eye_height_mv | eye_height_i_mv | eye_height_q_mv | pair_peak_mv | energy_pj_per_bit | lane_cpu_s |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 160 | 71.94 | 71.94 | 73.42 | 118.7 | 0.1345 | 80.3 |
| 10 | 0 | 160 | 109.1 | 112.3 | 109.1 | 118.7 | 0.1344 | 77.9 |
| 20 | 0 | 160 | 129.7 | 133.4 | 129.7 | 118.7 | 0.1344 | 75.8 |
| 30 | 0 | 160 | 121.2 | 121.2 | 129.9 | 118.7 | 0.1344 | 89.7 |
| 40 | 0 | 160 | 89.08 | 89.08 | 97.21 | 118.7 | 0.1344 | 99 |
| 50 | 0 | 160 | 37.35 | 37.35 | 44.32 | 118.7 | 0.1345 | 97.2 |
| 60 | 27 | 160 | -61.87 | -61.87 | -49.97 | 118.7 | 0.1345 | 100.8 |
| 70 | 0 | 160 | 20.65 | 22.8 | 20.65 | 118.7 | 0.1345 | 96.1 |

## Pole and mix

Same lane, phase 25 ps, tap 8.

| phase_ps | mix | pole | bit_errors | bits_checked | eye_height_mv | eye_height_i_mv | eye_height_q_mv | pair_peak_mv | energy_pj_per_bit | lane_cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| 25 | 3 | 0 | 0 | 160 | 129.5 | 134.1 | 129.5 | 121.6 | 0.1344 | 74.9 |
| 25 | 4 | 0 | 0 | 160 | 149.5 | 152.9 | 149.5 | 119.2 | 0.1344 | 88.9 |
| 25 | 5 | 0 | 0 | 160 | 120 | 121.8 | 120 | 119.2 | 0.1344 | 77.8 |
| 25 | 6 | 0 | 0 | 160 | 53.49 | 53.49 | 63.24 | 119.2 | 0.1344 | 71.2 |
| 25 | 3 | 1 | 0 | 160 | 104.2 | 105.5 | 104.2 | 118.7 | 0.1344 | 82.4 |
| 25 | 4 | 1 | 0 | 160 | 129.3 | 129.3 | 132.3 | 118.7 | 0.1344 | 77.7 |
| 25 | 5 | 1 | 0 | 160 | 103.1 | 111.5 | 103.1 | 118.7 | 0.1344 | 72.1 |
| 25 | 6 | 1 | 0 | 160 | 39.94 | 46.33 | 39.94 | 118.7 | 0.1344 | 76.2 |
| 25 | 3 | 2 | 0 | 160 | 80.99 | 80.99 | 81.77 | 118.6 | 0.1344 | 70.2 |
| 25 | 4 | 2 | 0 | 160 | 98.41 | 98.41 | 109.6 | 118.6 | 0.1344 | 71.5 |
| 25 | 5 | 2 | 0 | 160 | 82.36 | 82.36 | 89.85 | 118.6 | 0.1344 | 78.6 |
| 25 | 6 | 2 | 0 | 160 | 33.9 | 43.95 | 33.9 | 118.6 | 0.1345 | 70.8 |
| 25 | 3 | 3 | 0 | 160 | 56.77 | 56.77 | 57.81 | 118.6 | 0.1344 | 71.8 |
| 25 | 4 | 3 | 0 | 160 | 74.45 | 74.45 | 79.83 | 118.6 | 0.1344 | 73.3 |
| 25 | 5 | 3 | 0 | 160 | 61.39 | 61.39 | 68.48 | 118.6 | 0.1344 | 72.9 |
| 25 | 6 | 3 | 0 | 160 | 27.82 | 27.82 | 32.3 | 118.6 | 0.1345 | 74.8 |

## Tap

Same lane, phase 25 ps, pole 0, mix 4.

| phase_ps | mix | pole | tap | bit_errors | bits_checked | eye_height_mv | eye_height_i_mv | eye_height_q_mv | pair_peak_mv | energy_pj_per_bit | lane_cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 25 | 4 | 0 | 0 | 0 | 160 | 98.85 | 101.9 | 98.85 | 119.2 | 0.1255 | 63.7 |
| 25 | 4 | 0 | 4 | 0 | 160 | 124 | 127.2 | 124 | 119.2 | 0.13 | 68.5 |
| 25 | 4 | 0 | 8 | 0 | 160 | 149.5 | 152.9 | 149.5 | 119.2 | 0.1344 | 68.7 |
| 25 | 4 | 0 | 12 | 0 | 160 | 148.2 | 154.2 | 148.2 | 119.2 | 0.1387 | 68.6 |
| 25 | 4 | 0 | 16 | 0 | 160 | 122.9 | 128.8 | 122.9 | 119.2 | 0.143 | 69.8 |
| 25 | 4 | 0 | 20 | 0 | 160 | 98.2 | 104.1 | 98.2 | 119.2 | 0.1471 | 64.4 |

## Sampling phase, second pass

Everything on transistors but the trim and margin DACs (behavioural, at code 0). Pole 0, mix 4, tap 10.

| phase_ps | mix | pole | tap | bit_errors | bits_checked | eye_height_mv | eye_height_i_mv | eye_height_q_mv | pair_peak_mv | energy_pj_per_bit | lane_cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 130 | 4 | 0 | 10 | 0 | 160 | 44.61 | 47.04 | 44.61 | 119.3 | 0.1549 | 644.1 |
| 140 | 4 | 0 | 10 | 0 | 160 | 96.97 | 101.2 | 96.97 | 119.2 | 0.1549 | 659.9 |
| 150 | 4 | 0 | 10 | 0 | 160 | 138.1 | 141.9 | 138.1 | 119.2 | 0.1548 | 653.8 |
| 160 | 4 | 0 | 10 | 0 | 160 | 161.3 | 164.7 | 161.3 | 119.2 | 0.1548 | 663.5 |
| 170 | 4 | 0 | 10 | 0 | 160 | 137.4 | 143.8 | 137.4 | 119.2 | 0.1548 | 660.8 |
| 180 | 4 | 0 | 10 | 0 | 160 | 92.19 | 99.13 | 92.19 | 119.2 | 0.1549 | 662.4 |

## Chosen codes

Pole 0 and mix 4 give the largest eye of the 16 codes tried, and tap 10 sits in the middle of the flat top between taps 8 and 12. The sampling phase of 160 ps puts the first rising edge of ckp at the centre of the eye of the second pass. The trims and the margin stay at zero: the lane's schematic has no mismatch, so its slicers need no trim.
