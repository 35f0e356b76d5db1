.subckt tia_open IN VCM OUT IREF EN HOLD DRIVE VDD VSS RGO RGI PGO PGI ZS VCMS X VDD_MID VDD_REF VDD_LOGIC SMO SMI CMO CMI

* the core runs from VDD; the driver, the references and the logic buffers have supply pins of their
* own here, which tia joins, so that the supply bench reads each block's share

* logic input buffers
xen_inv ENB EN VDD_LOGIC VSS logic_inverter
xen_buf EN_I ENB VDD_LOGIC VSS logic_inverter
xhold_inv HOLDB HOLD VDD_LOGIC VSS logic_inverter
xhold_buf HOLD_I HOLDB VDD_LOGIC VSS logic_inverter
xdrive_inv DRIVEB DRIVE VDD_LOGIC VSS logic_inverter
xdrive_buf DRIVE_I DRIVEB VDD_LOGIC VSS logic_inverter

* references
xbias VDD_REF VSS IREF EN_I ENB NB NC PB PC bias
xladder VDD_REF VSS EN_I ENB VHIGH MID VLOW HOLD_I ladder
xmid VDD_MID VSS MID VCM VCMS NB NC PB PC vcm

* conveyor core
xcore VDD VSS IN X OUT ZS RGO RGI PGO PGI VCM VHIGH VLOW DRIVE_I DRIVEB NB NC PB PC EN_I SMO SMI CMO CMI vcii

* gain resistor, 85.6 um of 1.41 um res_high_po for 20 kohm at tt, wide and long for matching
xgain X VCM VSS sky130_fd_pr__res_high_po_1p41 l=85.6

* hold switch in an isolated p-well tied to VCM, so that it conducts 0.81 V with a 1.62 V gate
xhold X HOLD_I VCM VCM sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cw_hold_well VCM VSS 20f

* power-down clamps, on while EN is low
xclamp_in IN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries up to 25 uA of ambient photocurrent
xclamp_vcm VCM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wider than the in clamp, it also discharges the driver output

* wiring
cw_in IN VSS 50f
cw_vcm VCM VSS 50f
cw_out OUT VSS 50f
cw_enable EN_I VSS 20f
cw_enable_bar ENB VSS 20f
cw_hold HOLD_I VSS 10f
cw_hold_bar HOLDB VSS 10f
cw_drive DRIVE_I VSS 10f
cw_drive_bar DRIVEB VSS 10f
.ends tia_open

.subckt tia IN VCM OUT IREF EN HOLD DRIVE VDD VSS
xopen IN VCM OUT IREF EN HOLD DRIVE VDD VSS LOOP LOOP PULL PULL OUT VCM X VDD VDD VDD SOURCE_MIRROR SOURCE_MIRROR COPY_MIRROR COPY_MIRROR tia_open
.ends tia

.subckt logic_inverter Y A VDD VSS
* 0.5 um channels: a minimum-length pfet leaks about 0.1 uA at ff_hot, half the power-down limit for three of them
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for similar edges
.ends logic_inverter
