slow photocurrent ramp from -1/4 of full scale to full scale and back, awake
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 tia

* below zero the bench draws current out of IN, which returns to VCM as the photocurrent does
* 12.5 us a half is slow against the follower's 50 ns, so OUT - X lags X by under 3 mV. A handover that
* fades in over 100 mV of X still takes 2 us, and the charge it moves into the class-ab gates shows at the input.
ipd VCM PDA pwl(0 -6.25u 2u -6.25u 14.5u 25u 27u -6.25u 28u -6.25u)

.save v(OUT) v(xdut.X)
.control
set num_threads=1
tran 10n 28u 0 10n
linearize v(OUT) v(xdut.X)
wrdata ramp.txt v(OUT) v(xdut.X)
.endc
.end
