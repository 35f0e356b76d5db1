transimpedance bandwidth, photocurrent to out at three input levels
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice

* extra_x_cap loads X further for the check of design review R4
.param extra_x_cap=0
xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 LOOP LOOP PULL PULL OUT VCM X VDD VDD VDD SOURCE_MIRROR SOURCE_MIRROR COPY_MIRROR COPY_MIRROR tia_open
cextra X 0 {extra_x_cap+1a}
ipd VCM PDA dc 0.5u ac 1

.save v(OUT)
.control
set num_threads=1
foreach level 0.5u 12.5u 25u
  alter ipd dc = $level
  ac dec 40 1k 1g
  wrdata tz_ac_{$level}.txt v(OUT)
  destroy all
end
.endc
.end
