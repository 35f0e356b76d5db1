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
reference, MI3A and MI3, the two degeneration resistors, the M4 devices and the three capacitors
XCPC_1 to XCPC_3 that decouple PC. The top row holds XCC above the error pair, MLOAD and MPQ, XCD3, the
M3 copy above MN3 and MN3F, the power-down pull-ups, the X mirror (M6 and M7) above M8, and then XCF,
XCA_1 to XCA_3 and XCPB. The pfets on VDD share one n-well, which also lies under XCD3. The core has
grown into a longer strip with these capacitors; its floorplan is redrawn with the other blocks.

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
M4C, M4RC                                             side by side, 8 and 4 fingers substrate
MN3 (A), MN3F (B)                                     D A B B A D                 substrate
RN3, RN3F                                             side by side                substrate
MQ1, MQ2, M5                                          side by side                substrate
MTAIL                                                 one unit                    substrate
MI3A, MI3                                             side by side                substrate
M7 (B), M6 (A), 3 um long                             D B B A A B B D             n-well on VDD
MP3C (C), MP3A, MP3B                                  D C A B C D                 n-well on VDD
MLOAD, MPQ                                            side by side                n-well on VDD
MPD3, MPD6                                            side by side                n-well on VDD
XCC, XCD3, XCF, XCA_1 to XCA_3, XCPB                  one each                    top row of cbuf
XCPC_1 to XCPC_3                                      one each                    bottom row of cbuf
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
high_x, high_ref, high_tail, high_turn, high_pull     side by side                substrate
low_mirror (A), low_diode (B)                         A B A                       substrate
tail_n, tail_n_pass, tail_n_off                       side by side                substrate
float_n, replica_float_n, replica_mn, replica_sink    side by side                substrate
precharge_gp_n, precharge_gn                          side by side                substrate
low_idle, low_turn, low_pull, low_clamp, low_keep     side by side                substrate
high_load, low_load                                   eight snaked bars each      substrate
tail_p, low_source, replica_source                    side by side                n-well on VDD
high_diode, high_mirror                               side by side                n-well on VDD
replica_mp, precharge_gp_p                            side by side                n-well on VDD
low_up, low_push, high_clamp, high_keep               side by side                n-well on VDD
float_p                                               10 fingers                  n-well on gp
replica_float_p                                       5 fingers                   n-well on pr
C1 with zero_p, C2 with zero_n                        one each                    bottom row of vbuf
===================================================== =========================== ==========================

The handover sits on both sides of ML1 and ML2 in the same n-well, so that its centroid is theirs
and the pair has real neighbours in place of dummies. The small devices that steer the rail devices
and the precharge switches are grouped by well in the same way, side by side.

The gate resistors of the two rail switches (high_load and low_load, 157 um of res_high_po_0p35
each) are drawn by the generator as eight snaked bars of 20.03 um, which Magic extracts as one
resistor of 156.99 um. The snaked generator leaves the two heads in li alone, so the script adds
their contacts and met1.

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

In ``cbuf`` the class-AB loop (Y, M3, CMO, gate3, the M3 copy, copy3, MN3F and the pull-down gate)
is the most sensitive to coupling. On the extracted core a coupling from copy3 to CMO, or to
stack2 (the gate of M5), costs about one degree of that loop's phase margin for every 5 fF. The
tracks that both rows of ``cbuf`` use therefore run in a fixed order (PGI, RGO, Y, VCM, copy3, SMO,
CMO, gate3, gate6, stack2), which leaves copy3 between VCM and SMO (4.8 pF to VDD), and in the M3
copy the VDD strap runs between those of copy3 and CMO (the drain of M3, once named drain3). In the
first drawing with this order, copy3's coupling to drain3 fell from 8.5 fF to 1.3 fF and to Y from
10.5 fF to 1.1 fF.

The two local mirror loops are opened at the gates of their followers: SMO (the drains of M6) and SMI
(M8's gate), CMO and CMI (M8A's gate) each have a track and a port of their own, and the channel joins
each pair outside the core.

The nets that the core joins (VSS, X, VDD, NB, NC, PB and PC, from the bottom) take the lowest tracks
of both channels in that order. ``vbuf`` is placed with these tracks in line with those of ``cbuf``,
and one met2 strap for each net crosses the gap. Every port of ``vcii`` is labelled in the top cell
on a piece of its track drawn there again.

Results
-------

DRC, LVS, extraction and the core_dc bench ran through ``signoff run signoff/vcii.toml``, which
ended with every check passing. The capacitance is Magic's, of wiring only, and wire resistance is
not extracted.

=============================== ==================================================================
Check                           Result
=============================== ==================================================================
DRC, sky130A_mr.drc (KLayout)   no marker in vcii
DRC, Magic drc(full)            no marker in vcii
LVS of vcii                     108 devices and 24 ports match ``spice/vcii.spice``
Size of vcii                    597.56 x 79.00 um (47,207 um2)
Size of cbuf and vbuf           343.59 x 79.00 um and 252.47 x 69.75 um
Wiring capacitance (Magic)      3,649 fF in all
=============================== ==================================================================

The same run holds the planted fault ``tests/faults/m7_drain_via.patch``, which drops the via between
the drain stripe of the leftmost M7 unit and the X strap. LVS then finds one more pfet and one more
net in the layout than in the schematic, and the fault is reported as caught.

core_dc sweeps the photocurrent through the extracted core with the other blocks as schematics, and
``signoff sim signoff/vcii.toml core_dc --schematic`` ran the same bench on the schematic. pulse's
overshoot_pct comes from the channel's sign-off run (extracted) and from ``signoff sim
signoff/wake.toml pulse --schematic`` at each corner.

========= ========================== =========== ====================== ===========
Corner    slope_error_pct, extracted schematic   overshoot_pct, extracted schematic
========= ========================== =========== ====================== ===========
tt        1.013                      1.013       5.03                   5.06
ss_cold   0.125                      0.123       2.55                   1.92
ss_hot    0.523                      0.526       3.82                   3.69
ff_hot    1.534                      1.539       9.99                   10.75
ff_cold                                          6.93                   5.68
========= ========================== =========== ====================== ===========

The core's own configuration has no ff_cold corner. The detectors of the follower and their logic
are gone, and the extracted overshoot now lies within 1.3 points of the schematic's at every corner
(8.0 % against 6.2 % at tt before). The wiring and floorplan repairs of the design review's P4 and P5
wait for the drawing of the other blocks.

Junctions of the isolated p-wells
---------------------------------

Magic extracts the junction of an isolated p-well to its deep n-well at about a third of the kit's
value (25.6 fF for M3's p-well on Y, where the kit's diode gives 77 fF at 0.9 V). The deep n-wells
stay on VDD. ``make layout`` measures each isolated p-well of the drawing and writes its junction to
VDD into ``build/layout/wells.spice``, as a capacitor of the kit's value at 0.9 V of reverse bias,
the least bias of any of these wells at tt. rgc_loop, local_loop and psrr include that file, so the
junction is counted once by Magic and once more by the file, which errs towards less margin. The
kit's diode itself, in place of the capacitor, stopped the channel's operating point at 25 uA from
converging.

======= ============ ============== ==========
Net     Area (um2)   Perimeter (um) Added (fF)
======= ============ ============== ==========
tail    310.2        77.1           109.4
Y       213.5        60.2           77.4
gate3   85.3         37.8           35.0
gate6   85.3         37.8           35.0
ns      195.0        57.0           71.3
======= ============ ============== ==========

Not drawn yet
-------------

The mid-rail driver, the bias block, the ladder and the channel's own devices (the gain resistor,
the hold switch, the power-down clamps and the logic buffers) are not drawn, and the channel's
benches simulate them as schematics.
