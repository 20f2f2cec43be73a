# Band step case fixed to one band of the ring table

## 1. Seen

After the ring's fixed stage load was lowered to 3.5 fF and the logic bench's tables were made again from ring runs, the band step case failed its setup: "locked in band 10, not 9" (logic bench, tt table). Every other case passed.

## 2. Cause

The case named band 9 as the band that holds L = 14, K = 128 on the typical table, and scaled the table so that band 9 ran 5% fast at 0 V. The new table puts that target in band 10.

## 3. Fix

The case now asks the model's band search (every band the search can end on, both edge-count phases) for the bands at the target, accepts a lock in any of them, and scales the table so that the slowest of them runs 5% fast at 0 V.
