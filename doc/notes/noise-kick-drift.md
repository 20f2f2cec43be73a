# Ring kicks land off their phase as the shifts add up

## 1. Seen

The first kick runs of the noise bench put 36 kicks of one sign on the stage nodes of fujor_ring (band 10, vctrl 0.336 V, 3.50 GHz, tt), one every three cycles, at times taken from an unkicked run. With 0.25 fC a kick the delay of ck against the unkicked run grew to 63 ps by the last kick, and to 118 ps with doubled kicks. The doubled run then differed from twice the single one by up to 68% of the largest shift, and the largest errors fell on the later kicks (scratch runs at tt, schematic, pre-layout).

## 2. Cause

Every kick moves all later edges, so the phase shifts add up. A kick placed on the unkicked edges lands later or earlier in the kicked ring's cycle by the drift so far, and the doubled run drifts twice as far. Both runs therefore sampled the sensitivity at different phases, and on its steep flanks a few percent of a cycle changes it by tens of percent.

## 3. Fix

The kicks now alternate in sign along each node's sweep of phases, so the drift stays within about one shift. The phase of each kick is read on the kicked run's own edges, from the edge before the kick and the period before that edge, and the planned phases sit halfway between grid points so that a drifted kick keeps to its cycle. The kick charge was halved to 0.125 fC. With these changes the doubled run agreed with the single one within 4.90% of the largest value on the grid, and the rms values of the two differed by 0.8% (model bench at tt, schematic, pre-layout). The rest comes from kicks on the flanks that still land up to 3% of a cycle from their planned phase.
