loop gain of the mid-rail driver, tian probe between VCMO and VCMS
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 LOOP LOOP PULL PULL OUT VCMS X VDD VDD VDD SOURCE_MIRROR SOURCE_MIRROR COPY_MIRROR COPY_MIRROR tia_open
ipd VCM PDA dc 0

vprobe VCMS VCM dc 0 ac 0
iprobe 0 VCMS dc 0 ac 0

.save v(VCMS) i(vprobe)
.control
set num_threads=1
foreach level 0 25u
  alter ipd dc = $level
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 100 10g
  wrdata vcm_loop_voltage_{$level}.txt v(VCMS) i(vprobe)
  destroy all
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 100 10g
  wrdata vcm_loop_current_{$level}.txt v(VCMS) i(vprobe)
  destroy all
end
.endc
.end
