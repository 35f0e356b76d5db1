input-referred noise of every device and noise source, 100 Hz to 1 MHz, dark, estimated from .noise
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 tia
ipd VCM PDA dc 0 ac 1

.control
set num_threads=1
* A summary interval of one point makes ngspice keep each device's integrated noise in the noise2 plot.
noise v(OUT,BOARD) ipd dec 40 100 1meg 1
setplot noise2
let in_rms_na = inoise_total * 1e9
* inoise_total.DEVICE and inoise_total_DEVICE are each device's input-referred rms current in A,
* the suffixed names its flicker, channel and resistor sources
print all
.endc
.end
