wake from power-down with 20 uA on, sequencer cosimulated, 8 hold cycles
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.param treq=506n tsleep=1 level=20u
.include $ROOT/benches/fixture_sequenced.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 tia
ipd VCM PDA dc {level}

.save v(OUT) v(VCM) v(BOARD) v(EN_REQ) v(EN) v(HOLD) v(DRIVE) v(READY)
.control
set num_threads=1
* a maximum step of 20 ns halves the run against 2 ns and moved the settle by under 4 ns and the hold
* offset by 0.5 mV at tt and ss_hot; ngspice keeps one maximum step for the whole run
tran 2n 9u 0 20n
wrdata wake.txt v(OUT) v(VCM) v(BOARD) v(EN_REQ) v(EN) v(HOLD) v(DRIVE) v(READY)
.endc
.end
