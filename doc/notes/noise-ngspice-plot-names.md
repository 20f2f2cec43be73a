# Noise spectra written from the wrong plot

## 1. Seen

The ring noise deck runs, at each bias point, three ac analyses for the node capacitances and then a .noise analysis for each stage node, and writes each noise spectrum with `setplot noiseN` and `write`. The first version counted the plots as noise1, noise3 and so on. ngspice answered "no such plot named noise1" at the first point and at later ones, and wrote whatever plot was current, some of them the ac results.

## 2. Cause

ngspice names the plots of one run from counters that the ac analyses also advance, so the first noise plot after three ac runs was noise3 and not noise1. The count in the deck did not follow the plot names.

## 3. Fix

Each .noise is followed by `setplot previous`, which makes its spectra (the plot made before the integrated one) current, then by `write` and `destroy all`. No plot name is counted. A deck whose log holds an error line fails the bench, and every spectrum read back must hold exactly the frequencies that were asked for.
