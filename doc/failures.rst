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

Mid-rail driver rings with the current buffer's loop
----------------------------------------------------

The first mid-rail driver had 58 degrees of margin dark but 11 degrees with 25 uA of input in the
vcm_loop bench at tt, and at ss_cold the channel rang near 4 MHz, so the wake bench found OUT still
drifting at the end of the run and the pulse bench read a 26 % gain error. The current buffer holds
IN at VCM with a loop that lags near its own crossover, so the photodiode's 10 pF, copied out of X and
returned through the gain resistor, makes the load on VCM a negative resistance of -4 to -10 kOhm from
2 to 7 MHz. The driver's output was inductive there (2.2 kOhm at 5 MHz) and resonated with it. The
driver now has a class-AB output in which the NMOS sinks by current subtraction from a copy of the
PMOS, and a capacitor across its zero resistor adds lead near the resonance. vcm_loop then read 52.7
to 72.2 degrees over the four corners, and the wake bench 1.45 to 1.53 us.

Loop probe read through a resonance
-----------------------------------

follower_loop once printed a margin of 437 degrees at full scale. The resonance above moved the
probe's phase by more than half a turn between two points of the sweep, and the unwrapped phase took
a spurious turn. The margin is now read from the loop gain interpolated at the crossing, wrapped into
one turn, and a unit case with a resonance below the crossing covers it.

