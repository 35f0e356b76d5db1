Design review
=============

The plan was read for faults before any design work, by readers who had only the specification and
the plan. Each finding below gives the failing case, its severity, the fix that the plan took or the
reason for none, and the test or run that covers it. A second reading of the plan against the
specification added three cases (S1 to S3). The first transistor-level cut then showed three of the
planned fixes to be wrong or unworkable (F1 to F3).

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
     - ``make review-r1``: the cbuf_op bench at ss_cold and ss_hot prints each gate and drain node's
       distance from its rail and each device's saturation margin at 0, 0.5 and 25 uA.
   * - R2
     - The follower has a dead band at ss_cold between the NMOS and PMOS input ranges.
     - serious
     - Neighbouring input paths overlap by 0.1 V or more at every corner. The handover is not at VLOW
       (F2).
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
       4.13 and 5.40 MHz on the schematic). wake and pulse print ``vcm_error_mv`` 0.5 us after HOLD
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
     - A compensation capacitor on RGO (0.9 pF).
     - rgc_loop at 0, 0.5 and 25 uA at every corner.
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
       before the edge (settles 1.39 us at tt and 1.33 us at ss_cold on the schematic, against 1.51
       and 1.45 us for the bench's own phase).
   * - R9
     - The 110 uA budget left out branches.
     - serious
     - Each branch budgeted, 120 uA in all.
     - supply.active_ua at tt.
   * - R10
     - follower_loop never tested full scale, where MH7 works as a common-source stage with gain.
     - serious
     - Miller capacitors with series resistors across MH7 and ML7. The bench runs six points.
     - follower_loop, the worst of six points at every corner.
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
     - The handover of the follower's input pairs sits at a reference that tracks the NMOS pair's
       gate-source voltage, and the class-AB output hands the load to MH7 or ML7 alone away from
       mid-rail. The follower does not use VHIGH and VLOW, and the pending list carries this.
     - block runs of vbuf at four corners, and z_swing and follower_loop on the channel.
   * - F3
     - A follower cannot hold the mirror input's drain at VCM + 0.3 V with a PMOS gate near 0.4 V at
       ss_cold. It holds it about 0.35 V below VDD instead, VCM + 0.41 V at ss_cold and VCM + 0.70 V at
       ff_hot.
     - minor
     - None beyond a replica cascode run at half density, which centres the slope. The fit is exact
       to first order with the input's drain at X's full-scale level.
     - tz_dc at every corner prints beta.
