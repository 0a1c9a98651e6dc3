"""Slot and select timing of the array, as the plan's Operation section gives it, in ns."""

CHANNELS = 8
SLOT_NS = 1000.0
SELECT_START_NS = 300.0
SELECT_NS = 400.0
EDGE_NS = 5.0
FRAME_NS = CHANNELS * SLOT_NS

# Held values are read this long after a select has fallen (finding V6)
SETTLED_NS = 20.0
