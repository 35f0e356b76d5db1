loop gain of the current buffer's local mirror loops, M6-M8 and MP3A/MP3B-M8A, dark and at 25 uA
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice
* the isolated p-wells' junctions, which the capacitance-only extraction under-counts; on the schematic
* the capacitor on IN (M3's p-well) still loads IN, and the others hang free
.include $ROOT/build/layout/wells.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 LOOP LOOP PULL PULL OUT VCM X VDD VDD VDD SMO SMI CMO CMI tia_open
ipd VCM PDA dc 0

* probes: the sensing node sits 1 V above the driving node in the voltage run, 1 A enters it in the current run
vsource SMI SMO dc 0 ac 0
isource 0 SMI dc 0 ac 0
vcopy CMI CMO dc 0 ac 0
icopy 0 CMI dc 0 ac 0

.save v(SMI) i(vsource) v(CMI) i(vcopy)
.control
set num_threads=1

* source mirror loop, M6 and M8, between SMO and SMI
foreach level 0 25u
  alter ipd dc = $level
  alter vsource acmag = 1
  alter isource acmag = 0
  ac dec 40 100 10g
  wrdata source_mirror_voltage_{$level}.txt v(SMI) i(vsource)
  destroy all
  alter vsource acmag = 0
  alter isource acmag = 1
  ac dec 40 100 10g
  wrdata source_mirror_current_{$level}.txt v(SMI) i(vsource)
  destroy all
end
alter isource acmag = 0

* copy mirror loop, MP3A, MP3B and M8A, between CMO and CMI
foreach level 0 25u
  alter ipd dc = $level
  alter vcopy acmag = 1
  alter icopy acmag = 0
  ac dec 40 100 10g
  wrdata copy_mirror_voltage_{$level}.txt v(CMI) i(vcopy)
  destroy all
  alter vcopy acmag = 0
  alter icopy acmag = 1
  ac dec 40 100 10g
  wrdata copy_mirror_current_{$level}.txt v(CMI) i(vcopy)
  destroy all
end
.endc
.end
