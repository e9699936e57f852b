Logic missed its reset at the start of a run
============================================

With PD high from the operating point and released before the first clock edge, the asynchronous resets in Icarus never saw an edge on PD, and the sequencer started from unknown states. The co-simulation wrapper passes PD to the logic 10 ps late, so its level arrives as an event, and the whole-IP benches put one clock edge inside the power-down time, as a chip's clock would.
