.subckt ladder VDD VSS EN ENB VHIGH MID VLOW HOLD

* string, 36 units of about 5 kohm on each side of mid
* VLOW sits inside the overlap of the follower's input pairs, 0.62 to 0.95 V at ss_cold and 1.62 V
XRA VLOW BOT VSS sky130_fd_pr__res_high_po_0p35 l=151.8 $ 33 units, vlow near 0.46 vdd
XRB MID VLOW VSS sky130_fd_pr__res_high_po_0p35 l=13.8 $ 3 units
XRC VHIGH MID VSS sky130_fd_pr__res_high_po_0p35 l=32.2 $ 7 units, vhigh near 0.6 vdd, 0.13 V under z at 20 uA at ff, 1.98 V, -20 C
XRD TOP VHIGH VSS sky130_fd_pr__res_high_po_0p35 l=133.4 $ 29 units

* switches
* one at each end, sized for equal on-resistance, so mid stays at VDD/2 to within the difference; they
* also carry the precharge divider's 40 uA while HOLD is high, and whatever their difference drops
* then is left on MID when HOLD falls
XSWP TOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ on-resistance matched to the nmos switch, about 150 ohm at ss_cold; wider leaks too much at ff_hot in power-down
XSWN BOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 100 ohm, so the divider's 40 uA moves MID by about a mV
XMCL TOP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the taps at VSS in power-down

* mid filter
* with the string's 90 kohm the pole sits near 160 kHz. A quarter of the capacitance returns to VDD, so
* above the pole MID keeps a quarter of any supply ripple. The lag of X behind VCM then cancels most of
* the follower's own lead on the supply at 1 MHz, which returning all of it to VSS would leave in OUT.
XCF_1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.4 pF, six to VSS
XCF_2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ matched to xcf_1
XCF_3 MID VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ matched to xcf_1
XCF_4 MID VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ matched to xcf_1
XCF_5 MID VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ matched to xcf_1
XCF_6 MID VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ matched to xcf_1
XCF_7 MID VDD sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ two of eight to VDD
XCF_8 MID VDD sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ matched to xcf_1

* mid precharge
* A divider of 20 kohm halves between the string's own switched ends charges the filter in about
* 0.15 us while HOLD is high. Both halves see the same TOP and BOT as the string, so the rail switches'
* drop moves neither ratio, and the two switches meet at MID, where they see one gate drive and match.
* Each sits in an isolated p-well on its own source, because with its body on VSS an nfet with 0.81 V on
* its source barely conducts at ss, 1.62 V. In power-down TOP and BOT rest at VSS, so the divider draws
* nothing although HOLD is high.
XRPT TOP PH VSS sky130_fd_pr__res_high_po_0p35 l=18.4 $ 20 kohm, of the string's width so that both bow alike with voltage
XPSH PH HOLD MID MID sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 200 ohm at ss_cold, so the two drops differ by well under a mV
XNSH MID HOLD NH NH sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xpsh
* the two switches leave half their channel charge each on MID as they open; a dummy of the same size
* turns on just after them and takes it back
XDUMMY MID HOLD_BAR MID MID sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one switch's channel, both its halves
XINV_N HOLD_BAR HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local, so the dummy follows the switches' own edge
XINV_P HOLD_BAR HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet; l=0.5 because it rests off in power-down, where 0.15 um leaks about 0.1 uA at ff_hot
XRPB NH BOT VSS sky130_fd_pr__res_high_po_0p35 l=18.4 $ matched to xrpt

* wire loads
cw_top TOP VSS 5f
cw_bot BOT VSS 5f
cw_vhigh VHIGH VSS 20f
cw_mid MID VSS 20f
cw_vlow VLOW VSS 20f
cw_ph PH VSS 5f
cw_nh NH VSS 5f
cw_hold_bar HOLD_BAR VSS 5f
.ends ladder
