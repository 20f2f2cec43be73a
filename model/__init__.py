# ----------------------------------------------------------------------------
# __init__.py    FUJOR behavioural loop model
# ----------------------------------------------------------------------------

from .events import Run, phase_step, simulate
from .loop import (FREF, GAIN_SPREAD, PASSIVE_SPREAD, Filter, Loop, closed_loop,
                   crossover, open_loop, phase_margin, spread_cases, step_response,
                   worst_margin)
