.subckt vbuf VDD VSS X Z ZS VHIGH VLOW DRIVE DRIVEB NB NC PB PC

* nmos input pair in isolated p-well
* The p-well is tied to the common source so that the pair keeps its threshold up to full scale.
XMH1 tr X ns ns sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 2.5 uA, x load under 40 fF with ML1
XMH2 tl ZS ns ns sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches MH1
Xtail_n ns ntail VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two nb units, 5 uA

* pmos input pair, handed the input below VLOW
* Minimum length is deliberate: pfet_01v8 at l=0.15 needs about 0.3 V less Vsg than at l=0.5, which lets
* this pair reach 0.95 V at ss_cold. Its tail is off in power-down, so the short channel adds no leakage.
XML1 br X ps ps sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold, own n-well on ps
XML2 bl ZS ps ps sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches ML1
Xhandover low_sense VLOW ps ps sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ twice ML1 and ML2 together, which offsets their higher drain-source voltage so the tail splits evenly at X = VLOW
* The pmos tail is not gated by DRIVE. Its current already flows in the handover while the output is off,
* so ML7's steering starts from its resting state when DRIVE rises instead of racing the tail.
Xtail_p ps PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half pb unit, 1.25 uA

* ml7 steering below VLOW
* The pmos pair's share of its tail, a tail copy less twice the handover current, is mirrored up into
* low_gate. Once low_load carries about a threshold, low_clamp takes the rest and ML7's switch copies it,
* so ML7's current fades in with the share instead of with the gate voltage.
* The reference is a copy of the tail itself, because an uncascoded pb device runs 20 to 60 % above its unit.
Xlow_diode low_sense low_sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the handover current
Xlow_mirror low_share low_sense VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2:1 with low_diode, no share left above VLOW
Xlow_source low_share PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of tail_p
Xlow_idle low_share DRIVEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds ML7 off while DRIVE is low
Xlow_turn low_share low_share VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the share, up to 1.25 uA
Xlow_pull low_up low_share VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with low_turn
Xlow_up low_up low_up VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for low_push
Xlow_push low_gate low_up VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8:1 with low_up, 8 uA at full share
Xlow_load low_gate VSS VSS sky130_fd_pr__res_high_po_0p35 l=157 $ 170 kohm, a threshold at 3 uA
Xlow_clamp low_gate low_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:10 to ML7_switch, a 45 uA limit at full share
* Without a keeper sl7 floats up while the switch is off, and its swing back through ML7's gate capacitance
* moves gn as the switch opens. The keeper holds it near VSS with ML7 just conducting.
Xlow_keep sl7 DRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 0.6 uA through ML7 at rest at tt

* mh7 steering about VHIGH
* A copy of the x side's current pulls high_gate down from VDD, first through high_load and then through
* high_clamp, which MH7's switch copies.
Xhigh_x high_sense X hs VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches high_ref
Xhigh_ref VDD VHIGH hs VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ plain p-well, hs stays above 0.25 V at ss_cold
Xhigh_tail hs ntail VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter nb unit, 0.62 uA, off with tail_n
Xhigh_diode high_sense high_sense VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the x side current
Xhigh_mirror high_down high_sense VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with high_diode
Xhigh_turn high_down high_down VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter nb unit density
Xhigh_pull high_gate high_down VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16:1 with high_turn, 12 uA with the whole tail on X
Xhigh_load VDD high_gate VSS sky130_fd_pr__res_high_po_0p35 l=157 $ 170 kohm, a threshold at 3 uA, near X = VHIGH
Xhigh_clamp high_gate high_gate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:12 to MH7_switch, a 75 uA limit with the whole tail on X
* Without a keeper sh7 floats down while the switch is off, and its swing back through MH7's gate capacitance
* moves gp as the switch opens. The keeper holds it near VDD with MH7 just conducting.
Xhigh_keep sh7 DRIVEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 0.3 uA through MH7 at rest at tt

* tail gating
Xtail_n_pass NB DRIVE ntail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
Xtail_n_off ntail DRIVEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only

* summing mirror, top
Xmirror_left tl ml VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 7.5 uA, short l keeps ml near 0.5 V at ss_cold
Xmirror_right tr ml VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches mirror_left
Xcascode_tl ml PC tl VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pc unit density at 7.5 uA
Xcascode_tr gp PC tr VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pc unit density at 7.5 uA

* summing sinks, bottom
Xsink_left bl NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two nb units, 5 uA
Xsink_right br NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two nb units, 5 uA
Xcascode_bl ml NC bl VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nc unit density
Xcascode_br gn NC br VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nc unit density

* floating class-ab control
Xfloat_p gn vbp gp gp sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ low density for headroom, l=0.18 for leakage
Xfloat_n gp vbn gn VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA at quiescence

* class-ab bias stacks
* The pmos stack has about 0.1 V left for its sink at ss_cold, so it runs at half a unit.
Xreplica_mp pr pr VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:12 to MP
Xreplica_float_p vbp vbp pr pr sky130_fd_pr__pfet_01v8 w=50 l=0.18 nf=5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ float_p density at 1.25 uA
Xreplica_sink vbp NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half nb unit, 1.25 uA
Xreplica_source vbn PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half pb unit, 1.25 uA
Xreplica_float_n vbn vbn nr VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ float_n density at 1.25 uA
Xreplica_mn nr nr VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:9.6 to MN

* class-ab output
XMP_switch sh DRIVEB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.2 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 10 mV drop at 35 uA, l=0.2 for leakage
XMP Z gp sh VDD sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 15 uA quiescent in weak inversion for the output pole, sources 35 uA at VHIGH
XMN Z gn sl VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 12 uA quiescent in weak inversion for the output pole
XMN_switch sl DRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 ohm in series with MN

* rail pair
* MH7 and ML7 share the class-ab gates, so the loop sees no new node as a switch fades in.
XMH7_switch sh7 high_gate VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 6 mV drop at 70 uA, l=0.2 for leakage
XMH7 Z gp sh7 VDD sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ with MP, 61 uA at 0.2 V from vdd
XML7 Z gn sl7 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ with MN, 61 uA at 0.2 V from vss
XML7_switch sl7 low_gate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 ohm in series with ML7

* gate precharge while idle
* With DRIVE low the output gates rest on their replicas, so both output devices restart at the quiescent current.
Xprecharge_gp_n gp DRIVEB pr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only
Xprecharge_gp_p gp DRIVE pr VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only, l for leakage
Xprecharge_gn gn DRIVEB nr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node only

* miller compensation
* The series resistors move the miller zero into the left half-plane near 9 MHz, which adds more than 10 degrees
* of margin at mid-rail, where the output stage has its lowest gm.
XC1 gp miller_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.82 pF, unity gain near 3.5 MHz with MH1
XC2 gn miller_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matches C1
Xzero_p miller_p Z VSS sky130_fd_pr__res_high_po_0p35 l=20 $ 22 kohm
Xzero_n miller_n Z VSS sky130_fd_pr__res_high_po_0p35 l=20 $ 22 kohm

.ends vbuf
