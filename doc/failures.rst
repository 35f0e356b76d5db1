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


Peaking behind a healthy loop margin
------------------------------------

The first cut peaked 1.5 to 2 dB at 0.5 and 12.5 uA in tz_ac while rgc_loop read 62 degrees, and the
loop between RGO and RGI peaked only 0.02 dB on its own in a probe run. The photocurrent sees the
error loop's integrator in parallel with M3's source conductance and the M3 copy, which leaves a
closed-loop zero near the error amplifier's 2 MHz unity gain, below the natural frequency of the Y
node. No phase-margin probe can bound such peaking, so tz_ac prints it and the row tz_peaking holds
it. XCC grew from 0.9 to 1.8 pF, and tz_ac then read 0.9 to 1.5 dB at the four corners on the
schematic.

Compensation capacitor returned to VSS
--------------------------------------

With XCC on VSS, RGO was an AC ground above the loop crossover, so Y stopped following VCM and the
photodiode's 10 pF turned every movement of VCM into input current. A run with X held by a large
capacitor read a gain of 10.7 from VCM to X at 7 MHz. Against the mid-rail driver's inductive output
(820 ohm at 7 MHz) this gave 4 to 4.8 dB of peaking and 26 to 35 % overshoot of the LED pulse at full
scale. XCC now returns to VCM, so Y follows VCM at every frequency that matters.

Class-AB loop outside the probe
-------------------------------

The loop from Y through M3, the M3 copy and the pull-down gate back to Y has a gain of about 7 at
25 uA, and a scratch probe read 31 to 39 degrees of margin in it, but it does not pass RGO and RGI.
The pull-down gate is now opened at PGO and PGI and probed at 25 uA by rgc_loop, and XCF grew from
0.5 to 1.2 pF. Two probes placed elsewhere were tried first. A probe in the IN wire read a loop gain
of 1e-7, because every active source at Y senses and drives on the buffer's side of that wire, and a
probe in M3's source lead read 51 to 58 degrees and missed the ring at full scale.

Low-voltage mirror of the M3 path near 20 degrees
-------------------------------------------------

A scratch probe of the MP3A, MP3B and M8A loop read 20 to 27 degrees at a crossover of 30 to 47 MHz,
because the gate3 pole sat at the crossover. A 53 fF capacitor on drain3 and a wider M8A give 47
degrees or more. A larger capacitor there costs the class-AB loop.

Replica ratio multiplied the mirror noise
-----------------------------------------

A single M4 replica unit copied into four M7 units carried 7.2 of the 12.6 nA of input noise in the
breakdown of benches/noise_breakdown.sp at tt. The replica is now two units (1:2) and MN3 and MN3F
are degenerated by 21 kohm. Larger gates on MN3 and MN3F would have cut the same noise, but they
dropped the class-AB loop to 21 degrees.

Handover detector far from VLOW
-------------------------------

The first detector below VLOW compared the handover device's current with a quarter pb unit and
tripped at X = 0.95 V at tt and 1.8 V, 130 mV above VLOW, in a DC sweep of the follower on the
schematic. At X = VLOW the handover device shares the tail three ways with the two pair devices, and
an uncascoded pb device at half the supply carries 20 to 60 % more than its unit. The handover
device is now as wide as twice the pair, the reference is a copy of the pmos tail and the mirror is
2:1, and the same sweep trips within 15 mV of VLOW at four corners and 1.62 V.

Detector racing the tail at DRIVE
---------------------------------

With the pmos tail gated by DRIVE, the detector below VLOW rose for 100 ns when DRIVE went high,
because the copy of the tail charged its node before the handover current arrived. ML7 then pulled
OUT down and the wake bench at tt read 41.9 mV of hold_offset against 50 mV. The pmos tail now runs
whenever the bias does, so the handover current is already flowing when DRIVE rises, and the same
bench read 8.0 mV.

Follower margin lost with smaller output devices
------------------------------------------------

Splitting the output into a class-AB pair and the switched rail devices first left a 60 um class-AB
pmos in moderate inversion beside the gate capacitance of the idle MH7, and follower_loop read 32.7
degrees just below VLOW at ss_cold on the schematic. The class-AB pair now runs in weak inversion
(120 um and 48 um) and the Miller capacitors grew from 0.53 to 0.82 pF, and the same run read 52.9
degrees.

Follower loop bench loading the mid-rail driver
-----------------------------------------------

follower_loop read -64 degrees with Z at VDD - 0.2 V at ff, 1.62 V, 85 C and 38.9 degrees at tt, 1.98
V, -20 C, while steps there settled without ringing. The bench set the level of X with a current
drawn from ground, which the gain resistor passed on to the mid-rail driver, 40 uA at VDD - 0.2 V. At
that load the driver and the current buffer rang near 13 MHz (X's impedance peaked at 588 kohm in an
AC run at tt, 1.98 V, -20 C, with the follower off), and the probe read that resonance. The
photocurrent never loads the driver so, because it returns to VCM through the photodiode. The bench
now drives its level current from VCM into X, and the same AC run read a flat 19 kohm.

Drawn fingers in other model bins
---------------------------------

The first extraction of the drawn current buffer read 0.62 % of slope error at tt against 0.18 % on
the schematic, although its wiring added only 963 fF. The drawn fingers fall in other model bins
than the schematic's single wide devices. With the drawn finger counts as nf in the schematic, the
schematic reproduced the extracted figure within 0.01 %, so every device of the core now carries its
drawn nf.

Mid-rail driver and VHIGH at 1.98 V and -20 C
---------------------------------------------

The first run of each block's bench at the crossings of the ranges, on the schematic with the
damped current buffer, read 42.1 degrees in vcm_loop at ff, 1.98 V, -20 C and 45.0 degrees at tt
there, both at 25 uA, and the 20 uA pulse sample only 0.092 V above VHIGH at ff, 1.98 V, -20 C. The
channel's load on VCM has a resonance near 9 MHz at full scale, and the driver crossed over above it
with its zero resistor already bypassed. The driver's Miller capacitor grew from 0.47 to 0.6 pF and
its bypass capacitor shrank from 0.26 to 0.14 pF, which gave 58.3 degrees there, and VHIGH moved
from 0.625 to 0.6 VDD, which gave 0.146 V. That crossing is now the sign-off corner ff_cold.

Sequencer slack read as zero
----------------------------

The first timing step of the sequencer's flow printed a worst slack of 0.0000 ns at both corners.
OpenSTA's ``sta::worst_slack_cmd`` returns seconds, so the figure was printed in the wrong unit and
rounded away. The step now calls ``worst_slack -max`` and ``-min``, which return nanoseconds, and
treats a slack above 1e6 ns (OpenSTA's answer when no path is constrained) as an error.

Empty route reports on a clean run
----------------------------------

The flow's routing DRC report and antenna log are empty when there is no violation, so they cannot
tell a clean route from a step that never wrote them. The violation count is read from the last
DRT-0199 and ANT-0001 lines of the detailed-route log instead, and that log must show the routing
finished.

Derate lost after synthesis
---------------------------

With ``set_timing_derate`` in the sequencer's SDC, the flow's own repair still saw no derate,
because the flow writes the SDC out again after synthesis without it. The derate is applied in the
sign-off timing step alone, and the flow's hold margin of 0.15 ns covers the difference while it
repairs.

DC sweeps stall under the simulator's compatibility mode
--------------------------------------------------------

The first model bench took 68 s for a DC sweep of the photocurrent and 90 s for the rail-to-rail
sweep of X at tt, against 5 s for the same deck run by hand. The sign-off tool runs ngspice with
`ngbehavior=hsa`, and in that mode every point of these sweeps needed dynamic gmin stepping. The
bench now takes both curves from slow transient ramps (30 us for 0 to 30 uA, and for X from rail to
rail), which step from point to point without it, and a corner takes about 28 s.

Model bandwidth at full scale
-----------------------------

The first cut of the model bench read a bw_error_pct of 25 to 57 % over the five corners, against
15 %. The model lay 5 to 28 % under the transistors at 0.5 and 12.5 uA, and at 25 uA the transistors
held a shelf near 0.75 of their low-frequency gain up to 8 MHz (7.9 MHz at tt), where the model
rolled off at 3.9 MHz. A comparison of each node in the channel at tt found three causes. VCM moves
by more than 1 kohm times the photocurrent at a few MHz, and the Y node does not follow it there,
while the model referred Y and Z to VCM at every frequency. beta and alpha are not single poles:
alpha at 12.5 and 25 uA has a shelf near 0.6 from 6 MHz and a resonance near 20 MHz. The Y
terminal's impedance falls by a fifth from 0.5 to 25 uA. The model now refers Y to VCM through the
loop's bandwidth, Z follows X itself, beta and alpha each have a lag with a zero and a second-order
section fitted in the channel at each level, the Y terminal and the driver's impedance are fitted
up to 20 MHz, and the Y terminal moves with the input level. The model bench then read 1.0 to 7.5 %
on the bandwidth over the corners, with the worst single level 10 to 26 % off.

Upper handover stepping with a resistor alone
---------------------------------------------

The first continuous drive of MH7's switch pulled its gate from VDD through a 170 kohm resistor, and
the ramp bench read 0.28 mV of departure at tt (halves of 20 us) on the schematic. MH7's 60 um
switch reaches full current within a few tens of mV of gate drive, so MH7 still stepped in over about
40 mV of X, and its source sh7 floated down to 1.24 V while the switch was off; the swing back through
MH7's gate capacitance put about 60 fC into gp. The switch now copies a diode-connected clamp that
takes the steered current past the resistor's threshold, and a weak keeper holds sh7 near VDD, which
gave 0.006 mV. A keeper in place of the resistor moved the fade 80 mV below VHIGH and read 0.37 mV,
and twice the gain in ML7's path read 1.07 mV at ss_cold.

Slow ramp missing a planted slip
--------------------------------

With halves of 20 us the ramp bench read 0.498 mV with MH7's clamp on VSS, under its 0.5 mV row, at
ss_cold on the schematic. The departure comes from the charge that a fade pushes into the output
gates, so it grows with the ramp's speed. The halves are now 12.5 us, with the follower's lag still
under 3 mV, and the same slip reads 0.745 mV.

Precharge of the mid-rail filter
--------------------------------

The first precharge of the filtered MID tap was a divider of two 20 kohm halves with their own switches
at each rail. HOLDB rises an inverter delay before HOLD falls, so for that time the lower half alone
pulled MID down, and with the switches' unequal resistance MID sat 3 mV from the string's value when
HOLD fell (vcm_error_mv at ss_cold in the wake bench on the schematic). The error decays with the
filter's 1 us, so a wake at 7 uA, where 1 % is 1.4 mV, settled in 2.53 us at ss_cold. The divider
now hangs from the string's own switched ends and its two switches meet at MID. With their bodies on
VSS they barely conducted at 0.81 V and left MID 9 mV short at ss_hot, in isolated p-wells 10 um wide
their unequal drops left 6.7 mV at ss_cold, and at 40 um with a dummy that takes back their channel
charge the same wake settles in 1.78 to 1.96 us at every corner.

Bias-line decoupling slowed the wake
------------------------------------

With PB and PC decoupled to VDD (1.8 and 5.5 pF) hold_offset rose to 22.9 mV at tt and the wake at
ss_hot settled in 1.99 us with ready_error_pct at 0.97 %, on the schematic. The bias block's wake
boosts were too weak for the new capacitance. XMBB and XMBC are now 2 and 4 um wide.

Mid-rail filter on VSS alone
----------------------------

With the whole filter capacitance on VSS the psrr bench read 25.2 dB at 1 MHz and 12.5 uA at tt,
against 28.0 dB without the filter, on the schematic. VCM's share of the ripple had been cancelling
part of the follower's own output on the supply. Two of the eight filter capacitors now return to
VDD.

Slope centring against the loops
--------------------------------

Shorter, wider M6 and M7 units (20 um by 1 um) left the M6 and M8 loop with 27.8 degrees at ff_cold.
M4 and M4R at 10 um by 4 um lowered the dark current and the class-AB loop read 12 degrees.
Units four times larger at 4 um needed twice the capacitance on SMO, and tz_bandwidth fell to 2.003
MHz at ss_hot. The mirror now has 15 um by 3 um units with 4.8 pF on SMO, and the M3 copy into M5 runs
4 % high (RN3F is shorter than RN3), which centres the slope at ss_hot. All runs on the schematic.

Handover step window outside the sweep
--------------------------------------

In the first 30-sample run of tz_dc at ss_hot, 14 samples gave no value, because X at zero input sat
above VHIGH - 0.15 V at 1.62 V, so the window of the handover step left the sweep and the post script
stopped. The 4 % copy gain holds X 12 mV below VCM when dark, and all 30 samples then gave a value.

Compliance of X at the slow, hot corner
---------------------------------------

With X lifted 50 mV past full scale by current injected into it, the cbuf_op bench read a loss of
4.5 % of X's current at ss_hot and 1.6 % at ss_cold, on the core drawn before these changes. M7 ran
in strong inversion with 0.21 V of saturation voltage and 0.24 V across it. The same bench on the
schematic read 3.77 % at ss_hot with the present 15 um by 3 um units, 1.07 % with units of 40 um by
2 um, 0.97 % at 60 um by 3 um and 0.77 % at 80 um by 2 um, and the larger units left the M6 and M8
loop with 28 to 38 degrees at 25 uA. The output conductance of M7 rises steeply in the last 100 mV
above saturation, and none of the four sizes kept the loss within 0.5 % at 1.62 V and 85 C.

Junction diodes of the isolated p-wells
---------------------------------------

The kit's p-well to deep n-well diode, added from each isolated p-well to VDD in the loop bench of the
current buffer, stopped the operating point at 25 uA from converging at tt on the extracted core
(the diodes on gate3 and ns each did so alone). The layout script now writes each junction as a
capacitor at 0.9 V of reverse bias, the kit diode's own value there (77 fF for M3's p-well on Y).

Precharge divider against the string's ratio
--------------------------------------------

The precharge divider of two 20 kohm halves matched the string's own ratio only to its own
mismatch. Over 10 fixed-seed samples at tt the wake bench read vcm_error_mv of 0.79 to 7.36 mV, and
the filter's 1 us carried it past READY, so sample 7 settled in 2.23 us against 2 us (extracted
core). The filter now has a 1 Mohm resistor of its own between the string's tap and its capacitors,
shorted while HOLD is high, so the capacitors charge from the tap itself and the divider is gone.

Filter precharge too slow and switch charge on MID
--------------------------------------------------

The first cut of the new filter (1.39 pF, a quarter on VDD, a 1 um switch with its body on MID)
still read 0.74 mV of vcm_error_mv at tt on the schematic. Saving MID, the tap and VCM showed MID
0.55 mV short of the tap when HOLD fell, because the capacitors charge through the string's own
90 kohm with 0.13 us against about 1 us of hold, and a 0.9 mV step as the switch opened, from its
channel charge and its gate's coupling into a body on MID. The mid-rail driver itself had settled to
within 0.02 mV. The capacitors are now 0.86 pF, the switch's isolated p-well sits on the tap, and a
half-size dummy on MID turns on as the switch opens. vcm_error_mv then read 0.07 mV at tt, 0.045 mV at
ss_cold and 0.024 mV at ss_hot, and at most 0.2 mV over 10 samples at tt, ss_cold and ss_hot on the
extracted core.

Filter resistor's capacitance to VSS
------------------------------------

With 1 Mohm of filter resistor, ff_cold's supply rejection fell 1.1 dB to 34.1 dB, because the
resistor's own capacitance to VSS (about 0.14 fF per um) cut MID's share of the supply at 2 MHz from
0.256 to 0.233. The capacitor on VDD is now 10.6 um square, a little over a quarter of the total,
which matches the earlier filter's transfer from VDD to MID within about 1 % and 1 degree from 100
kHz to 2 MHz. The share on VDD alone cannot close the supply rejection at ss_cold: less share helps
ss_cold and costs ff_cold and ss_hot, and more does the opposite.


Supply on the class-AB stack at the slow, cold corner
-----------------------------------------------------

The third set of attempts on the supply rejection at ss_cold looked for the node that carries the
supply at 1 MHz, with a sense source on every supply pin of the core's devices, on the schematic
(dark, every pin joined). OUT - VCM carried 0.0585 of VDD, the sum of X - VCM (0.090) and OUT - X
(0.033), which partly cancel. Holding MPQ's gate alone on VDD took X - VCM to 0.003: the supply
enters through MPQ, which feeds the MQ1 and MQ2 stack, and reaches X through M5, the pull-down's
gate, M4, Y and the M3 copy. At ss_cold MPQ works 0.18 V from VDD at the edge of saturation, with
1.15 uS of output conductance against 0.10 uS at tt. The follower's own lead on the supply (about
0.1) is cancelled by X lagging VCM and is not the lever.

Eight changes were tried on the schematic (ss_cold, dark and 12.5 uA, against 24.7 and 27.3 dB):
a cascoded (Ahuja) Miller path in the follower (24.8 and 26.6 dB, with the follower's margin at
10.8 degrees), MPQ's gate from a local diode of its own (30.0 and 30.3 dB, but 45.8 degrees on the
class-AB point at ff_cold with the dark current down to 9.8 uA), the same diode at 5:6 to restore
the dark current (26.6 and 30.1 dB), a wider MPQ (29.5 and 32.8 dB), MQ2 and M5 each in an isolated
p-well on its source (33.1 and 32.3 dB, with three corners of the class-AB point under 45 degrees),
and two sizes of the diode with it (32.4 dB at 44.9 degrees; 30.2 and 33.2 dB at 46.4 degrees). The
gain came mostly from a lower dark current, which costs the class-AB loop's margin at full scale. The
best change that kept 45 degrees cleared 30 dB by 0.2 dB on the schematic, where extraction costs
about 0.6 dB and 3.8 degrees today, so none was drawn and the core is unchanged.

Mid-rail driver starting fully on
---------------------------------

Over 10 fixed-seed samples at tt the wake bench read hold_offset_mv up to 116 mV against 50 mV,
with VCM ringing from +240 to -320 mV in one sample while HOLD was high (extracted core). The
driver's output device started fully on and charged VCM at up to 45 uA, while the 2.5 uA tail slewed
its gate through the Miller capacitor, so the loop took over in slew. Pulling the output gate to VDD
in power-down instead left the output stage sinking its 30 uA at wake and dragged VCM down, and a
tail of three units with degeneration gained nothing, because the first stage's slew was not the
limit. A soft clamp now lifts the output gate to about 0.17 V under a narrow replica of the output
device, so the device starts near its working point. A first replica clamp, as long as the output
device and with the clamp equal to its level shift, capped the output near 35 uA and left a 17 mV
offset, because a narrow pfet reads a low gate voltage; the replica is now 0.42 um wide and the clamp
1/76 of the level shift.

Core's wake current into VCM
----------------------------

With the clamp alone VCM still rang at ss_hot and ff_hot (590 and 645 mV of overshoot). With an ideal
mid-rail source in place of the driver, the current that the core returns through X and the hold
switch into VCM during its own wake peaked at 60 uA at tt, 128 uA at ss_hot and 152 uA at ff_hot,
against the driver's 30 uA of sink. A sink boost now steers a pair's current onto the output gate
once it passes a replica's threshold and mirrors it into the sink. An upper clamp made of a diode to
a replica node floated up, because the clamp current lifted the node, and a boost of one tail unit
with a mirror of 16 was unstable in large signal (203 mV at tt); the boost has two tail units. A bleed
on the boost mirror's input and a boost pair at eight to one each cost supply rejection or overshoot
(23.89 dB at ss_cold, or 155 mV over the samples at tt), and the pair stays at four to one.

Late sink boost with the faster mid-rail filter
-----------------------------------------------

Once MID came from the string's tap through the new filter, VCM rang near 16 MHz about MID by 50 to
70 mV between 0.8 and 1.0 us of every wake at tt, and in three of 10 samples a peak touched VCM's
final value before MID settled, so vcm_overshoot_mv read up to 108 mV (extracted core). The boost
mirror's input node carried about 80 fF of gate at 1 um length, so the sink boost came in 40 to 80 ns
late and released as late, and pulled VCM under MID. The mirror is now 0.5 um long with a quarter of
the gate on its input, and 16 to 1, so the sink follows the core's wake current and holds VCM within
146 mV of MID up to 300 uA at ss_hot (DC, scratch deck). A floor on the sink's gate and a wider
replica each left the ring as large or larger, and a narrower replica cost supply rejection at
ss_cold (23.88 dB). vcm_overshoot_mv then read 11.0 to 13.6 mV over the samples at tt.
