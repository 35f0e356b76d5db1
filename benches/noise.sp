input-referred current noise, estimated from .noise, 100 Hz to 1 MHz, dark
.include $ROOT/spice/tia.spice
.include $ROOT/benches/fixture_channel.spice
.include $ROOT/benches/fixture_static.spice

xdut IN VCM OUT IREF EN HOLD DRIVE VDD 0 tia
ipd VCM PDA dc 0 ac 1

.control
set num_threads=1
noise v(OUT,BOARD) ipd dec 40 100 1meg
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
echo "in_rms_na = $&in_rms_na"
echo "out_rms_uv = $&out_rms_uv"
.endc
.end
