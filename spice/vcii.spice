.include cbuf.spice
.include vbuf.spice

.subckt vcii VDD VSS Y X Z ZS RGO RGI PGO PGI VCM VHIGH VLOW DRIVE DRIVEB NB NC PB PC EN SMO SMI CMO CMI

* current buffer, y to x
xcurrent VDD VSS Y X VCM RGO RGI PGO PGI NB NC PB PC EN SMO SMI CMO CMI cbuf

* follower, x to z
xfollower VDD VSS X Z ZS VHIGH VLOW DRIVE DRIVEB NB NC PB PC vbuf

.ends vcii
