.subckt cbuf VDD VSS Y X VCM RGO RGI NB NC PB PC EN

* error pair
* M1 and M2 sit in their own p-well tied to the tail, so the NB sink keeps 0.23 V at ss_cold.
XM1 RGO Y tail tail sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, Vgs 0.58 V at ss_cold
XM2 VDD VCM tail tail sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches M1
XMTAIL tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one NB unit, 2.5 uA
XMLOAD RGO PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about half the tail current
XCC RGO VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pF puts the loop crossover near 2 MHz, below the dark Y pole

* common-gate device at y
* M3 has an isolated p-well tied to Y. Its width keeps RGI at 1.39 V at ss_cold, so the load keeps 0.23 V.
XM3 drain3 RGI Y Y sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ weak inversion at 9 uA

* pull-down at y
XM4C Y NC drain4 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, M4 drain near 0.2 V at full scale
XM4_1 drain4 gate4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four units, weak inversion at 9 uA, area for 4:1 matching
XM4_2 drain4 gate4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xm4_1
XM4_3 drain4 gate4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xm4_1
XM4_4 drain4 gate4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xm4_1
* Y is coupled to gate4 so that M4 answers fast edges directly. The copy path below is slow at full scale.
XCF Y gate4 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, inner loop margin 46 degrees at full scale

* low-voltage input for the m3 path
XMP3A drain3 gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate keeps the gate3 pole high
XMP3B drain3 gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmp3a
XM8A VDD drain3 gate3 gate3 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ isolated follower, drain3 at 1.07 to 1.66 V
XMI3A gate3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one NB unit

* copy of the m3 current
XMP3C_1 copy3 gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with MP3A and MP3B
XMP3C_2 copy3 gate3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmp3c_1
XMN3 copy3 copy3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area for matching to MN3F
XMN3F gate4 copy3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks the M3 copy through M5

* class-ab reference
XMPQ stack2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one PB unit
XMQ1 stack1 stack1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ with MQ2 sets I3 x I4 near (9 uA)^2
XMQ2 stack2 stack2 stack1 VSS sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matched to xmq1
* M5 closes the loop MQ1, MQ2 against M5, M4. Its drain is X, so the M3 copy is also the sink at X.
XM5 X stack2 gate4 VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ sets the dark current, 9.3 uA at tt

* replica of m4
XM4R replica gate4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one M4 unit, 1:4
XM4RC input6 NC replica VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half the density of M4C, lifts the replica drain 25 mV to centre the slope

* low-voltage mirror into x
XM6 input6 gate6 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of M7
XM7_1 X gate6 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units, still saturated at X = 1.37 V with VDD = 1.62 V (48 mV margin)
XM7_2 X gate6 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xm7_1
XM7_3 X gate6 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xm7_1
XM7_4 X gate6 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xm7_1
XM8 VDD input6 gate6 gate6 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ isolated follower, input6 0.3 to 0.4 V below VDD
XMI3 gate6 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ib3, two NB units for the gate6 pole
* input6 is the dominant pole of the M6, M8 loop. Without it the loop rings with the M7 gates.
XCA input6 VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.4 pF, loop margin 70 degrees or more

* wire loads
Ccw_y Y VSS 20f
Ccw_x X VSS 20f
Ccw_vcm VCM VSS 20f
Ccw_rgo RGO VSS 20f
Ccw_rgi RGI VSS 20f
Ccw_nb NB VSS 20f
Ccw_nc NC VSS 20f
Ccw_pb PB VSS 20f
Ccw_pc PC VSS 20f
Ccw_tail tail VSS 20f
Ccw_gate3 gate3 VSS 20f
Ccw_gate6 gate6 VSS 20f
Ccw_drain3 drain3 VSS 5f
Ccw_drain4 drain4 VSS 5f
Ccw_copy3 copy3 VSS 5f
Ccw_stack1 stack1 VSS 5f
Ccw_stack2 stack2 VSS 5f
Ccw_gate4 gate4 VSS 5f
Ccw_replica replica VSS 5f
Ccw_input6 input6 VSS 5f

* power-down pull-ups
* the followers xm8a and xm8 would otherwise leave the mirror gates a threshold below VDD, and the
* four m7 units then leak about 1.1 uA into X at tt
XMPD3 gate3 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gates only, speed not needed
XMPD6 gate6 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gates only
.ends cbuf
