<!-- Excerpt of design/predicted.md before the f27 column, for the frequency check's tests -->

# Predicted figures of lcosc

## 4 Corners

| Corner | f0 (GHz) | gain (dB) | swing (Vpp) | current (mA) | tail (mA) | Vcm at 27 C (V) | gm/ID n, p at 27 C (S/A) |
|---|---|---|---|---|---|---|---|
| tt | 2.1003 | 10.42 | 3.18 | 2.205 | 1.902 | 1.489 | 7.73, 7.31 |
| slow_hot | 2.1431 | 9.22 | 2.72 | 1.867 | 1.609 | 1.491 | 8.05, 7.62 |
| fast_cold | 2.0298 | 11.58 | 3.75 | 2.613 | 2.253 | 1.490 | 7.39, 6.98 |

## 7 Taps

The default tap, code 4, is the pick at tt.

| Corner | code | ratio | vbias (V) | box (ppm/K) | least box (ppm/K, of vdd) | slope (ppm/K) | required | equivalent | region | left of the window's end |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0.7585 | 2.5030 | 10.77 | 10.77 (0.7585) | +1.24 | -632.7 | -637.3 | negative | 22% |
| slow_hot | 7 | 0.8320 | 2.4960 | 6.37 | 6.37 (0.8320) | +0.88 | -628.9 | -632.1 | negative | 5% |
| fast_cold | 1 | 0.7035 | 2.5326 | 12.95 | 12.95 (0.7035) | +1.80 | -623.5 | -630.3 | negative | 35% |

## 8 Run

The sizing ran 263 operating-point decks and 103 transients.
