* ------------------------------------------------------------------------------
* sink_levels.spi  SINK halfway through each phase at tt, code 63
* ------------------------------------------------------------------------------

* One pulse from a rested electrode at tt, read from v(xdut.sink) of the
* code-latch bench 25 us into the cathodic phase and 100 us into the anodic
* phase. The core mismatch bench takes its shares at these levels, and the
* code-latch bench prints its own reading less each of them.
.param vcath = 3.21
.param vanod = 2.15
