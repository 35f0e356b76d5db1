Layout of the conveyor core
===========================

The conveyor core is drawn by ``layout/vcii.py`` (``make layout``). Magic's own sky130A generators
draw every device: ``sky130::sky130_fd_pr__nfet_01v8_draw``, ``..._pfet_01v8_draw`` and
``..._cap_mim_m3_1_draw``, one GDS file for each distinct unit in ``build/layout/``. The tap rings,
the n-well and the deep n-wells come from the same toolkit (``subconn_guard_draw``,
``guard_ring_draw`` and ``deep_nwell_draw``), drawn in one cell so that Magic merges the rings that
meet. klayout.db places the units and draws the wiring. The sizes of every device sit in one table
at the top of the script, and each row of a block is one short function.

So far the current buffer ``cbuf`` is drawn. The follower ``vbuf`` is being redesigned, so
``build/layout/vcii.gds`` holds ``cbuf`` alone, and ``build/layout/cbuf.gds`` is the cell that is
checked.

.. image:: cbuf.png

Floorplan
---------

Two rows of devices face a wiring channel. Every transistor has its gate contacts on the channel
side, and the top row is a mirror image of the bottom one. The bottom row holds the nfets whose
body is not VSS, each in its own p-well on one shared deep n-well, and then the nfets on the
substrate. The top row holds every pfet in one n-well on VDD, and then the MIM capacitors as the
generator draws them.

Each group of units sits in a tap ring on its body. An isolated p-well has its p-tap ring on the
body net, inside an n-well ring on VDD over the deep n-well. Neighbouring deep n-wells share a wall,
and their n-tap rings coincide, which avoids the 6.3 um spacing between separate deep n-wells.

Matching
--------

Dummies (D) are whole units with drain, gate and source on the group's source net, so that LVS
drops them.

======================== ======================== ====================================================
Group                    Pattern                  Well
======================== ======================== ====================================================
M1 (A), M2 (B)           D A B B A A B B A D      p-well on tail
M3                       one unit, 20 fingers     p-well on Y
M8A, M8                  one unit each            p-wells on gate3 and gate6
M4 (A), M4R (R)          D A A R A A D            substrate
M4C, M4RC                side by side             substrate
MN3 (A), MN3F (B)        D A B B A D              substrate
MQ1, MQ2, M5             side by side             substrate
MTAIL, MI3A, MI3         side by side             substrate
M7 (B), M6 (A)           D B B A B B D            n-well on VDD
MP3C (C), MP3A, MP3B     D C A B C D              n-well on VDD
MLOAD, MPQ               side by side             n-well on VDD
MPD3, MPD6               side by side             n-well on VDD
XCA, XCC, XCF            one each                 top plate (capm, met4) on the schematic's first node
======================== ======================== ====================================================

Wiring
------

Within a group, met2 straps below the diffusion join the source and drain stripes of each net, and
met2 straps beyond the gate contacts join the gates. Every strap, every ring and every capacitor
plate sends one straight stub into the channel (met3 from the bottom row, met4 from the top row),
and the stub lands by a via stack on its net's met2 track. The nets that only the top row uses
take the upper tracks, and those of the bottom row the lower ones. A stub's position along its
strap is the first one that keeps the stub pitch from every other stub that it passes. Every port
is labelled on its track in the top cell. PC reaches no device of ``cbuf``, so its track is a
short labelled stub.

Results
-------

The checks ran on ``cbuf`` as a cell of its own, through a configuration kept in ``build/`` with
kind analog, whose schematic is ``spice/cbuf.spice`` without its estimated wire loads.

=============================== ==========================================================
Check                           Result
=============================== ==========================================================
DRC, sky130A_mr.drc (KLayout)   no marker
DRC, Magic drc(full)            no marker
LVS                             36 devices and 12 ports match
Size                            181.06 x 55.89 um (10,119 um2)
Wiring capacitance (Magic)      963 fF in all
=============================== ==========================================================

The channel's core_dc bench then ran on the extracted ``cbuf``, with the other blocks as
schematics, and on the same schematic:

============ ================================ =============================
Corner       slope_error_pct, extracted       slope_error_pct, schematic
============ ================================ =============================
tt           0.617                            0.182
ss_cold      1.87                             1.20
ss_hot       2.49                             1.78
ff_hot       0.462                            0.690
============ ================================ =============================

The difference is not wiring, because the bench is a DC sweep. The drawn fingers (5 um in most
devices) fall in other bins of the kit's models than the schematic's single wide devices. With
each device's finger count given as nf in a copy of the schematic, the schematic reads 0.6166 % at
tt, as the extracted netlist does.

The same holds for the small-signal benches, run at tt alone through copies of tz_ac and rgc_loop
that include the blocks around ``cbuf``. The schematic rows keep the estimated wire loads.

============================================ ========== ========================== ==========
Netlist of cbuf                              bw_mhz     peaking_db (at 25 uA)      pm_deg
============================================ ========== ========================== ==========
schematic                                    6.26       3.99                       62.4
schematic with the drawn finger counts (nf)  7.43       4.45                       68.1
extracted                                    7.26       5.25                       68.8
============================================ ========== ========================== ==========

Not drawn yet
-------------

The follower ``vbuf`` and the core's top level, which places both blocks and joins X, the bias
lines and the supplies, are not drawn. The core's schematic still carries the estimated wire loads,
so LVS of ``vcii`` fails until they are dropped.
