.subckt ladder VDD VSS EN ENB VHIGH MID VLOW HOLD

* string, 36 units of about 5 kohm on each side of the tap
* VLOW sits inside the overlap of the follower's input pairs, 0.62 to 0.95 V at ss_cold and 1.62 V
XRA VLOW BOT VSS sky130_fd_pr__res_high_po_0p35 l=151.8 $ 33 units, vlow near 0.46 vdd
XRB TAP VLOW VSS sky130_fd_pr__res_high_po_0p35 l=13.8 $ 3 units
XRC VHIGH TAP VSS sky130_fd_pr__res_high_po_0p35 l=32.2 $ 7 units, vhigh near 0.6 vdd, 0.13 V under z at 20 uA at ff, 1.98 V, -20 C
XRD TOP VHIGH VSS sky130_fd_pr__res_high_po_0p35 l=133.4 $ 29 units

* switches
* one at each end, sized for equal on-resistance, so the tap stays at VDD/2 to within the difference
XSWP TOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ on-resistance matched to the nmos switch, about 150 ohm at ss_cold; wider leaks too much at ff_hot in power-down
XSWN BOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 100 ohm
XMCL TOP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the taps at VSS in power-down

* mid filter
* with the string's 90 kohm and xrf's 1 Mohm the pole sits near 160 khz. A quarter of the capacitance returns to VDD, so
* above the pole MID keeps a quarter of any supply ripple. The lag of X behind VCM then cancels most of
* the follower's own lead on the supply at 1 MHz, which returning all of it to VSS would leave in OUT.
XRF_1 TAP F1 VSS sky130_fd_pr__res_high_po_0p35 l=112 $ 125 kohm, eight make 1 Mohm
XRF_2 F1 F2 VSS sky130_fd_pr__res_high_po_0p35 l=112 $ matched to xrf_1
XRF_3 F2 F3 VSS sky130_fd_pr__res_high_po_0p35 l=112 $ matched to xrf_1
XRF_4 F3 F4 VSS sky130_fd_pr__res_high_po_0p35 l=112 $ matched to xrf_1
XRF_5 F4 F5 VSS sky130_fd_pr__res_high_po_0p35 l=112 $ matched to xrf_1
XRF_6 F5 F6 VSS sky130_fd_pr__res_high_po_0p35 l=112 $ matched to xrf_1
XRF_7 F6 F7 VSS sky130_fd_pr__res_high_po_0p35 l=112 $ matched to xrf_1
XRF_8 F7 MID VSS sky130_fd_pr__res_high_po_0p35 l=112 $ matched to xrf_1
XCF_1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.21 pF, small enough to charge from the tap in the 8 hold cycles
XCF_2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xcf_1
XCF_3 MID VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xcf_1
XCF_4 MID VDD sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6 $ 0.23 pF, a little over a quarter to make up for the filter resistors' own capacitance to VSS

* mid precharge
* xsh shorts the filter resistors while HOLD is high, so the capacitors charge to the tap itself and no
* precharge current flows in the string. In power-down it stays on and holds MID at the grounded tap.
* Its isolated p-well sits on the tap, so the gate's charge into the body does not reach MID.
XSH TAP HOLD MID TAP sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ a few kohm at ss_cold, against the tap's 90 kohm
XDUMMY MID HOLD_BAR MID TAP sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of xsh, takes back the charge that it leaves on MID as it opens
XINV_N HOLD_BAR HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local, so the dummy turns on just after xsh opens
XINV_P HOLD_BAR HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet; l=0.5 because it rests off in power-down, where 0.15 um leaks about 0.1 uA at ff_hot

* wire loads
cw_top TOP VSS 5f
cw_bot BOT VSS 5f
cw_vhigh VHIGH VSS 20f
cw_tap TAP VSS 20f
cw_tap_well TAP VDD 10f
cw_mid MID VSS 20f
cw_vlow VLOW VSS 20f
cw_hold_bar HOLD_BAR VSS 5f
.ends ladder
