.subckt vcm VDD VSS MID VCMO VCMS NB NC PB PC

* input pair
XM1 MIRROR VCMS TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 1.25 uA, tail stays near 0.16 V at ss_cold
XM2 A MID TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm1
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 2.5 uA

* mirror load
XML1 MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate keeps the mirror pole far above the crossover
XML2 A MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xml1

* class-ab output
* xmn carries twelve times what is left of the unit in xmic once the xmps copy is taken out,
* so the sink current rises as xmp turns off and the quiescent current is set by ratios alone
XMP VCMO A SUPPLY VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10.7 uA quiescent at tt, sources 150 uA at ss_cold
XMPS COPY A SUPPLY VDD sky130_fd_pr__pfet_01v8 w=6.67 l=0.5 ad=1.934 as=1.934 pd=13.92 ps=13.92 $ one sixth of xmp
XMNA COPY COPY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the xmps copy, about 2 uA
XMNB B COPY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmna
XMIC B PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, 2.5 uA, sets the largest sink current
XMND B B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one twelfth of xmn, small gate keeps the b pole high
XMN VCMO B VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twelve times xmnd, sinks 30 uA from one unit

* lower clamp on a
* xmlc lifts a to about 0.17 V under r, the gate of a narrow replica of xmp, so at wake xmp starts near its
* working point instead of fully on and the loop does not have to slew a up from VSS. The clamp is soft and
* the pair's whole tail overrides it, so VCM still sources 150 uA within 20 mV at ss_cold.
XMLS G PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half unit, 1.25 uA
XMLN G G R VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 76 times the width over length of xmlc, which sets the 0.17 V
XMLP R R SUPPLY VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica of xmp at 1.25 uA, reads as xmp near 70 uA at tt
XMLT R NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 2.5 uA
XMLC SUPPLY G A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so it leaks under 20 nA into a with up to 40 uA drawn from VCM
XMLD G SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate only, holds the clamp off in power-down

* sink boost
* during its own wake the core returns up to about 130 uA through X into VCM at ss_hot, four times what xmn
* sinks from one unit. Once a rises about 0.1 V past u, where xmp is nearly off, the pair steers its 5 uA
* onto a. xmbc holds a there, so a has little to slew back when the current reverses, and xmb1's half,
* mirrored sixteen times into b, lets xmn sink up to about 300 uA at ss_hot.
XMBU U U SUPPLY VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of xmp at a quarter unit, u sits about 90 mV above a at quiescent, and narrower costs supply rejection at ss_cold
XMBS U NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit
XMBC A A BT VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ upper clamp on a
XMB1 E A BT VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmbc
XMB2 SUPPLY U BT VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times xmbc and xmb1 together, so about 1 % of the tail reaches a and e at quiescent
XMBT1 BT NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 2.5 uA
XMBT2 BT NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 2.5 uA
XMBP E E VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ short and narrow, so e is quick enough that the boost does not ring at wake
XMBQ B E VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sixteen times xmbp, for the core's wake current at ff_hot

* compensation
* xcr shorts xrz above about 30 MHz, so the zero adds lead up to the crossover, which sits above the
* channel's own resonance near 9 MHz at full scale, and the loop gain still falls below unity before the
* 50 MHz poles
XCC VCMO CCX sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ miller, about 0.6 pF, crossover near 12 MHz
XRZ CCX A VSS sky130_fd_pr__res_high_po_0p35 l=35 $ about 36 kohm at tt
XCR CCX A sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 0.14 pF, shorts xrz above about 30 MHz so its phase lead reaches the crossover at 1.98 V and -20 C

* power-down detector
XMSP S PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, holds s high in use
XMSN1 S PB SX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to xmsp in use
XMSN2 SX PC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
XMIP SB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMIN SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* output supply switch
* in power-down xmsw opens and a is pulled to VSS, the level of the clamped VCMO, so xcc holds no charge.
* At wake xmlc lifts a to its clamp, so xmp starts near its working point instead of slewing down from VDD
* through xcc.
XMSW SUPPLY SB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ a few mV at quiescent current, shared by xmp and xmps so their ratio holds; l=0.5 keeps its leakage out of power-down
XMPD A SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate only, speed not needed

* wire loads
cw_tail TAIL VSS 5f
cw_mirror MIRROR VSS 5f
cw_a A VSS 5f
cw_b B VSS 5f
cw_copy COPY VSS 5f
cw_supply SUPPLY VSS 5f
cw_ccx CCX VSS 5f
cw_s S VSS 5f
cw_sx SX VSS 5f
cw_sb SB VSS 5f
cw_g G VSS 5f
cw_r R VSS 5f
cw_u U VSS 5f
cw_bt BT VSS 5f
cw_e E VSS 5f
cw_vcmo VCMO VSS 20f
cw_vcms VCMS VSS 20f
cw_mid MID VSS 20f
.ends vcm
