transimpedance slope, dc sweep of the photocurrent
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 tia
ipd VCM PDA dc 0

.save v(OUT) v(VCM) v(xdut.X) v(IN) @r.xdut.xopen.xgain.x0.rbody[i] v(xdut.xopen.VHIGH)
.control
set num_threads=1
* from a little below zero, so that the window 0.15 V either side of VHIGH stays inside the sweep
* when X sits near VCM when dark at 1.62 V. The step of 0.98 uA puts points on both ends of the
* fit, 0.5 and 25 uA, and a third of the points of 0.25 uA moved the weighted fit by 0.02 %.
dc ipd -2.44u 29.9u 0.98u
wrdata tz_dc.txt v(OUT) v(VCM) v(xdut.X) v(IN) @r.xdut.xopen.xgain.x0.rbody[i] v(xdut.xopen.VHIGH)
.endc
.end
