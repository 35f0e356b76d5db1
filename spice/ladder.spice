.subckt ladder VDD VSS EN ENB VHIGH MID VLOW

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

* wire loads
cw_top TOP VSS 5f
cw_bot BOT VSS 5f
cw_vhigh VHIGH VSS 20f
cw_mid MID VSS 20f
cw_vlow VLOW VSS 20f
.ends ladder
