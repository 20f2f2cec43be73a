# Filter design search bound (model)

## Seen

`python3 -m model.design --icp 40e-6 --kvco 0.6e9 --n 14.5 --cin 50e-15` first stopped with an error, although the same loop at 1.0 GHz/V was designed without trouble.

## Cause

The search raises the peak phase margin at typical until the worst margin over the spread meets the target, and it started from an upper bound of 80°. At that peak the shunt pole moves so high that C2, and with it C3 = 0.18·C2, becomes smaller than the ring's control input of 50 fF. No placed capacitor can then be found, and the upper bound was read as a failed design. A lower Kvco scales every capacitor down, so the bound was hit first there.

## Fix

The search first finds the highest peak at which C3 still holds the ring input and uses it as the upper bound. Kvco from 0.3 to 2.0 GHz/V now gives a filter with a worst margin of at least 56°. A ring input that exceeds every usable C3 is still refused with an error naming the ring input.
