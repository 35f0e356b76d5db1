Design failures
===============

Each entry is a failure met while the channel was designed, with its cause and its fix. Figures name
the run that showed them.

Current buffer mirror gates float in power-down
-----------------------------------------------

The first channel run of the supply bench at tt drew 1.14 uA in power-down, against 200 nA at
ff_hot. The followers that drive the current buffer's low-voltage mirror gates (gate3 and gate6)
left those gates about one threshold below VDD once the bias lines had collapsed, so the four M7
units leaked into X, through the hold switch and the IN clamp to VSS. Two small pfet pull-ups on
the mirror gates, driven by the buffered enable, now hold them at VDD in power-down. The same run
then read 1.4 nA at tt.

Minimum-length logic leaks at the fast corner
---------------------------------------------

With the mirror gates fixed, the supply bench read 293 nA at ff_hot. Each of the three enable,
hold and drive buffers whose output sits low in power-down had a 2 um pfet at 0.15 um, and each
leaked 97 nA at 1.98 V and 85 C. The input inverters now use 0.5 um channels, which they can afford
because these signals change once a wake. The bench then read 7.3 nA at ff_hot.

