.subckt vcm VDD VSS MID VCMO VCMS NB NC PB PC

* input pair and tail
XM1 F1 VCMS TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 1.25 uA, leaves the tail about 0.2 V at ss_cold
XM2 F2 MID TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm1
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 2.5 uA

* folded cascode
XMT1 F1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, 2.5 uA
XMT2 F2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, 2.5 uA
XMPC1 G1 PC F1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMPC2 A PC F2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMNC1 G1 NC H1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half cascode unit for 1.25 uA
XMNC2 B NC H2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half cascode unit
XMB1 H1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 1.25 uA
XMB2 H2 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit

* class-ab control
* xmfn and xmrf carry equal currents, so vgs(xmn) tracks vgs(xmrn) and sets about 12 uA of quiescent current at tt
* a pmos floating device would need two pmos vsg below VDD, which does not fit at ss_cold, so b follows xmfn alone
XMFN A VFN B VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floating control device
XMRF VFN VFN RB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of xmfn
XMRN RB RB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one sixth of xmn
XMRS VFN PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half unit, 1.25 uA

* output
XMP VCMO A VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sources the wake charge of 11 pF and 25 uA of load
XMN VCMO B VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six times xmrn
XCC VCMO CCX sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ miller, about 0.45 pF for the 11 pF load
XRZ CCX A VSS sky130_fd_pr__res_high_po_0p35 l=20 $ about 20 kohm, moves the zero into the left half plane

* power-down
* s is high while the bias lines are up; when they collapse xmpu pulls a to VDD so xmp is off
XMSP S PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, holds s high in use
XMSN1 S PB SX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to xmsp in use
XMSN2 SX PC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
XMPU A S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls a to VDD

* wire loads
cw_tail TAIL VSS 5f
cw_f1 F1 VSS 5f
cw_f2 F2 VSS 5f
cw_g1 G1 VSS 5f
cw_h1 H1 VSS 5f
cw_h2 H2 VSS 5f
cw_a A VSS 5f
cw_b B VSS 5f
cw_vfn VFN VSS 5f
cw_rb RB VSS 5f
cw_ccx CCX VSS 5f
cw_s S VSS 5f
cw_sx SX VSS 5f
cw_vcmo VCMO VSS 20f
cw_vcms VCMS VSS 20f
cw_mid MID VSS 20f
.ends vcm
