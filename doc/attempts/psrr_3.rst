Supply rejection, third attempt
===============================

A per-path run at ss_cold found the supply entering through MPQ, which feeds the class-AB stack of
the current buffer, 0.18 V from VDD at the edge of saturation. Eight changes were tried on the
schematic (Design failures, "Supply on the class-AB stack at the slow, cold corner"). The best change
that kept the class-AB point of the loop at 45 degrees or more, MPQ's gate from a local diode at 3:5
with MQ2 and M5 in isolated p-wells on their sources, read 30.2 dB dark and 33.2 dB at 12.5 uA at
ss_cold with that point at 46.4 degrees at ff_cold. It clears 30 dB by 0.2 dB on the schematic,
where extraction costs about 0.6 dB and 3.8 degrees, so it was not drawn.
