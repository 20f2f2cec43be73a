# First plan filter values (model)

## Seen

The first plan's filter is known only by C3 = 2 pF, C3 at about 0.71 of C2 (so C2 about 2.8 pF), and its loop figures: 2.21 MHz and 50.9° at typical, 40° at 1.41 times the loop gain with passives at 1.2, and a shunt pole near 6.4 MHz. Its R1, C1 and R3 are not recorded anywhere in the project, so a unit test cannot hold the model to that filter directly.

## Cause

With C2 and C3 fixed, the three loop figures are three equations in R1, C1 and R3. The loop is Icp = 40 µA, Kvco = 1.0 GHz/V and N = 14.5. Solving them with the model's own `crossover` and `phase_margin` gives one set for each reading of the PFD delay.

| PFD delay of Tref/2 | R1 | C1 | R3 | Shunt pole, C3 lumped into C2 |
|---|---|---|---|---|
| counted | 5.715 kΩ | 44.55 pF | 1.885 kΩ | 6.43 MHz |
| not counted | 5.745 kΩ | 43.40 pF | 2.742 kΩ | 6.41 MHz |

Both sets also reproduce the 6.4 MHz shunt pole, so the figures do not tell whether the first plan counted the delay. Only the region of R1 (about 5.7 kΩ) and C1 (about 44 pF) is established.

The solution was found with this script:

```python
import numpy as np
from scipy.optimize import least_squares
from model.loop import Filter, Loop, crossover, phase_margin

def figures(r1, c1, r3, delay):
    loop = Loop(Filter(r1, c1, 2.8e-12, r3, 2e-12), 40e-6, 1e9, 14.5)
    corner = loop.scaled(gain=1.41, rscale=1.2, cscale=1.2)
    return crossover(loop), phase_margin(loop, delay), phase_margin(corner, delay)

for delay in (True, False):
    fit = least_squares(lambda x: np.subtract(figures(*np.exp(x), delay), (2.21e6, 50.9, 40.0))
                        / (1e4, 0.1, 0.5), np.log([5.8e3, 60e-12, 4e3]))
    print(delay, np.exp(fit.x))
```

## Fix

The test `test_first_plan_reconstruction` uses the rounded set R1 = 5.7 kΩ, C1 = 45 pF, C2 = 2.8 pF, R3 = 2 kΩ, C3 = 2 pF with the delay counted. The model computes 2.205 MHz, 50.89° and 39.85° from it, which match the quoted figures to their printed precision. The test states that the set is a reconstruction and asserts nothing about the first plan beyond that.
