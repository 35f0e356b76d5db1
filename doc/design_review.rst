Design review
=============

The plan was read for faults before any design work, by readers who had only the specification and
the plan. Each finding below gives the failing case, its severity, the fix that the plan took or the
reason for none, and the test or run that covers it. A second reading of the plan against the
specification added three cases (S1 to S3). The first transistor-level cut then showed three of the
planned fixes to be wrong or unworkable (F1 to F3). A review of that cut found four faults (V1 to V4),
and the change of the follower that V1 asked for was read once more for faults (W1 to W4). The
model and the sequencer were read for faults once they ran (M1 to M3, L1 and L2). The drawn and
extracted channel was then reviewed (P1 to P8), and its repairs and the planned modes read once more
(Q1 to Q5). The repaired channel was reviewed for its wake under mismatch (T1 to T5), and the fixes
for it read once more (U1 to U5). The datasheet was then read against its runs (D1).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Complementary common-gate devices at Y cannot be biased at ss_cold, 1.62 V: a PMOS source at
       0.81 V needs its gate below VSS.
     - blocking
     - NMOS Y stage. The common-gate nfet sits in an isolated p-well with its body on Y, and the error
       pair is NMOS. The drive of the pull-down was then found wrong (F1).
     - ``make review-r1``: the cbuf_op bench on the schematic at ss_cold and ss_hot prints each gate
       and drain node's distance from its rail and each device's saturation margin at 0, 0.5 and 25
       uA (least margin 0.043 V at ss_cold and 0.031 V at ss_hot). The extracted core renumbers the
       devices, so the row cbuf_headroom stands in the pending list.
   * - R2
     - The follower has a dead band at ss_cold between the NMOS and PMOS input ranges.
     - serious
     - Neighbouring input paths overlap by 0.1 V or more at every corner. VLOW lies inside the overlap
       and the handover is at VLOW (V1).
     - z_swing at every corner, whose post script requires alpha >= 0.95 continuously from VCM, and the
       unit case ``test_alpha_range_stops_at_a_dip``.
   * - R3
     - VCM as a ladder tap puts 45 to 53 kOhm behind the gain resistor's return, about 6 % of slope
       error at ss_hot.
     - blocking
     - A unity-gain VCM driver.
     - tz_dc at every corner and over 20 mismatch samples prints beta, alpha and dV(VCM)/dI
       (``vcm_ohm``) beside the slope error.
   * - R4
     - The ladder's resistance in series with the gain resistor cut the bandwidth to 1.2 MHz, and a
       large VCM capacitor leaves a dip when HOLD opens.
     - blocking
     - The VCM driver, with no large capacitor on VCM.
     - tz_ac at every corner, and ``make review-r4`` (tz_ac at ss_hot and ss_cold with 1 pF more on X:
       2.62 and 3.42 MHz with the extracted core). wake and pulse print ``vcm_error_mv`` 0.5 us after HOLD
       falls.
   * - R5
     - z_swing on the whole channel drives VCM and the ladder taps along with X.
     - serious
     - z_swing instantiates vcii, vcm, bias and ladder without the gain resistor, with X driven
       through 1 kOhm.
     - z_swing prints the shift of VCM, VHIGH and VLOW over the sweep.
   * - R6
     - The regulated common-gate loop had about 17 degrees of margin with 10 pF on Y.
     - blocking
     - A compensation capacitor on RGO, 1.8 pF returned to VCM since V2.
     - rgc_loop at 0, 0.5 and 25 uA at every corner, with the class-AB loop at 25 uA since V2.
   * - R7
     - Mirror inputs with drains a fixed 0.25 V from the rail put beta 1.2 % high at ff_hot.
     - serious
     - The drain of the low-voltage mirror's input is held by a follower. It tracks VDD (F3).
     - tz_dc at ff_hot and ss_hot, also over 20 samples, printing beta.
   * - R8
     - EN_REQ on a CLK edge races the bridges.
     - serious
     - EN_REQ rises 5 ns after an edge, RESET_N is low for 0.2 us, and the bridges' high level is the
       corner's vdd.
     - wake prints ``enable_latency_ns`` (about 121 ns), and ``make review-r8`` runs the phase 5 ns
       before the edge (settles 1.31 us at tt and 1.35 us at ss_cold with the extracted core,
       against 1.42 and 1.47 us for the bench's own phase).
   * - R9
     - The 110 uA budget left out branches.
     - serious
     - Each branch budgeted, 120 uA in all.
     - supply.active_ua at tt.
   * - R10
     - follower_loop never tested full scale, where MH7 works as a common-source stage with gain.
     - serious
     - Miller capacitors with series resistors from the output gates to Z, across the class-AB pair
       and the rail devices MH7 and ML7. The bench runs eight points since V1.
     - follower_loop, the worst of eight points at every corner.
   * - R11
     - Dividing by a copy of the gain resistor adds that copy's mismatch.
     - serious
     - The post script divides by the gain resistor's own value, read from its current and voltage
       in the same run.
     - The unit cases ``test_skewed_gain_resistor_follows_its_own_value`` and
       ``test_tz_dc_divides_by_its_own_gain_resistor`` (a +3 % skew moves the figure by less than
       0.1 %), and tz_slope_mismatch over 20 samples.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - READY rose with the fall of HOLD, before OUT had begun to settle, and with a count of 0 it
       rose with EN.
     - serious
     - READY rises 15 cycles after EN and at least 7 cycles after HOLD falls, and falls with EN.
     - wake prints ``ready_error_pct``, the distance of OUT from its final value at READY, held to
       1 % by the row ready_settled.
   * - S2
     - Between the bias coming up and VCM settling, the follower drove OUT towards VSS while Z should
       be held at mid-rail.
     - serious
     - The sequencer's DRIVE output keeps the follower's output stage off for the first 5 cycles, so
       the load holds OUT at the board's mid-rail, and the follower takes over while HOLD is still
       high.
     - wake prints ``hold_offset_mv``, the largest distance of OUT from the board's mid-rail while
       HOLD is high, held to 50 mV by the row hold_offset.
   * - S3
     - A grounded-body hold switch barely conducts 0.81 V at ss_cold, and no row noticed a missing
       switch.
     - serious
     - The hold switch is an nfet in an isolated p-well with its body on VCM.
     - the same row hold_offset, at every corner with 20 uA of input. The wake bench at ss_cold on
       a copy without the switch read 468 mV there, while its settling time improved to 1.13 us.

Findings of the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - F1
     - The plan drove the NMOS pull-down at Y from the error amplifier through a floating level shift,
       in phase with the common-gate device's gate. An NMOS common-gate device with its source on Y
       can only push current into Y, so photocurrent entering Y lowers its current, and an in-phase
       drive of the pull-down either turns the loop's feedback positive or caps the current.
     - blocking
     - The error pair drives the common-gate device alone. The pull-down takes its gate from a copy
       of the common-gate device's current through a translinear class-AB loop, in anti-phase. In the
       cbuf_op bench on the channel's schematic at tt both carry 9.8 uA dark, and at 25 uA of input
       the pull-down carries 28.2 uA and the common-gate device 3.2 uA.
     - cbuf_op (``common_gate_ua``, ``pull_down_ua``), rgc_loop and tz_dc on the channel.
   * - F2
     - VLOW at 0.31 VDD is 0.50 V at 1.62 V, below the lowest X at which an NMOS pair in an isolated
       p-well keeps half its tail current at ss_cold (about 0.6 V in block runs of the follower's
       schematic). An input handover at VLOW cannot lie inside the overlap there.
     - serious
     - First a handover at a reference that tracked the NMOS pair, with VHIGH and VLOW unused.
       Superseded by V1: the ladder's ratios are the design's own, and VLOW now sits at 0.46 VDD,
       inside the overlap of the two pairs.
     - z_swing and follower_loop on the channel at every corner.
   * - F3
     - A follower cannot hold the mirror input's drain at VCM + 0.3 V with a PMOS gate near 0.4 V at
       ss_cold. It holds it about 0.35 V below VDD instead, VCM + 0.41 V at ss_cold and VCM + 0.70 V at
       ff_hot.
     - minor
     - None beyond a replica cascode run at half density, which centres the slope. The fit is exact
       to first order with the input's drain at X's full-scale level.
     - tz_dc at every corner prints beta.

Review of the first cut and of the follower change
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The follower handed its input over at an inner reference, and VHIGH and VLOW reached no device,
       while the specification has it switch at VHIGH and VLOW.
     - serious
     - The PMOS pair takes the input below VLOW through a handover device whose gate is VLOW, and two
       detectors add the rail devices to the class-AB output: ML7 below VLOW and MH7 above VHIGH. The
       ladder sets VLOW at 0.46 VDD and VHIGH at 0.6 VDD. W1 to W3 below shaped the change.
     - follower_loop at eight points, one either side of each threshold, and z_swing, at every
       corner. A DC sweep of the follower on the schematic trips each detector within 30 mV of its
       tap at four corners and 1.62 V.
   * - V2
     - A 20 uA step overshot 26 % at tt and 33 % at ff, 1.62 V, 85 C, and tz_ac peaked up to 4.8 dB,
       while every loop probe read 52 degrees or more.
     - serious
     - Two causes. The Y node has a closed-loop zero below its natural frequency, damped by a larger
       compensation capacitor. That capacitor returned to VSS, so VCM ripple entered Y through the
       photodiode and rang with the mid-rail driver near 7 MHz; it now returns to VCM. The class-AB
       loop at Y, gain near 7 at full scale, bypassed the probe: it is opened at PGO and PGI and
       probed at 25 uA, with 1.2 pF on XCF.
     - The row tz_peaking (2.3 dB) at every corner, rgc_loop with the class-AB point, and pulse's
       overshoot_pct.
   * - V3
     - follower_loop read -64 degrees at VDD - 0.2 V at ff, 1.62 V, 85 C and 38.9 degrees at tt, 1.98
       V, -20 C, while steps there settled without ringing.
     - serious
     - The bench was wrong. Its level current came from ground and loaded the mid-rail driver with up
       to 40 uA, a state the channel never reaches, and the driver and the current buffer rang there
       near 13 MHz. The level current now flows from VCM into X, as the photocurrent returns.
     - follower_loop at every corner and in make crossings.
   * - V4
     - Input noise was 12.6 nA against the 6 nA stretch row, with no breakdown.
     - minor
     - benches/noise_breakdown.sp prints each device's share. The M4 replica is two units, and the
       copy of the M3 current is degenerated, which took 2.7 nA off at tt. The stretch row is still
       missed and stands in the pending list with its breakdown.
     - noise and noise_breakdown at tt.
   * - W1
     - The source paper's mid-range follower stacks an NMOS and a PMOS gate-source voltage and has no
       headroom at ss, -20 C, 1.62 V.
     - blocking
     - One input polarity in the middle: an isolated NMOS pair closed from ZS drives a class-AB
       output. VLOW lies inside the overlap of the two pairs (0.62 to 0.95 V at ss_cold, 1.62 V), 0.12
       V or more from each end, and below VCM.
     - z_swing at every corner and in make crossings.
   * - W2
     - An offset step at VHIGH landed inside the fit and moved the slope by 0.26 % per mV.
     - serious
     - The input pair does not change at VHIGH, only the output device, and Z at 20 uA clears VHIGH by
       0.1 V or more.
     - tz_dc prints the step of Z - X 0.15 V either side of VHIGH, held to 3 mV by the rows
       follower_handover_step (every corner) and follower_handover_step_mismatch (20 samples). pulse
       prints vhigh_clearance_v, held to 0.1 V by the row pulse_clear_of_vhigh.
   * - W3
     - The slope budget assumed alpha of 0.995, which only the loop from ZS gives.
     - serious
     - The loop from ZS is closed in every region, with that region's own pair as its input.
     - tz_dc prints alpha at every corner.
   * - W4
     - The core's configuration of kind analog included limits that were not locked.
     - minor
     - The core's limits were locked before the layout.
     - signoff lock, and signoff run on signoff/vcii.toml.

Findings in the model and the logic
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The first model missed the transistors' bandwidth by 25 to 57 % over the corners. Its Y
       terminal was referenced to VCM at every frequency, Z followed X - VCM rather than X, beta and
       alpha had one pole each, and the mid-rail driver was a resistor taken at 1 kHz. At a few MHz
       VCM moves by more than 1 kohm times the photocurrent, and the Y node does not follow it.
     - serious
     - Y is referenced to VCM through the loop's bandwidth (f_reference, from a run that drives
       VCM), the driver's impedance is fitted up to 20 MHz with the channel's own returns taken
       out, beta and alpha each have a lag with a zero and a second-order section fitted in the
       channel at 0.5, 12.5 and 25 uA, and the Y terminal moves with the input level.
     - model bench, bw_error_pct at every corner, with bw_level_error_pct printed for each level.
   * - M2
     - At 25 uA the transistors' transimpedance falls only from -2.5 dB at 6 MHz to -3.0 dB at 8 MHz
       at tt, so an error of a few percent in magnitude there moves that level's -3 dB point by
       megahertz.
     - minor
     - The row compares the bandwidth as tz_ac gives it, the worst of the three levels, which is the
       channel's bandwidth figure. Each level's error is printed beside it as bw_level_error_pct and
       recorded in the datasheet.
     - model bench, bw_level_error_pct.
   * - M3
     - The model takes the follower's output resistance at 1 kHz and no output capacitance, so a
       load on OUT beyond the specified one is not followed.
     - minor
     - None in the model. The planted fault out_wire_in_picofarads (50 pF on OUT) shows the miss
       through the model bench at ss_cold.
     - [[fault]] out_wire_in_picofarads.
   * - L1
     - EN_REQ is sampled by one flip-flop, so a request from another clock domain can be caught
       metastable.
     - serious
     - No synchroniser, because it would add two cycles to the wake. The datasheet requires EN_REQ
       from logic on CLK, and the flow times it as such an input.
     - seq_flow (input delay on EN_REQ at the slow and fast corners), ``make review-r8``.
   * - L2
     - For hold counts of 1 to 4, HOLD falls and DRIVE rises on the same edge, so the follower can
       start to drive OUT while X is still tied to VCM.
     - minor
     - None needed: X is then at VCM, so OUT moves only by VCM's distance from the board's
       mid-rail, and it does so during the edge.
     - seq_bench checks OUT within 20 mV of mid-rail while HOLD is above 90 % of VDD; ``make
       hold-sweep`` runs the wake bench at every count and corner.

Review of the drawn and extracted channel
-----------------------------------------

Figures are from the extracted core with the other blocks as schematics, in ``signoff run
signoff/wake.toml``, unless a row names another run. Q2 to Q4 belong to the gain ranges and wait
for them. P4 and P5 wait for the drawing of the other blocks, so that the channel is floorplanned
once.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - OUT - VCM carried 0.08 of a supply signal at 100 kHz and 0.74 at 1 MHz at tt, 12.5 uA, because
       XCA and XCD3 held the mirror gates to VSS above the mirror loops' bandwidth.
     - serious
     - XCA (now 4.8 pF) and XCD3 return to VDD, PB and PC are decoupled to VDD in the current buffer
       (1.8 and 5.5 pF), and MID is filtered (Q1). The psrr bench reads 30.6 to 36.5 dB at four
       corners and 24.0 dB at ss_cold, where the follower's output stage and the M3 copy path still
       pass the supply at 1 MHz. The row stands in the pending list with its attempts.
     - psrr at every corner (row psrr, 30 dB), ``make review-p1`` for each supply path apart.
   * - P2
     - The upper handover's detector and logic switch moved OUT by 7 to 16 mV after READY, and a
       wake at 8.45 uA settled in 2.92 us at tt.
     - serious
     - MH7 and ML7 fade in by analog current steering (a pair on X and VHIGH, and the PMOS pair's
       share of its tail), each series switch copying a clamp, with a weak keeper on the rail
       device's source. No logic acts inside the signal range. The rows follower_handover_step, its
       mismatch row and pulse_clear_of_vhigh stay as they were; the ramp and level rows are added
       beside them.
     - ramp (row ramp_departure, 0.5 mV), wake at 7, 8.5, 10 and 11 uA (rows wake_time_levels and
       ready_settled_levels), follower_loop at ten points with the centres of both fades, and the
       planted fault mh7_clamp_source_on_vss.
   * - P3
     - The slope error was -2.92 % at ss_hot, and 30 samples there read mean + 3 sigma of 5.34 %.
     - serious
     - M6 and M7 units of 15 by 3 um (2.25 times the area), M4RC at the density of M4C, and the M3
       copy into M5 4 % high, which centres beta at the hot, low-supply corners.
     - tz_dc over 30 samples at ss_hot (row tz_slope_yield_ss_hot, mean +- 3 sigma within +-5 %).
   * - P4
     - Straps and tracks couple the detector and logic nets to Z, and the extracted core overshoots
       the LED pulse by 8.0 % at tt against 6.2 % on the schematic.
     - serious
     - Waits for the drawing of the other blocks. The detectors and their logic are gone with P2,
       and the layout description gives pulse's overshoot_pct extracted beside schematic at every
       corner.
     - pulse prints overshoot_pct.
   * - P5
     - The core is a long strip with thin single-pin rails, and its loop-break pairs are joined
       outside the extraction.
     - serious
     - Waits for the drawing of the other blocks.
     - the core's configuration prints its area.
   * - P6
     - Magic under-counts the junctions of the isolated p-wells (25.6 fF for M3's p-well on Y, where
       the kit gives about 77 fF).
     - minor
     - The layout script measures each isolated p-well of the drawing and writes its junction to
       VDD, the kit's capacitance at 0.9 V of reverse bias, into a fixture that rgc_loop, local_loop
       and psrr include. The kit's diode itself stops the operating point from converging.
     - rgc_loop, local_loop and psrr at every corner.
   * - P7
     - The M6-M8 and MP3A/MP3B-M8A loops had no probe on the extracted core.
     - serious
     - Each loop is opened at a pair of the core's ports (SMO and SMI at M8's gate, CMO and CMI at
       M8A's gate), which tia joins.
     - local_loop, dark and at 25 uA (rows source_mirror_phase_margin and copy_mirror_phase_margin,
       45 degrees). The class-AB point of rgc_loop reads 47.4 degrees at ss_cold, under its 50
       degree design target.
   * - P8
     - cbuf_headroom stood as a 'tool:' row because its bench probed devices by name.
     - minor
     - The bench lifts X 50 mV past full scale by current injected into it and reads the loss of
       X's current from the gain resistor's current, with no device probe. The row is missed (3.76
       % at ss_hot) and stands in the pending list with four recorded sizes.
     - cbuf_op at ss_cold and ss_hot (row cbuf_headroom, 0.5 %).
   * - Q1
     - MID = VDD/2 was unfiltered, so VCM carried half of any supply ripple, 16 dB at 1 MHz at ss_hot.
     - serious
     - 10.9 pF of MIM on MID (two of eight capacitors on VDD) with the string's 90 kOhm, precharged
       while HOLD is high by a divider hung from the string's own ends through two matched switches
       at MID with a dummy for their charge.
     - psrr at every corner; wake, hold_offset, ready_settled and the level rows.
   * - Q5
     - With an offset current a dark sample can sit below VCM and straddle ML7's logic-switched
       handover.
     - serious
     - ML7 fades in by analog steering as MH7 does. The ramp starts at -1/4 of full scale, 6.25 uA
       drawn out of IN, so that it crosses the lower handover.
     - ramp at every corner.

Review of the repairs: the wake under mismatch
----------------------------------------------

Figures are from the extracted core with the other blocks as schematics. The wake rows over samples
come from the wake bench with 10 fixed-seed samples (``signoff sim signoff/wake.toml wake --samples
10``, and ``make wake-samples`` at the slow corners); the rest from ``signoff run
signoff/wake.toml``. U1 belongs to the drawing of the other blocks and waits for it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - Over 10 samples the wake settled in up to 2.23 us at tt (2.30 at ss_cold, 2.27 at ss_hot),
       because the precharge divider left up to 7.8 mV on MID when HOLD fell.
     - serious
     - MID is the string's tap through a 1 MOhm filter resistor of its own with 0.86 pF, and a switch
       shorts the resistor while HOLD is high, so the capacitors charge from the tap itself. A
       half-size dummy takes back the switch's charge. vcm_error_mv reads at most 0.13 mV over the
       samples at tt, ss_cold and ss_hot, against 7.4 mV at tt before.
     - wake_time_mismatch (locked), ready_settled_mismatch and hold_offset_mismatch over 10 samples
       at tt; ``make wake-samples`` at ss_cold and ss_hot.
   * - T2
     - The mid-rail driver's start-up rang in one sample at tt (hold_offset 116 mV), because its
       output device started fully on and the loop took over in slew.
     - serious
     - A soft clamp holds the output gate near its working point through a replica of the output
       device, so the loop starts near its operating point, and a sink boost absorbs the current that
       the core returns through X into VCM during its own wake. No bias of the pair changes, so its
       gm and the loop's margin stay as in the steady state. The hold offset reads at most 31 mV over
       the samples at tt. VCM still overshoots about 0.1 V at ss_hot and ff_hot, from the core's own
       wake current (see the pending list).
     - vcm_startup_overshoot_mismatch and hold_offset_mismatch over 10 samples at tt; vcm_loop at
       every corner; ``make crossings-wake``.
   * - T3
     - The model's level dependence was a quadratic through three fitted levels, so at ff_hot it
       peaked 7.3 dB at 25 uA where the transistors peak 0.9 dB, and its THD read 1.31 %.
     - serious
     - The model's parameters are circuit quantities fitted over every level at once: the class-AB
       split of M3 and M4, poles as g_m/C with g_m from each path's operating current, and M7's
       headroom. No parameter moves with the level.
     - model_peaking (1 dB) and model_bandwidth at every corner; model_thd printed.
   * - T4
     - The core reached 47,207 um2 with its MIMs beside the devices.
     - serious
     - Waits for the drawing of the other blocks. The new mid-rail filter holds 0.86 pF (412 um2 of
       MIM) against 10.9 pF (about 5,400 um2) before.
     - the area printed by each block's configuration, once drawn.
   * - T5
     - Supply rejection rests on the supply paths cancelling.
     - minor
     - The datasheet states that the supply pins share one net and gives each path's rejection
       apart beside the joined figure.
     - psrr at every corner; psrr_paths (``make review-p1``) in the datasheet.
   * - U2
     - A second divider cannot reach 1 mV, and precharge current through the string's rail switches
       moves its tap by about 1 mV when it stops.
     - blocking
     - The filter charges from the string's own tap, as under T1. The string carries only its own
       current, the same before and after HOLD falls.
     - as T1.
   * - U3
     - A filter capacitor held across sleep never helps a run from reset and needs under 1.1 pA of
       leakage.
     - serious
     - Dropped, as the plan does.
     - none needed.
   * - U4
     - A tail boost could lift the driver's crossover past its zero's range, and a current limit
       could starve the offset DAC of the later mode.
     - serious
     - Neither is used: the pair's bias never changes, and the clamps are soft, so the driver still
       sources 37.5 uA in DC at ss_cold with VCM within 2 mV of MID (a scratch deck outside the benches).
     - vcm_loop at every corner; the wake rows over samples.
   * - U5
     - CI took about 190 CPU-minutes on 8 cores, mostly tz_dc (55 runs of 112 s) and z_swing (5 runs
       of 9 minutes).
     - serious
     - tz_dc steps 0.98 uA with a fit weighted by each point's span of current, 33 points against 129,
       so the figure no longer moves with the step (0.02 % at ss_hot); z_swing steps 10 mV against 2
       mV (2 mV on either figure at ss_cold); the wake decks take a 20 ns maximum step (under 4 ns of
       settle at tt and ss_hot).
     - each configuration's wall and CPU time, printed by ``make signoff``.

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The opening claimed 1.51 us (1.62 at ff_hot); at ss, 1.98 V, 85 C a 7 uA wake misses 2 us
       and READY rises early.
     - minor
     - Claims narrowed to the sign-off corners; a known limit.
     - none; pending.
