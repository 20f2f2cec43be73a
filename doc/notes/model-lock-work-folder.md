# Lock-time run with a relative work folder (model)

## Seen

`lock_time_us` from model/logic_loop.py, called with a work folder given relative to the project root, stopped with "the run left no result". The simulator log showed the cocotb test failing at once on a case file that it could not find.

## Cause

The cocotb runner starts the simulator in the case's own folder, and the case file's path was handed to it as written, relative to the project root. From the case folder that path names nothing.

## Fix

The model bench passes the lock runs an absolute folder under its run folder ($SIGNOFF_DIR/logic). Lock times of 3.38 to 3.64 µs then came back at tt for the three targets, with the ring bench's table of tt.
