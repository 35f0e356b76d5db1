.subckt ladder VDD VSS EN ENB VHIGH MID VLOW HOLD HOLDB

* string, 36 units of about 5 kohm on each side of mid
* VLOW sits inside the overlap of the follower's input pairs, 0.62 to 0.95 V at ss_cold and 1.62 V
XRA VLOW BOT VSS sky130_fd_pr__res_high_po_0p35 l=151.8 $ 33 units, vlow near 0.46 vdd
XRB MID VLOW VSS sky130_fd_pr__res_high_po_0p35 l=13.8 $ 3 units
XRC VHIGH MID VSS sky130_fd_pr__res_high_po_0p35 l=32.2 $ 7 units, vhigh near 0.6 vdd, 0.13 V under z at 20 uA at ff, 1.98 V, -20 C
XRD TOP VHIGH VSS sky130_fd_pr__res_high_po_0p35 l=133.4 $ 29 units

* switches
* one at each end, sized for equal on-resistance, so mid stays at VDD/2 to within the difference
XSWP TOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ on-resistance matched to the nmos switch
XSWN BOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few hundred ohm against 360 kohm of string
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
* a divider of 20 kohm halves charges the filter in about 0.15 us while HOLD and EN are both high and
* draws nothing once HOLD falls. Both halves keep equal on-resistance within about 50 ohm, which leaves
* MID within 2 mV of the string's value. HOLDB rises an inverter delay before HOLD falls, and in that
* gap the lower half pulls MID down by up to 3 mV at ss_cold, which then decays with the filter.
XPSE PE ENB VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ about 25 ohm, wide so that the rail switches add little to the halves' difference
XPSH PH HOLDB PE VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ a third of xpse, a light load on HOLDB
XRPT PH MID VSS sky130_fd_pr__res_high_po_0p69 l=41 $ 20 kohm, wider than the string for matching
XRPB MID NH VSS sky130_fd_pr__res_high_po_0p69 l=41 $ matched to xrpt
XNSH NH HOLD NE VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a fifth of xpsh, for equal resistance
XNSE NE EN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ a fifth of xpse

* wire loads
cw_top TOP VSS 5f
cw_bot BOT VSS 5f
cw_vhigh VHIGH VSS 20f
cw_mid MID VSS 20f
cw_vlow VLOW VSS 20f
cw_pe PE VSS 5f
cw_ph PH VSS 5f
cw_nh NH VSS 5f
cw_ne NE VSS 5f
.ends ladder
