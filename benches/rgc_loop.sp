loop gain of the current buffer at Y, error-amplifier loop at 0, 0.5 and 25 uA, class-AB loop at 25 uA
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice
* the isolated p-wells' junctions, which the capacitance-only extraction under-counts; on the schematic
* the capacitor on IN (M3's p-well) still loads IN, and the others hang free
.include $ROOT/build/layout/wells.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 RGO RGI PGO PGI OUT VCM X VDD VDD VDD SOURCE_MIRROR SOURCE_MIRROR COPY_MIRROR COPY_MIRROR tia_open
ipd VCM PDA dc 0

* probes: the sensing node sits 1 V above the driving node in the voltage run, 1 A enters it in the current run
vprobe RGI RGO dc 0 ac 0
iprobe 0 RGI dc 0 ac 0
vpull PGI PGO dc 0 ac 0
ipull 0 PGI dc 0 ac 0

.save v(RGI) i(vprobe) v(PGI) i(vpull)
.control
set num_threads=1

* error-amplifier loop, between RGO and RGI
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
alter iprobe acmag = 0

* class-ab loop, between PGO and PGI
* At full scale the loop from Y through M3, the M3 copy and the pull-down gate back to Y has a gain of
* about I(M4)/I(M3) and the least margin, and it does not pass RGO and RGI. Dark its gain is near one,
* so it has no crossover there.
alter ipd dc = 25u
alter vpull acmag = 1
alter ipull acmag = 0
ac dec 40 100 10g
wrdata class_ab_loop_voltage_25u.txt v(PGI) i(vpull)
destroy all
alter vpull acmag = 0
alter ipull acmag = 1
ac dec 40 100 10g
wrdata class_ab_loop_current_25u.txt v(PGI) i(vpull)
destroy all
.endc
.end
