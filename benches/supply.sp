supply current in power-down with the reference off, then active at zero input
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.param treq=2.506u tsleep=1
.include $ROOT/benches/fixture_sequenced.spice

* the channel as tia joins it, with a sense source on each block's supply
xdut IN VCM OUT IREF EN HOLD DRIVE VDD_CORE 0 LOOP LOOP PULL PULL OUT VCM X VDD_MID VDD_REF VDD_LOGIC SOURCE_MIRROR SOURCE_MIRROR COPY_MIRROR COPY_MIRROR tia_open
vcore VDD VDD_CORE 0
vmid VDD VDD_MID 0
vreferences VDD VDD_REF 0
vlogic VDD VDD_LOGIC 0
ipd VCM PDA dc 0

.save i(vdd) v(OUT) v(BOARD) i(vcore) i(vmid) i(vreferences) i(vlogic)
.control
set num_threads=1
tran 2n 7.5u 0 5n
wrdata supply.txt i(vdd) v(OUT) v(BOARD) i(vcore) i(vmid) i(vreferences) i(vlogic)
.endc
.end
