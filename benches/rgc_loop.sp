loop gain of the regulated common-gate loop, tian probe between RGO and RGI
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 RGO RGI OUT VCM X tia_open
ipd VCM PDA dc 0

* probe: rgi sits 1 V above rgo in the voltage run, 1 A enters rgi in the current run
vprobe RGI RGO dc 0 ac 0
iprobe 0 RGI dc 0 ac 0

.save v(RGI) i(vprobe)
.control
set num_threads=1
foreach level 0 0.5u 25u
  alter ipd dc = $level
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 100 10g
  wrdata rgc_loop_voltage_{$level}.txt v(RGI) i(vprobe)
  destroy all
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 100 10g
  wrdata rgc_loop_current_{$level}.txt v(RGI) i(vprobe)
  destroy all
end
.endc
.end
