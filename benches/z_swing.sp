z swing, x driven through 1 kohm from rail to rail with the gain resistor left out
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice

* enabled and driving
iref VDD IREF 10u
vlogic LOGIC 0 {vdd}
ren LOGIC EN 1k
xen_inv ENB EN VDD 0 logic_inverter
xen_buf EN_I ENB VDD 0 logic_inverter
xdrive_inv DRIVEB EN VDD 0 logic_inverter
xdrive_buf DRIVE_I DRIVEB VDD 0 logic_inverter

xbias VDD 0 IREF EN_I ENB NB NC PB PC bias
xladder VDD 0 EN_I ENB VHIGH MID VLOW 0 ladder
xmid VDD 0 MID VCM VCM NB NC PB PC vcm
xcore VDD 0 IN X OUT OUT LOOP LOOP PULL PULL VCM VHIGH VLOW DRIVE_I DRIVEB NB NC PB PC EN_I SOURCE_MIRROR SOURCE_MIRROR COPY_MIRROR COPY_MIRROR vcii
ipd VCM PDA dc 0

vx X_SOURCE 0 dc 0
rx X_SOURCE X 1k

* steps of 10 mV: the handovers fade over about 100 mV, and 2 mV steps moved either figure by 2 mV
.dc vx 0 {vdd} 10m
.save v(X) v(OUT) v(VCM) v(VHIGH) v(VLOW)
.control
set num_threads=1
run
wrdata z_swing.txt v(X) v(OUT) v(VCM) v(VHIGH) v(VLOW)
.endc
.end
