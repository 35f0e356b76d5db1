supply rejection of each block's supply pin alone, OUT - VCM at 12.5 uA
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice

* every block on a supply of its own, each a zero step above VDD that carries the ac drive
.param drive_core=0 drive_mid=0 drive_references=0 drive_logic=0
xdut IN VCM OUT IREF EN HOLD DRIVE VDD_CORE 0 LOOP LOOP PULL PULL OUT VCM X VDD_MID VDD_REF VDD_LOGIC SOURCE_MIRROR SOURCE_MIRROR COPY_MIRROR COPY_MIRROR tia_open
vcore VDD_CORE VDD dc 0 ac {drive_core}
vmid VDD_MID VDD dc 0 ac {drive_mid}
vreferences VDD_REF VDD dc 0 ac {drive_references}
vlogic_supply VDD_LOGIC VDD dc 0 ac {drive_logic}
ipd VCM PDA dc 12.5u

edifference DIFFERENCE 0 OUT VCM 1

.save v(DIFFERENCE)
.control
set num_threads=1
foreach path core mid references logic
  alterparam drive_{$path} = 1
  reset
  ac dec 40 1k 10meg
  meas ac {$path}_100khz find vm(DIFFERENCE) at=100k
  meas ac {$path}_1mhz find vm(DIFFERENCE) at=1meg
  meas ac {$path}_2mhz find vm(DIFFERENCE) at=2meg
  meas ac {$path}_8mhz find vm(DIFFERENCE) at=8meg
  destroy all
  alterparam drive_{$path} = 0
end

* all four together, as tia joins them
alterparam drive_core = 1
alterparam drive_mid = 1
alterparam drive_references = 1
alterparam drive_logic = 1
reset
ac dec 40 1k 10meg
meas ac joined_100khz find vm(DIFFERENCE) at=100k
meas ac joined_1mhz find vm(DIFFERENCE) at=1meg
meas ac joined_2mhz find vm(DIFFERENCE) at=2meg
meas ac joined_8mhz find vm(DIFFERENCE) at=8meg
.endc
.end
