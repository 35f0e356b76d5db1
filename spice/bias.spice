.subckt bias VDD VSS IREF EN ENB NB NC PB PC

* nmos reference, 10 uA in four units
* the tap on the reference resistor puts nc one cascode vgs above 0.2 V on the unit drain
XRIN IREF NC VSS sky130_fd_pr__res_high_po_0p35 l=4 $ only separates the iref pin from the nc line
XRNC NC NB VSS sky130_fd_pr__res_high_po_0p35 l=19 $ 10 uA x 20 kohm sets the unit drain near 0.2 V
XMCN1 NB NC DN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMCN2 NB NC DN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMCN3 NB NC DN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMCN4 NB NC DN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMRN1 DN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 2.5 uA
XMRN2 DN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 2.5 uA
XMRN3 DN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 2.5 uA
XMRN4 DN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 2.5 uA

* pmos reference, 5 uA from two nmos units
XMSN1 PC NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, plain because pc sits near 0.2 V at ss_cold
XMSN2 PC NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XRPC PB PC VSS sky130_fd_pr__res_high_po_0p35 l=48 $ 5 uA x 50 kohm sets the unit drain near VDD - 0.25 V
XMCP1 PB PC DP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCP2 PB PC DP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMRP1 DP PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, 2.5 uA
XMRP2 DP PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, 2.5 uA

* wake boost on nb and nc
* one unit copy fights a weak pull-up, so kn falls once nb is within about 75 mV of its final value;
* until then gn is low and the two pull-ups slew the lines, then the 10 uA reference finishes the step
XMNDC KN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy, 2.5 uA at final nb
XMNDP1 KN VSS KP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, also holds kn high in power-down
XMNDP2 KP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ split in two, the kit has no valid bin at l=20
XMNGP1 GN KN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XMNGP2 GN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XMNGN1 GN KN GNX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XMNGN2 GNX EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nand
XMBNB NB GN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ boost, about 20 uA
XMBNC NC GN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ boost, about 20 uA

* wake boost on pb and pc
* a quarter-size copy of the pmos reference fights a 0.31 uA sink, so k rises once pb and pc are
* within about 25 mV of their final values; k is held low in power-down so the boost starts with EN
XMDP DK PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter unit, 0.62 uA at final pb
XMDC K PC DK VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter cascode
XMDN K NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth unit, 0.31 uA
XMKR K ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds k low in power-down
XMGP1 GX K VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor
XMGP2 G ENB GX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor
XMGN1 G K VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor
XMGN2 G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor
XMBB PB G VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost for the 1.8 pF on pb at the core, l=2 keeps the overshoot small at ff_hot
XMBC PC G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost for the 5.5 pF on pc at the core, weaker per farad than xmbb because pc recovers from an undershoot only through xrpc

* power-down clamps
XMZNB NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gates only, speed not needed
XMZNC NC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gates only
XMZPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gates only
XMZPC PC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gates only

* wire loads
cw_iref IREF VSS 20f
cw_nb NB VSS 20f
cw_nc NC VSS 20f
cw_pb PB VSS 20f
cw_pc PC VSS 20f
cw_dn DN VSS 5f
cw_dp DP VSS 5f
cw_dk DK VSS 5f
cw_k K VSS 5f
cw_g G VSS 5f
cw_gx GX VSS 5f
cw_kn KN VSS 5f
cw_kp KP VSS 5f
cw_gn GN VSS 5f
cw_gnx GNX VSS 5f
.ends bias
