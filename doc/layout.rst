Layout of the conveyor core
===========================

The conveyor core ``vcii`` is drawn by ``layout/vcii.py`` (``make layout``). Magic's own sky130A
generators draw every device: ``sky130::sky130_fd_pr__nfet_01v8_draw``, ``..._pfet_01v8_draw``,
``..._cap_mim_m3_1_draw``, ``..._res_high_po_0p35_draw`` and ``..._res_high_po_0p69_draw``, one GDS
file for each distinct unit in ``build/layout/``. The tap rings, the n-wells and the deep n-wells come
from the same toolkit (``subconn_guard_draw``, ``guard_ring_draw``, ``deep_nwell_draw`` and painted
n-well), drawn in one cell for each block so that Magic merges the rings that meet. klayout.db places
the units and draws the wiring. The sizes of every device sit in two tables at the top of the script,
``CBUF`` and ``VBUF``, one line a device, and each row of a block is one short function.

``make layout`` writes ``build/layout/vcii.gds`` and the two blocks alone as ``cbuf.gds`` and
``vbuf.gds``. LVS compares the drawing with ``spice/vcii.spice`` itself.

.. image:: vcii.png

Floorplan
---------

``cbuf`` is placed on the left and ``vbuf`` on the right, 1.5 um apart. Each block has two rows of
devices that face a wiring channel. Every transistor has its gate contacts on the channel side, and
the top row is a mirror image of the bottom one.

The bottom row of ``vbuf`` holds the nfets whose body is not VSS, each in its own p-well over a shared
deep n-well, then the nfets on the substrate, and at its end the two Miller capacitors and their
series resistors, which are about as tall as the capacitors. Its top row holds the pfets on VDD in one
n-well, then the pfets whose body is another net, each group in an n-well of its own.

The rows of ``cbuf`` are ordered so that the nodes of the class-AB loop stay short. The bottom row
holds MTAIL, the four isolated p-wells (M1 and M2, M3, M8A, M8), then MN3 and MN3F, the class-AB
reference, MI3A and MI3, the two degeneration resistors and the M4 devices. The top row holds XCC
above the error pair, MLOAD and MPQ, XCD3, the M3 copy above MN3 and MN3F, the power-down pull-ups,
the X mirror (M6 and M7) above M8, and then XCF, XCA_1 and XCA_2. The pfets on VDD share one n-well,
which also lies under XCD3.

Each group of units sits in a tap ring on its body. An isolated p-well has its p-tap ring on the body
net, inside an n-well ring on VDD over the deep n-well. Neighbouring deep n-wells share a wall, and
their n-tap rings coincide, which avoids the 6.3 um spacing between separate deep n-wells.

=============================== ============== =====================================================
Well                            Net            Devices
=============================== ============== =====================================================
isolated p-well                 tail           M1, M2
isolated p-well                 Y              M3
isolated p-wells                gate3, gate6   M8A, M8
isolated p-well                 ns             MH1, MH2
n-well                          VDD            every other pfet, one well in each block
n-well                          ps             ML1, ML2, handover
n-well                          gp             float_p
n-well                          pr             replica_float_p
=============================== ============== =====================================================

Devices
-------

A transistor is given as finger width, length, fingers per unit and units, so that the product of
the first, third and fourth is the schematic's width. Below 0.26 um of length the generator staggers
the gate contacts of a multi-finger device to both ends, where the source and drain straps run, so
every such device is drawn as single-finger units. The finger width is 5 um in most large devices,
and 10 um (8 um in MN and ML7) in the short ones of ``vbuf``.

The model bins of the kit depend on the finger width, so each schematic instance carries the finger
count of its drawn device as ``nf``, with its width unchanged. A device drawn as several units counts
the fingers of all of them (MN3 is two single-finger units, nf = 2).

==== ==========================================================================================
nf   Instances of cbuf
==== ==========================================================================================
1    MTAIL, MP3A, MP3B, MI3A, MP3C_1, MP3C_2, MPD3, MPD6
2    MLOAD, MN3, MN3F, MPQ, MQ1, MQ2, M5, M6_1, M6_2, M7_1 to M7_4, M8A, M8, MI3
4    M4_1 to M4_4, M4R_1, M4R_2
8    M1, M2, M4C, M4RC
20   M3
==== ==========================================================================================

==== ==========================================================================================
nf   Instances of vbuf
==== ==========================================================================================
1    tail_p, low_diode, low_source, low_idle, low_inv_n, low_inv_p, low_buf_n, low_buf_p,
     high_ref, high_tail, high_diode, high_mirror, high_sink, high_idle, high_inv_n, high_inv_p,
     tail_n_pass, tail_n_off, replica_mp, replica_sink, replica_source, replica_float_n,
     replica_mn, precharge_gp_n, precharge_gp_p, precharge_gn
2    tail_n, ML1, ML2, low_mirror, high_x, sink_left, sink_right, cascode_bl, cascode_br,
     float_n, MN_switch, ML7_switch
3    MP_switch, ML7
4    MH1, MH2, mirror_left, mirror_right, cascode_tl, cascode_tr
5    replica_float_p
6    MN, MH7_switch
8    handover
10   float_p
12   MP, MH7
==== ==========================================================================================

Matching
--------

Dummies (D) are whole units with drain, gate and source on the source net of the group's first
device, so that LVS drops them. A device named once in a group stands for all of its units, side by
side.

===================================================== =========================== ==========================
Group                                                 Pattern                     Well
===================================================== =========================== ==========================
M1 (A), M2 (B)                                        D A B B A A B B A D         p-well on tail
M3                                                    one unit, 20 fingers        p-well on Y
M8A, M8                                               one unit each, 2 fingers    p-wells on gate3 and gate6
M4 (A), M4R (R)                                       D A A R R A A D             substrate
M4C, M4RC                                             side by side, 8 fingers     substrate
MN3 (A), MN3F (B)                                     D A B B A D                 substrate
RN3, RN3F                                             side by side                substrate
MQ1, MQ2, M5                                          side by side                substrate
MTAIL                                                 one unit                    substrate
MI3A, MI3                                             side by side                substrate
M7 (B), M6 (A)                                        D B B A A B B D             n-well on VDD
MP3C (C), MP3A, MP3B                                  D C A B C D                 n-well on VDD
MLOAD, MPQ                                            side by side                n-well on VDD
MPD3, MPD6                                            side by side                n-well on VDD
XCC, XCD3, XCF, XCA_1, XCA_2                          one each                    top row of cbuf
MH1 (A), MH2 (B)                                      D A B B A D                 p-well on ns
ML1 (A), ML2 (B), handover (H)                        D H H H H A B B A H H H H D n-well on ps
mirror_left (A), mirror_right (B)                     D A B B A D                 n-well on VDD
cascode_tl (A), cascode_tr (B)                        A B B A                     n-well on VDD
sink_left (A), sink_right (B)                         D A B B A D                 substrate
cascode_bl, cascode_br                                side by side                substrate
MP, MH7                                               side by side                n-well on VDD
MP_switch, MH7_switch                                 side by side                n-well on VDD
MN, ML7                                               side by side                substrate
MN_switch, ML7_switch                                 side by side                substrate
high_x (A), high_ref (B), high_tail, high_sink        A B A, then the tails       substrate
low_mirror (A), low_diode (B)                         A B A                       substrate
tail_n, tail_n_pass, tail_n_off                       side by side                substrate
float_n, replica_float_n, replica_mn, replica_sink    side by side                substrate
precharge_gp_n, precharge_gn                          side by side                substrate
low_idle, low_inv_n, low_buf_n, high_idle, high_inv_n side by side                substrate
tail_p, low_source, replica_source                    side by side                n-well on VDD
high_diode, high_mirror                               side by side                n-well on VDD
replica_mp, precharge_gp_p                            side by side                n-well on VDD
low_inv_p, low_buf_p, high_inv_p                      side by side                n-well on VDD
float_p                                               10 fingers                  n-well on gp
replica_float_p                                       5 fingers                   n-well on pr
C1 with zero_p, C2 with zero_n                        one each                    bottom row of vbuf
===================================================== =========================== ==========================

The handover sits on both sides of ML1 and ML2 in the same n-well, so that its centroid is theirs
and the pair has real neighbours in place of dummies. The small devices of the detectors, the logic
gates and the precharge switches are grouped by well in the same way, side by side.

The Miller resistors of ``vbuf`` each sit in their own p-tap ring on VSS, and their heads reach out to
opposite sides, so that the stub of the far head passes the near one. The degeneration resistors RN3
and RN3F of ``cbuf`` (res_high_po_0p69, 43 um) are turned to run along the row and lie side by side at
the generator's own bar spacing of 0.48 um, in one p-tap ring on VSS. One p+ implant is drawn over
both bars, as the generator draws it for a pair, because the implants of two separate bars would be
closer than their 0.38 um spacing. A MIM's top plate is the schematic's first node.

Wiring
------

Within a group, met2 straps below the diffusion join the source and drain stripes of each net, and
met2 straps beyond the gate contacts join the gates. Every strap, every ring and every capacitor
plate sends one straight stub into the channel (met3 from the bottom row, met4 from the top row and
from every capacitor), and the stub lands by a via stack on its net's met2 track. The nets that only
the top row uses take the upper tracks, and those of the bottom row the lower ones. A stub's
position along its strap is the first one that keeps the stub pitch from every other stub that it
passes.

The ladder taps VHIGH and VLOW have high impedance, and what they pick up reaches VCM through the
ladder and the mid-rail driver, and returns to Y through the photodiode's capacitance. Their gate
straps are therefore drawn next to the gates, and those of X, Z and ZS farthest from them, so that
no tap strap runs beside a net that swings with the signal. X's track lies between those of VSS and
VDD for the same reason.

In ``cbuf`` the class-AB loop (Y, M3, drain3, gate3, the M3 copy, copy3, MN3F and the pull-down gate)
is the most sensitive to coupling. On the extracted core a coupling from copy3 to drain3, or to
stack2 (the gate of M5), costs about one degree of that loop's phase margin for every 5 fF. The
tracks that both rows of ``cbuf`` use therefore run in a fixed order (PGI, RGO, Y, VCM, copy3, input6,
drain3, gate3, gate6, stack2), which leaves copy3 between VCM and input6 (3.2 pF to VSS), and in the
M3 copy the VDD strap runs between those of copy3 and drain3. Together with the row order above, this
took copy3's coupling to drain3 from 8.5 fF to 1.3 fF and to Y from 10.5 fF to 1.1 fF.

The nets that the core joins (VSS, X, VDD, NB, NC, PB and PC, from the bottom) take the lowest tracks
of both channels in that order. ``vbuf`` is placed with these tracks in line with those of ``cbuf``,
and one met2 strap for each net crosses the gap. Every port of ``vcii`` is labelled in the top cell
on a piece of its track drawn there again.

Results
-------

DRC, LVS, extraction and the core_dc bench ran through ``signoff run signoff/vcii.toml -j 2``, which
ended with every check passing. The capacitance is Magic's, of wiring only, and wire resistance is
not extracted.

=============================== ==================================================================
Check                           Result
=============================== ==================================================================
DRC, sky130A_mr.drc (KLayout)   no marker in vcii
DRC, Magic drc(full)            no marker in vcii
LVS of vcii                     99 devices and 20 ports match ``spice/vcii.spice``
Size of vcii                    457.93 x 73.62 um (33,713 um2)
Size of cbuf and vbuf           248.39 x 61.69 um and 208.04 x 69.75 um
Wiring capacitance (Magic)      2,800 fF in all
=============================== ==================================================================

The same run holds the planted fault ``tests/faults/m7_drain_via.patch``, which drops the via between
the drain stripe of the leftmost M7 unit and the X strap. LVS then finds one more pfet and one more
net in the layout than in the schematic, and the fault is reported as caught.

core_dc sweeps the photocurrent through the extracted core with the other blocks as schematics, and
``signoff sim signoff/vcii.toml core_dc --schematic`` ran the same bench on the schematic.

========= ============================ ===========
Corner    slope_error_pct, extracted   schematic
========= ============================ ===========
tt        0.872                        0.872
ss_cold   2.171                        2.175
ss_hot    2.919                        2.923
ff_hot    0.189                        0.200
========= ============================ ===========

``signoff/wake.toml`` gives ``vcii`` this layout, so every bench of the channel simulates the
extracted core. The figures below came from ``signoff sim signoff/wake.toml BENCH --corner C``, and
the schematic's from the same command with ``--schematic``, when the core was first extracted. The
mid-rail driver's compensation and VHIGH changed after them (doc/failures.rst), so the datasheet
gives the current figures. With those changes the pulse overshoot at tt reads 8.0 % extracted
against 6.2 % on the schematic.

============================================ ============ ===========
Figure                                       extracted    schematic
============================================ ============ ===========
tz_ac bw_mhz, tt                             4.04         4.09
tz_ac bw_mhz, ss_cold                        3.96         4.00
tz_ac bw_mhz, ss_hot                         2.89         2.95
tz_ac bw_mhz, ff_hot                         3.90         3.96
tz_ac peaking_db, tt                         0.42         0.42
tz_ac peaking_db, ss_cold                    0.38         0.37
tz_ac peaking_db, ss_hot                     0.28         0.28
tz_ac peaking_db, ff_hot                     0.63         0.62
tz_dc slope_error_pct, tt                    0.872        0.872
tz_dc slope_error_pct, worst of 20 samples   3.86         2.53
rgc_loop pm_deg, tt                          50.5         55.3
rgc_loop pm_deg, ss_cold                     48.6         53.2
rgc_loop pm_deg, ss_hot                      52.6         56.0
rgc_loop pm_deg, ff_hot                      53.4         57.3
follower_loop pm_deg, tt                     71.8         74.3
vcm_loop pm_deg, tt                          50.2         47.8
wake settle_us, tt                           1.42         1.32
wake hold_offset_mv, tt                      7.77         7.76
supply active_ua, tt                         135.7        135.7
supply powerdown_na, tt                      0.198        0.142
pulse gain_error_pct, tt                     0.734        0.733
pulse overshoot_pct, tt                      10.3         6.2
============================================ ============ ===========

The transimpedance response follows the schematic within 0.06 MHz and 0.02 dB at every corner,
and the couplings into the ladder taps stay small (6.7 fF on VHIGH, of which 0.4 fF to X, and 8.8 fF
on VLOW, of which 0.3 fF to X and 0.2 fF to ZS). The mismatch samples differ from the schematic's
because the extracted netlist holds each unit as a device of its own.

Every rgc_loop margin is set by the class-AB loop at 25 uA. Its extracted margin stays 3.5 to 5 degrees
below the schematic's. At tt, 2.5 degrees of that is wiring capacitance to the supplies, 1.8 degrees
is coupling between nets and 0.5 degrees comes from the extracted junctions. The largest couplings
left are Y to drain3, whose straps run side by side in M3, and PGO to X in M5, each worth about 0.4
degrees.
A first drawing of this schematic, with the rows in the order of the previous one and the tracks in
alphabetical order, read 48.3 degrees at tt and 46.3 at ss_cold.

The pulse overshoot comes from ``vbuf``, which is drawn as before. Its VHIGH detector node (above)
is coupled by 7.7 fF to the inverter output above_bar and by 5.2 fF to high_sense. Taking either
coupling alone out of the extracted netlist brings the overshoot to 6.6 % or 7.0 %. Their two tracks
are neighbours in the channel, and a trial that parted them read 9.0 %, so most of this coupling lies
in the detector's groups.

Not drawn yet
-------------

The mid-rail driver, the bias block, the ladder and the channel's own devices (the gain resistor,
the hold switch, the power-down clamps and the logic buffers) are not drawn, and the channel's
benches simulate them as schematics.
