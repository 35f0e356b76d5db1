Layout of the conveyor core
===========================

The conveyor core ``vcii`` is drawn by ``layout/vcii.py`` (``make layout``). Magic's own sky130A
generators draw every device: ``sky130::sky130_fd_pr__nfet_01v8_draw``, ``..._pfet_01v8_draw``,
``..._cap_mim_m3_1_draw`` and ``..._res_high_po_0p35_draw``, one GDS file for each distinct unit in
``build/layout/``. The tap rings, the n-wells and the deep n-wells come from the same toolkit
(``subconn_guard_draw``, ``guard_ring_draw``, ``deep_nwell_draw`` and painted n-well), drawn in one
cell for each block so that Magic merges the rings that meet. klayout.db places the units and draws
the wiring. The sizes of every device sit in two tables at the top of the script, ``CBUF`` and
``VBUF``, one line a device, and each row of a block is one short function.

``make layout`` writes ``build/layout/vcii.gds``, the two blocks alone as ``cbuf.gds`` and
``vbuf.gds``, and ``build/layout/vcii_lvs.spice``, which is the core's schematic without the lines
of its estimated wire loads.

.. image:: vcii.png

Floorplan
---------

``cbuf`` is placed on the left and ``vbuf`` on the right, 1.5 um apart. Each block has two rows of
devices that face a wiring channel. Every transistor has its gate contacts on the channel side, and
the top row is a mirror image of the bottom one.

The bottom row of a block holds the nfets whose body is not VSS, each in its own p-well over a shared
deep n-well, and then the nfets on the substrate. In ``vbuf`` it ends with the two Miller capacitors
and their series resistors, which are about as tall as the capacitors. The top row holds the
pfets on VDD in one n-well, then the pfets whose body is another net, each group in an n-well of its
own, and in ``cbuf`` the three MIM capacitors.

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

The model bins of the kit depend on the finger width. Each schematic instance must therefore carry
the finger count of its drawn device as ``nf``, with its width unchanged.

==== ==========================================================================================
nf   Instances of cbuf
==== ==========================================================================================
1    MTAIL, MP3A, MP3B, M8A, MI3A, MP3C_1, MP3C_2, M8, MPD3, MPD6
2    MLOAD, MN3, MN3F, MPQ, MQ1, MQ2, M5, M6, M7_1 to M7_4, MI3
4    M4_1 to M4_4, M4R, M4RC
8    M1, M2, M4C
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

Dummies (D) are whole units with drain, gate and source on the group's source net, so that LVS
drops them. A device named once in a group stands for all of its units, side by side.

===================================================== =========================== ==========================
Group                                                 Pattern                     Well
===================================================== =========================== ==========================
M1 (A), M2 (B)                                        D A B B A A B B A D         p-well on tail
M3                                                    one unit, 20 fingers        p-well on Y
M8A, M8                                               one unit each               p-wells on gate3 and gate6
M4 (A), M4R (R)                                       D A A R A A D               substrate
M4C, M4RC                                             side by side                substrate
MN3 (A), MN3F (B)                                     D A B B A D                 substrate
MQ1, MQ2, M5                                          side by side                substrate
MTAIL, MI3A, MI3                                      side by side                substrate
M7 (B), M6 (A)                                        D B B A B B D               n-well on VDD
MP3C (C), MP3A, MP3B                                  D C A B C D                 n-well on VDD
MLOAD, MPQ                                            side by side                n-well on VDD
MPD3, MPD6                                            side by side                n-well on VDD
XCA, XCC, XCF                                         one each                    top row of cbuf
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

Each resistor sits in its own p-tap ring on VSS, and its heads reach out to opposite sides, so that
the stub of the far head passes the near one. A MIM's top plate is the schematic's first node.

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

The nets that the core joins (VSS, X, VDD, NB, NC, PB and PC, from the bottom) take the lowest tracks
of both channels in that order. ``vbuf`` is placed with these tracks in line with those of ``cbuf``,
and one met2 strap for each net crosses the gap. Every port of ``vcii`` is labelled in the top cell
on a piece of its track drawn there again.

Results
-------

DRC and LVS ran through ``signoff run --only drc,lvs`` on configurations kept in ``build/``, of kind
analog, whose schematic is ``build/layout/vcii_lvs.spice`` (and the same filter applied to
``spice/cbuf.spice`` and ``spice/vbuf.spice`` for the blocks alone). LVS against ``spice/vcii.spice``
itself fails, because the estimated wire loads are ideal elements.

=============================== ==================================================================
Check                           Result
=============================== ==================================================================
DRC, sky130A_mr.drc (KLayout)   no marker in vcii, cbuf and vbuf
DRC, Magic drc(full)            no marker in vcii, cbuf and vbuf
LVS of vcii                     93 devices and 18 ports match
LVS of cbuf and vbuf alone      36 devices and 12 ports; 57 devices and 13 ports
Size of vcii                    390.60 x 69.75 um (27,246 um2)
Size of cbuf and vbuf           181.06 x 55.89 um and 208.04 x 69.75 um
Wiring capacitance (Magic)      2,540 fF in all, capacitance only
=============================== ==================================================================

``signoff run signoff/vcii.toml`` then extracted the core and ran core_dc at the four corners, with
the other blocks as schematics. The same bench ran on the schematic, and on the schematic with each
device's drawn finger count given as nf.

========= ============================ =========== =============================
Corner    slope_error_pct, extracted   schematic   schematic with the drawn nf
========= ============================ =========== =============================
tt        0.614                        0.180       0.614
ss_cold   1.871                        1.199       1.875
ss_hot    2.490                        1.773       2.494
ff_hot    0.472                        0.699       0.482
========= ============================ =========== =============================

The difference is not wiring, because the bench is a DC sweep. It comes from the model bins, and
the schematic with the drawn finger counts differs from the extraction by about 0.01 % or less at
every corner.

The small-signal benches ran at tt through copies of tz_ac, rgc_loop and follower_loop, kept in
``build/``, that include the blocks around the core. tz_ac also ran at ss_cold and ff_hot. The schematic rows keep the
estimated wire loads.

============================================ ======== ============== ========== ==============
Netlist of vcii at tt                        bw_mhz   peaking_db     rgc_loop   follower_loop
                                                      (at 25 uA)     pm_deg     pm_deg
============================================ ======== ============== ========== ==============
schematic                                    5.59     3.50           63.2       62.0
schematic with the drawn nf                  6.18     3.26           67.8       65.0
extracted                                    6.35     6.28           69.8       60.7
============================================ ======== ============== ========== ==============

============ ================================= ==================================
Corner       peaking_db, extracted             peaking_db, schematic
============ ================================= ==================================
ss_cold      3.02                              2.13
tt           6.28                              3.50
ff_hot       7.27                              4.00
============ ================================= ==================================

The peak lies near 7 MHz at 25 uA, where the channel already rings on the schematic. It grows with
the extracted wiring of both blocks and has no single cause. Removing the wiring capacitance of
either block's inner nets from the extracted netlist takes 1.3 to 1.8 dB off at tt. A first drawing
with the tap straps beside X read 9.9 dB at tt, and the strap order and track order above brought it
to 6.3 dB. The damping of this response must therefore be judged on the extracted core.

Not drawn yet
-------------

The mid-rail driver, the bias block, the ladder and the channel's own devices are not drawn.
``signoff/wake.toml`` has no layout key for ``vcii`` yet, so the channel's benches still simulate the
core's schematic.
