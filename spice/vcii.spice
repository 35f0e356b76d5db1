.include cbuf.spice
.include vbuf.spice

.subckt vcii VDD VSS Y X Z ZS RGO RGI PGO PGI VCM VHIGH VLOW DRIVE DRIVEB NB NC PB PC EN SMO SMI CMO CMI

* current buffer, y to x
xcurrent VDD VSS Y X VCM RGO RGI PGO PGI NB NC PB PC EN SMO SMI CMO CMI cbuf

* follower, x to z
xfollower VDD VSS X Z ZS VHIGH VLOW DRIVE DRIVEB NB NC PB PC vbuf

* bias lines decoupled to VDD
* above the bias block's bandwidth PB and PC would stay with VSS while the sources of their pmos move
* with VDD. PC is fed through 50 kohm, so it takes the larger share.
XCPB PB VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
XCPC_1 PC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ with xcpc_2 and xcpc_3 5.5 pF
XCPC_2 PC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matched to xcpc_1
XCPC_3 PC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matched to xcpc_1

.ends vcii
