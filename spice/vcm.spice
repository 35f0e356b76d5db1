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
XMP VCMO A SUPPLY VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10.7 uA quiescent at tt, sources 45 uA at ss_cold
XMPS COPY A SUPPLY VDD sky130_fd_pr__pfet_01v8 w=6.67 l=0.5 ad=1.934 as=1.934 pd=13.92 ps=13.92 $ one sixth of xmp
XMNA COPY COPY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the xmps copy, about 2 uA
XMNB B COPY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmna
XMIC B PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, 2.5 uA, sets the largest sink current
XMND B B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one twelfth of xmn, small gate keeps the b pole high
XMN VCMO B VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twelve times xmnd, sinks 30 uA from one unit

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
* At wake xmp starts fully on and a rides up with VCMO, instead of slewing down from VDD through xcc.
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
cw_vcmo VCMO VSS 20f
cw_vcms VCMS VSS 20f
cw_mid MID VSS 20f
.ends vcm
