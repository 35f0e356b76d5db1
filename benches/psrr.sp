supply rejection, OUT - VCM against a small signal on VDD with every supply pin joined, dark and at 12.5 uA
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice

* the isolated p-wells' junctions to VDD, which the capacitance-only extraction under-counts; on the
* schematic the capacitor on IN (M3's p-well) still loads IN, and the others hang free
.include $ROOT/build/layout/wells.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 LOOP LOOP PULL PULL OUT VCM X VDD VDD VDD SOURCE_MIRROR SOURCE_MIRROR COPY_MIRROR COPY_MIRROR tia_open
ipd VCM PDA dc 0

edifference DIFFERENCE 0 OUT VCM 1

.save v(DIFFERENCE) v(VDD)
.control
set num_threads=1
* only the channel's supply carries the signal; the reference current and the board stay quiet
alter vdd acmag = 1
foreach level 0 12.5u
  alter ipd dc = $level
  ac dec 40 100 20meg
  wrdata psrr_{$level}.txt v(DIFFERENCE) v(VDD)
  destroy all
end
.endc
.end
