===========================================
baftia-wake: duty-cycled photodiode channel
===========================================

baftia-wake is a 20 kΩ transimpedance channel in SKY130 for the photodiode of a wrist-worn
heart-rate and SpO2 chip. It wakes from full power-down to within 1% of its final output in
1.62 µs or less at the sign-off corners, so the chip can sleep between LED pulses. The channel is a
second-generation voltage conveyor (VCII) closed as a transimpedance amplifier. The photodiode
works into the low impedance of the Y terminal, which a regulated common-gate loop holds at
mid-rail, so the photodiode's 10 pF does not set the bandwidth through a feedback resistor as it
does in an op-amp TIA. No node of the channel carries a large capacitor, and OUT settles within a
few hundred nanoseconds once HOLD falls.

Design
======

.. code-block:: text

    IN (Y) --[ cbuf: class-AB regulated CG ]--X--+--[ vbuf: follower, handed over at VHIGH/VLOW ]--+-- OUT (Z)
    PD anode                                      R_G 20k                                         |  10k || 10p
               |                                  |  HOLD switch X-VCM                            |  to board
    PD cathode +------ VCM -----------------------+                                                  mid-rail
                        |
                [ vcm: unity-gain driver ]
                        |
    [ ladder: VHIGH, MID, VLOW, power-down ]   [ bias: IREF 10 uA, cascode lines, pull-downs ]
          EN, HOLD, DRIVE <- wake_seq (8 MHz CLK, HOLD_CYCLES pins) -> READY

Photocurrent enters IN, the Y terminal, and the current buffer copies it out of X into the gain
resistor R_G, a 20 kΩ res_high_po resistor returned to VCM. The follower copies X to OUT, the Z
terminal, so OUT = VCM + β·α·I(IN)·R_G. The gain resistor returns the copy to VCM and the
photodiode draws it back out, so the mid-rail driver carries only the difference.

The current buffer (``cbuf``) is a class-AB regulated common-gate stage. An NMOS error pair in its
own p-well compares Y with VCM and drives the gate of the common-gate device M3, an nfet in an
isolated p-well with its body on Y. A floating class-AB reference drives the complementary
pull-down M4 at Y. Low-voltage mirrors copy the M3 current and the M4 current (through a replica)
into X. A 1.8 pF capacitor from the loop's output to VCM gives the loop its margin with the
photodiode attached. The capacitors that set the poles of the mirrors' PMOS gate nodes return to
VDD, and PB and PC are decoupled to VDD in the current buffer, so that the mirror gates move with
the supply above the mirror loops' bandwidth. Each of the two local mirror loops (M6 with M8, and
MP3A and MP3B with M8A) is opened at a pair of ports of the core (SMO and SMI, CMO and CMI), which the
channel joins, so that a loop bench can probe it.

The follower (``vbuf``) is closed from ZS in every region. Between the ladder's taps an isolated
NMOS pair drives a class-AB output. Above VHIGH the rail device MH7 joins the output while the NMOS
pair stays the input, so no input offset changes inside the transimpedance range. Below VLOW a
PMOS pair takes over the input and ML7 joins the output. Both rail devices fade in by analog
current steering. A small NMOS pair compares X with VHIGH, and a copy of its X-side current pulls
the gate of MH7's series device from VDD through 170 kΩ and then through a diode that the series
device copies, so MH7's current grows continuously with X. ML7's series device is driven the same way
from the PMOS pair's share of its tail. No logic acts inside the signal range, and DRIVE low still
holds both rail devices off.

The mid-rail driver (``vcm``) buffers the ladder's MID tap onto VCM with a class-AB output, so it can
charge VCM quickly at wake. The bias block (``bias``) takes the 10 µA reference current into cascode
mirrors and hands 2.5 µA units to every current source. The ladder (``ladder``) is a res_high_po
string that sets its tap at VDD/2, VHIGH at 0.6·VDD and VLOW at 0.46·VDD. MID, the driver's input, is
the tap low-passed by a 1 MΩ res_high_po resistor of its own and 0.86 pF of MIM (a quarter of it on
VDD), a pole near 160 kHz with the string's 90 kΩ, so VCM carries little of any supply ripple above
it. While HOLD is high a small switch shorts the filter resistor, so the capacitors charge from the
tap itself with a time constant of about 0.13 µs and MID lands on the string's own ratio whatever the string's mismatch. No
precharge current flows in the string. A half-size dummy takes back the switch's charge as HOLD
falls. EN low opens the ladder, pulls every bias line to its rail, and clamps IN and VCM to VSS.

The wake-up sequencer ``wake_seq`` (SystemVerilog, 13 flip-flops) turns a request into the channel's
EN, HOLD and DRIVE and raises READY on a count of cycles set by HOLD_CYCLES, by which OUT has settled
at the sign-off corners.

Pins
====

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Pin
     - Kind
     - Function
   * - IN
     - analog input
     - Photodiode anode, held at VCM by the current buffer
   * - VCM
     - analog output
     - Buffered mid-rail, photodiode cathode and gain-resistor return
   * - OUT
     - analog output
     - VCM + I(IN)·R_G, into 10 kΩ ∥ 10 pF returned to the board's mid-rail
   * - IREF
     - analog input
     - 10 µA reference current, sunk by the bias block
   * - EN
     - logic input
     - 1 runs the channel, 0 is full power-down
   * - HOLD
     - logic input
     - 1 ties X to VCM, so OUT follows mid-rail
   * - DRIVE
     - logic input
     - 1 lets the follower drive OUT, 0 leaves OUT to the load
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

The sequencer's pins:

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Pin
     - Kind
     - Function
   * - CLK
     - input
     - 8 MHz clock
   * - RESET_N
     - input
     - Asynchronous reset, active low: EN = 0, HOLD = 1, DRIVE = 0, READY = 0
   * - EN_REQ
     - input
     - 1 requests a wake, 0 puts the channel to sleep; must come from logic on CLK
   * - HOLD_CYCLES[3:0]
     - input
     - Length of the hold in cycles, taken on the edge that starts the wake; 4 to 12 keep the wake
       within 2 µs, 8 is the design point
   * - EN, HOLD, DRIVE
     - output
     - To the channel's pins of the same names
   * - READY
     - output
     - 1 once OUT may be sampled, at the sign-off corners (see Known limits)

Operating conditions
====================

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 °C
   * - Photocurrent
     - 0 to 25 µA, linear fit over 0.5 to 25 µA
   * - Photodiode
     - 10 pF, 50 MΩ shunt, 50 Ω series
   * - Load at OUT
     - 10 kΩ ∥ 10 pF returned to a mid-rail source at VDD/2
   * - Reference current IREF
     - 10 µA, off in power-down
   * - CLK
     - 8 MHz, logic levels at VDD

The sign-off corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, -20 °C, res and cap high), ss_hot
(1.62 V, 85 °C, res and cap high), ff_hot (1.98 V, 85 °C, res and cap low) and ff_cold (1.98 V,
-20 °C, res and cap low). The last was added from the runs at the crossings of the ranges
(doc/crossings.rst), where the mid-rail driver had its least margin.

Operation
=========

Wake
----

The sequencer raises EN on the clock edge that samples EN_REQ high. The bias lines, the ladder and
the mid-rail driver start together, and HOLD ties X to VCM while they settle, so OUT stays at
mid-rail. HOLD falls HOLD_CYCLES cycles later, X moves to VCM + I·R_G, and OUT follows once DRIVE is
high. READY rises on its count of cycles (table below), by which OUT has settled at the sign-off
corners. A hold of 8 cycles is the design point: the wake bench with 20 µA settles from the request
to OUT within 1% of its final value in 1.35 to 1.62 µs over the corners, and at most 1.49 µs over 10
fixed-seed mismatch samples at each of tt, ss_cold and ss_hot (``signoff run signoff/wake.toml`` and
``make wake-samples``). At 7, 8.5, 10 and 11 µA, where X settles inside the upper handover, it takes
at most 1.74 µs (7 µA at ff_hot). These figures are for the sign-off corners. With slow transistors
at 1.98 V and 85 °C, a wake at 7 µA fails to settle within 2 µs of the request, and READY rises
before OUT is within 1% of its final value. While HOLD is high, the mid-rail filter charges from the
ladder's own tap, so MID is within 0.13 mV of its final value 0.5 µs after HOLD falls in every
sample.

.. list-table:: Sequencer timing, in cycles of CLK after the edge that samples EN_REQ high
   :header-rows: 1
   :widths: 14 86

   * - Signal
     - Behaviour
   * - EN
     - Rises at that edge. Falls at the first edge that samples EN_REQ low.
   * - HOLD
     - High in reset and in power-down. Falls HOLD_CYCLES cycles after EN. A count of 0 gives no
       hold.
   * - DRIVE
     - Rises 5 cycles after EN, or when HOLD falls if that is sooner.
   * - READY
     - Rises 15 cycles after EN and at least 7 cycles after HOLD falls.
   * - all
     - EN_REQ low gives EN = 0, HOLD = 1, DRIVE = 0 and READY = 0 on the next edge. A request
       raised again starts a new wake with the whole hold.

EN_REQ is sampled by one flip-flop, with no synchroniser. It must therefore come from logic
clocked by CLK, such as the LED timing logic, and must meet the flip-flop's setup and hold times. A
request from another clock domain must be synchronised outside the channel, and its two extra
cycles then add 0.25 µs to the wake.

At wake the mid-rail driver's output gate starts from a soft clamp near its working point, and a sink
boost absorbs the current that the core returns into VCM during its own wake. VCM reaches mid-rail
without ringing: from EN until HOLD falls it moves at most 14 mV past its final value over the
samples at tt, 47 mV at ss_cold, and 65 to 88 mV at ss_hot, ff_hot and ff_cold, where the core's wake
current is largest. OUT stays within 50 mV of the board's mid-rail while HOLD is high (hold offset at
most 31 mV over the samples at tt and 49.7 mV in one sample at ss_cold).

The filter on MID charges only while HOLD is high, so the hold count must be 4 or more. The wake bench
ran at 20 µA at every hold count and corner (``make hold-sweep``, on the present design). The wake
stays within 2 µs at every corner for counts of 4 to 12, and OUT is within 1% of its final value when
READY rises for counts of 4 to 15. With counts of 0 to 3 MID has not reached the tap when HOLD falls
and decays towards it with the filter's 1 µs, so the wake takes 2.4 µs or more at some corner. Each
cycle beyond 5 adds 0.125 µs, and counts of 13 and more make the wake longer than 2 µs.

.. include:: hold_sweep.rst
   :start-line: 5

Power-down and the OUT pin
--------------------------

With EN low the channel draws 8.3 nA at ff_hot (1.98 V, 85 °C) with IREF off. IN and VCM are
clamped to VSS, so ambient photocurrent has a path and the photodiode stays unbiased. The
follower's output devices are off and OUT is high impedance, so the load's return holds OUT at the
board's mid-rail.

While DRIVE is low the rest of the channel runs, but the follower's output stays off and OUT again
rests at the board's mid-rail through the load. The sequencer keeps DRIVE low for the first 5
cycles of a wake, so the follower does not drive OUT while its own bias comes up.

Supply current
--------------

The supply bench reads the active current at zero input with each block's supply apart, from the
same transient at tt. The load current is taken out of the core's share.

.. list-table:: Active current at tt, zero input, supply run of signoff run signoff/wake.toml
   :header-rows: 1

   * - Block
     - Current (µA)
   * - Conveyor core (current buffer and follower)
     - 94.9
   * - Mid-rail driver
     - 27.8
   * - Bias block and ladder
     - 11.5
   * - Logic input buffers
     - below 0.001
   * - Reference current IREF
     - 10.0
   * - Total
     - 144.2

The mid-rail driver's share rose from 18.1 to 27.8 µA with the bias of its start-up clamps and sink
boost.

Performance
===========

Every row of the specification and of the project is listed below with its limit and its worst
figure at each corner, from one run of ``signoff run signoff/wake.toml``, the run that CI makes. Every channel bench simulates the whole channel in ngspice with the conveyor core
extracted from its layout (capacitance only) and the mid-rail driver, the bias block, the ladder
and the channel's own devices as schematics with junction areas and estimated wire loads. The
sequencer acts in every wake through d_cosim. A mismatch row gives the worst of its fixed-seed
samples at tt, and the yield row gives mean − 3σ to mean + 3σ of 30 fixed-seed samples at ss_hot. The model rows compare the Verilog-A model with the transistors at each corner, and
the sequencer's rows run once: its bench at the model's typical parameters, its timing at the
slow and fast Liberty corners of the routed layout. Stretch rows gate nothing.

.. include:: results.rst

Two binding rows of the project's own are missed, each out of reach after three recorded attempts.
cbuf_headroom lifts X 50 mV past full scale and reads the loss of X's current: 3.93 % at ss_hot and
1.28 % at ss_cold against 0.5 %, because M7 then works about 0.2 V from VDD in moderate to strong
inversion. psrr reads 23.9 dB at ss_cold against 30 dB (see Supply rejection). The noise row is a
stretch row and is missed (see Noise). Every row of the specification is met.

Supply rejection
================

The psrr bench puts a small signal on VDD, with every supply pin of the channel joined, and reads
OUT − VCM, dark and at 12.5 µA. Its least rejection from 100 Hz to 1 MHz and its figures at 2 MHz
and at 8 MHz, the clock's frequency, are the worse of the two levels, from the sign-off run on the
extracted core with the isolated p-wells' junctions added.

.. list-table:: Rejection of OUT − VCM against VDD (dB), psrr bench of signoff run signoff/wake.toml
   :header-rows: 1

   * - Corner
     - 100 Hz to 1 MHz, least
     - 2 MHz
     - 8 MHz
   * - tt
     - 33.2
     - 17.8
     - -0.7
   * - ss_cold
     - 23.9
     - 16.4
     - -1.0
   * - ss_hot
     - 30.8
     - 13.1
     - 0.8
   * - ff_hot
     - 36.7
     - 16.3
     - -0.2
   * - ff_cold
     - 35.4
     - 24.5
     - -0.6

Over 10 fixed-seed samples the least rejection spreads from 22.1 to 27.6 dB at ss_cold and from 29.3
to 32.4 dB at ss_hot (``make wake-samples``), so some samples at ss_hot also miss 30 dB.

Ripple at the clock's frequency passes to OUT undiminished, so the supply of the channel must be
clean at 8 MHz while it samples.

The rejection rests on the supply paths cancelling. The core, the mid-rail driver, the bias block
with the ladder, and the logic buffers each have a supply pin inside the channel, and ``tia`` joins
them as VDD. They must stay one net, also when the channel is drawn and placed: fed apart, the
core's path and the references' path each carry more than the signal at 1 MHz. ``make review-p1``
drives each path alone at 12.5 µA on the schematic (bench psrr_paths) and prints OUT − VCM against
the signal:

.. include:: psrr_paths.rst

What is left at 1 MHz with the paths joined comes mostly from the class-AB stack of the current
buffer: at ss_cold MPQ, which feeds it, works 0.18 V from VDD at the edge of saturation, and the
supply reaches X through M5, the pull-down and the M3 copy (Design failures, "Supply on the class-AB
stack at the slow, cold corner").

Handovers of the follower
=========================

The rail devices fade in over about 80 mV of X. The ramp bench sweeps the photocurrent from −6.25 µA
(drawn out of IN) to 25 µA and back in 12.5 µs each way, and the largest departure of OUT − X from
its smooth curve is 0.016 mV at tt and at most 0.108 mV (ss_cold) over the corners, against the
0.5 mV of the ramp row. The step of OUT − X across VHIGH is 0.0063 mV or less at every corner and
0.67 mV in the worst of 20 mismatch samples.

Curves
======

.. image:: tz_ac.png

.. image:: tz_dc.png

.. image:: wake.png

.. image:: pulse.png

The curves come from the same run as the table (``make datasheet`` draws them from its run
folder with doc/curves.py). The pulse bench wakes the channel, takes a dark sample, applies a
20 µA LED pulse, samples again and puts the channel back to sleep.

Noise
=====

The input-referred current noise from 100 Hz to 1 MHz is 10.9 nA rms at tt with the extracted
core, against the stretch row's 6 nA. This figure is an estimate from ``.noise``. ngspice has no
periodic noise analysis, and the channel is static while READY is high, so the estimate holds for a
sample taken then. The largest contributors, from ``benches/noise_breakdown.sp`` at tt on the
schematic (``signoff sim signoff/wake.toml noise_breakdown --corner tt --schematic``, total
10.9 nA), are mostly flicker noise:

.. list-table::
   :header-rows: 1

   * - Device
     - Each (nA rms)
     - Of which flicker (nA rms)
   * - M4 replica units XM4R_1, XM4R_2 (current buffer)
     - 4.01
     - 3.22
   * - Input pair XM1, XM2 (mid-rail driver)
     - 2.35, 2.40
     - 1.90, 1.92
   * - Pull-down units XM4_1 to XM4_4 (current buffer)
     - 2.08
     - 1.66
   * - Sinks xsink_left, xsink_right (follower)
     - 2.04
     - 1.59
   * - Input pair MH1, MH2 (follower)
     - 1.83
     - 1.61
   * - Error pair tail XMTAIL (current buffer)
     - 1.64
     - 0.94
   * - Mirror units XM6_1, XM6_2 (current buffer)
     - 1.48
     - 0.46
   * - Mid-rail filter resistors XRF_1 to XRF_8 (ladder)
     - 1.03
     - none

Three recorded attempts on this row are kept in the pending list: two M4 replica units with a
degenerated M3 copy (12.6 to 10.9 nA), all six M4 and M4R units at 40 by 2 µm (10.3 nA, with the
class-AB loop down to 41 degrees and 144 µA), and a larger input pair in the mid-rail driver (10.5 nA,
with vcm_loop down to 30 to 46 degrees at ff_cold). The mid-rail filter's 1 MΩ, whose noise reaches
VCM below the filter's 160 kHz pole, adds 2.9 nA in its own right (10.45 nA before it): its capacitors
are small so that they charge from the tap within the hold, and four times the capacitance would halve
this share but leave MID short of the tap when HOLD falls.

Model
=====

The Verilog-A model ``model/wake_tia.va`` (module ``wake_tia``) has the pins of the channel and
stands in its place in a deck. OpenVAF compiles it (``make model``) and ngspice loads it with
``pre_osdi build/model/wake_tia.osdi``, with ``.model channel wake_tia`` and an instance
``ndut IN VCM OUT IREF EN HOLD DRIVE VDD VSS channel``. Its defaults are the parameters of the model
bench at tt. It uses no event or delay function, so every response is continuous.

.. list-table:: Equations of the model
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Equation
   * - Enable
     - The bias level b follows the smooth step of EN with the lag tau_bias. VCM's target is
       b·mid_ratio·VDD, reached at vcm_slew for large steps and with tau_vcm for small ones.
   * - Mid-rail driver
     - Impedance r_vcm·(1 + s/ω_vcm) in parallel with r_vcm_high, whose current falls off above
       f_vcm_high, and c_vcm.
   * - Class-AB split
     - I4 − I3 = I(Y) and I3·I4 = i_ab², with I(Y) seen below f_level (10 kHz), so M3 and M4 carry
       the currents that the class-AB law gives at the input level.
   * - Y terminal
     - 1/r_cg = (I3 + I4)/(n_y·U_T), raised a_y times by the local loop, which crosses unity at
       g_m1/c_rgo with the error pair at i_pair. Their current falls off above g_m3/c_cg, c_y shunts
       them, and the loop's reference follows VCM up to f_reference.
   * - Current copy
     - The M3 share passes its degenerated copy, a pole at g_m3/((1 + g_m3·r_source)·c_copy) with
       g_m3 = I3/(n·U_T). The class-AB loop drives the pull-down from that copy with a gain of
       I4/I3, and the M4 share passes the M6 and M8 loop, a second-order section with
       ω0 = g_m6/√(c_smo·c_gate6), Q = √(c_gate6/c_smo) and g_m6 = √(k_mirror·I4). The DC copy is
       β·i·(1 + β₂·i + β₃·i²), and M7 loses its current as VDD − X falls towards v_dsat.
   * - X node
     - r_g to VCM, r_x to VCM, c_x to VSS, and the hold switch r_hold to VCM while HOLD is high.
   * - Follower
     - Each input device at i_follower gives g_m = i_follower/(n·U_T). Z follows X through a zero
       at g_m/c_zero, a pole at g_m/c_follower and the output pair's second-order section with
       ω0 = g_m/√(c_output·c_load) and Q = √(c_load/c_output), then
       V_Z = V(VCM) + α·d·(1 + α₂·d + α₃·d²) + v_offset, clipped smoothly at z_low above VSS and
       z_high below VDD.
   * - Output
     - r_z to the clipped target while EN and DRIVE are high, otherwise high impedance.

Every parameter is a quantity of the circuit: a current, a capacitance, a resistance, a slope
factor or a ratio. None moves with the level. The level enters only through the class-AB split and
the operating currents it gives, so the poles move as g_m/C does in the circuit. c_smo (4.8 pF, the
capacitance drawn on SMO), r_source, i_pair, i_follower and n (1.3) are set from the circuit, and the
others are fitted, each bounded and positive on a log scale.

The model bench (``python3 -m model.bench``, bench ``model``) runs at every corner on the same
netlist as the channel benches, so the core is extracted. Its block runs set the parameters:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Run
     - Parameters
   * - Slow ramp of the photocurrent from 0 to 30 µA
     - r_g (the resistor's own current against X − VCM), β, β₂, β₃ and v_dsat, α, α₂, α₃, v_offset
   * - Slow ramp of X from rail to rail through 1 kΩ
     - z_low, z_high
   * - AC from the photocurrent at 0.5, 12.5 and 25 µA, fitted over the three levels at once
     - i_ab, k_mirror, c_gate6 and c_copy from β(s); n_y, a_y, c_rgo, c_cg and c_y from the Y
       terminal; c_follower, c_zero, c_output and c_load from α(s)
   * - AC of a current into X, into OUT and into VCM
     - r_x and c_x; r_z; the driver's impedance with the channel's returns taken out, and f_reference
   * - Enable with a 2 ns edge, HOLD high
     - vcm_slew, tau_bias from the delay, mid_ratio, and tau_vcm from VCM's settling within 1 %

The model then runs the transimpedance AC bench of tz_ac and the THD record. bw_error_pct compares
the model's bandwidth with the transistors' as tz_ac gives it (the worst of the three levels), and
bw_level_error_pct the worst single level.

.. list-table:: Model against the extracted channel, model bench of signoff run signoff/wake.toml
   :header-rows: 1

   * - Corner
     - Transistors (MHz)
     - Model (MHz)
     - bw_error_pct
     - Worst level (%)
     - Peaking error (dB)
     - THD on the model (%)
     - VCM settle, transistors and model (µs)
   * - tt
     - 3.25
     - 3.26
     - 0.43
     - 8.7
     - 0.34
     - 0.38
     - 0.449, 0.439
   * - ss_cold
     - 3.24
     - 3.16
     - 2.3
     - 2.3
     - 0.33
     - 0.58
     - 0.540, 0.556
   * - ss_hot
     - 2.36
     - 2.45
     - 3.8
     - 5.4
     - 0.40
     - 0.97
     - 0.589, 0.550
   * - ff_hot
     - 3.17
     - 3.24
     - 2.2
     - 14
     - 0.49
     - 0.31
     - 0.433, 0.427
   * - ff_cold
     - 4.39
     - 4.28
     - 2.6
     - 13
     - 0.27
     - 0.29
     - 0.366, 0.364

The THD is that of OUT on the model for a 20 µA peak-to-peak, 100 kHz sine on 12.5 µA, within the
stretch row's 1 % at every corner. A 100 kHz sine on the transistors, from a deck outside the benches,
read 0.40 % at tt and 0.87 % at ss_hot. The peaking error is the largest difference between
the model's peaking and the transistors' at 0.5, 12.5 and 25 µA, which the model_peaking row holds to
1 dB. The model peaks 0.05 to 0.5 dB more than the transistors, because its mirror loop has one Q
for every level and its follower none of the handover's level dependence. The VCM settle is the time
from EN to VCM within 1 % of its final value in the enable runs of the model bench, with HOLD high. At
ss_cold the bias lag that gives the transistors' delay already takes longer than their settling,
so the model's mid-rail takes its shortest time constant and settles 16 ns later.

The model carries no noise, no temperature or supply dependence of its own (each corner has its
own parameters), and no output capacitance. Its supply current is i_active while enabled and
i_sleep in power-down, both fixed.

Implementation
==============

The conveyor core is drawn by ``layout/vcii.py`` with klayout.db from devices made by Magic's own
generators (doc/layout.rst). Its configuration ``signoff/vcii.toml`` passes with zero DRC errors in
KLayout and Magic and an LVS match of 108 devices and 24 ports, in 47,207 µm². The mid-rail driver,
the bias block, the ladder and the channel's own devices are simulated as schematics with
estimated wire loads and are not drawn.

.. image:: vcii.png

The sequencer is synthesised, placed and routed on sky130hd by the stock OpenROAD flow
(``flow/run.sh``) with an 8 MHz clock. The routed block holds 133 cells (13 flip-flops, 17 buffers
added by timing repair, 4 clock buffers and 30 tap cells, fill apart) in a 2,387 µm² core of a 60 µm
square die. The seq_flow bench of the same run read a worst setup slack of 72.0 ns (slow) and 74.0
ns (fast), a worst hold slack of 0.43 ns (slow) and 0.14 ns (fast, the removal check of RESET_N),
and no routing or antenna violation. The flow's own KLayout DRC and LVS of the sequencer were not
run.

Sweep steps of the sign-off benches
-----------------------------------

The slope and swing sweeps and the wake's time step were made coarser so that CI fits a machine of
two cores. Each change was compared with the earlier step at one corner on the extracted core
(``signoff sim`` of the bench alone).

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Corner
     - Earlier step
     - Present step
     - Time of one run
   * - tz_dc, slope_error_pct, unweighted fit
     - ss_hot
     - 0.523 % (0.25 µA)
     - 0.630 % (0.98 µA)
     - 121 s, 43 s
   * - tz_dc, slope_error_pct, weighted fit
     - ss_hot
     - 0.488 % (0.25 µA)
     - 0.506 % (0.98 µA)
     - 121 s, 43 s
   * - tz_dc, vhigh_step_mv
     - tt
     - 0.00091 mV
     - 0.00090 mV
     -
   * - z_swing, low_v and high_headroom_v
     - ss_cold
     - 8.5 and 18.0 mV (2 mV)
     - 10.5 and 19.7 mV (10 mV)
     - 676 s, 102 s
   * - wake, settle_us and hold_offset_mv
     - ss_hot
     - 1.507 µs and 17.7 mV (2 ns)
     - 1.510 µs and 18.2 mV (20 ns)
     - 40 s, 20 s

An unweighted least-squares fit over a curve that bends at the ends of its window moves with the
step, because each end point stands for a span that the step sets. The fit now weights each point by
the span of current that it stands for, which approaches the continuous fit over 0.5 to 25 µA. The
slope figures of earlier runs were made with the unweighted fit at 0.25 µA.

Known limits
============

- The compliance of X 50 mV past full scale (cbuf_headroom) and the supply rejection at ss_cold
  (psrr) are missed, as described under Performance and Supply rejection. Over 10 samples the supply
  rejection also misses 30 dB in some samples at ss_hot.
- The noise stretch row is missed, as described under Noise.
- With slow transistors at 1.98 V and 85 °C, which no sign-off corner covers, a wake at 7 µA fails
  to settle within 2 µs of the request, and READY rises before OUT is within 1% of its final value.
  X settles just under VHIGH there, where the rail device fades in. No bench runs at that corner, at
  7 µA or at 20 µA.
- The hold count must be 4 or more, because the mid-rail filter charges only while HOLD is high.
- VCM moves 65 to 88 mV past mid-rail during the wake at ss_hot, ff_hot and ff_cold, and up to 92 mV
  at the crossings of the ranges, while HOLD is high (``make crossings-wake``). OUT stays within 50
  mV of the board's mid-rail there, and the wake within 2 µs, but one sample at ss_cold leaves the
  hold offset at 49.7 mV.
- When HOLD falls, the hold switch's charge moves VCM by about 44 mV for a few nanoseconds. The
  settle of OUT includes it.
- The class-AB point of the regulated common-gate loop reads 47.4 degrees at ss_cold, under its
  design target of 50 degrees, though above the row's 45.
- The active current at tt is 144 µA, over the 140 µA design target and under the 150 µA limit.
- The LED pulse overshoots 4.8 % at tt and 10.4 % at ff_hot on the extracted core (pulse bench of
  signoff run signoff/wake.toml). No row binds the overshoot.
- The crossings of the ranges (``make crossings``) were last run on the design before the supply,
  handover and yield repairs, and their table is that run's. The wake at those crossings is newer
  (``make crossings-wake``, on the present design).
- The sequencer's bench runs around the model at typical parameters only. The settling at every
  corner is shown by the transistor benches wake and pulse.
