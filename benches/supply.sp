supply current in power-down with the reference off, then active at zero input
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.param treq=2.506u tsleep=1
.include $ROOT/benches/fixture_sequenced.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 tia
ipd VCM PDA dc 0

.save i(vdd) v(OUT) v(BOARD)
.control
set num_threads=1
tran 2n 7.5u 0 5n
wrdata supply.txt i(vdd) v(OUT) v(BOARD)
.endc
.end
