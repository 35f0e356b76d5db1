* enabled, released and driving, levels through 1 kohm like the sequencer's bridges
vlogic LOGIC 0 {vdd}
ren LOGIC EN 1k
rhold HOLD 0 1k
rdrive LOGIC DRIVE 1k
iref VDD IREF 10u
