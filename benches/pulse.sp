duty-cycled use: wake, dark sample, 20 uA led pulse, sample, sleep
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.param treq=506n tsleep=5.5u
.include $ROOT/benches/fixture_sequenced.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 tia
ipd VCM PDA pwl(0 0 3u 0 3.01u 20u 5u 20u 5.01u 0)

.save v(OUT) v(VCM) v(xdut.X) @r.xdut.xopen.xgain.x0.rbody[i] v(HOLD) v(READY) v(EN_REQ) v(xdut.xopen.VHIGH)
.control
set num_threads=1
tran 2n 6.5u 0 2n
wrdata pulse.txt v(OUT) v(VCM) v(xdut.X) @r.xdut.xopen.xgain.x0.rbody[i] v(HOLD) v(READY) v(EN_REQ) v(xdut.xopen.VHIGH)
.endc
.end
